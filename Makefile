# astable-fabric-mdll

CELLS := refbuf injmux delay_cell band_bank tspc_dff pfd cp bias vmon outbuf
NETLISTS := $(CELLS:%=build/netlists/%.spice)
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all netlists test leaves lock model check pending clean

all: netlists

# Leaf netlists from xschem
netlists: $(NETLISTS)

build/netlists/%.spice: xschem/cells/%.sch $(wildcard xschem/devices/*.sym) xschemrc
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o build/netlists $<
	@test -s $@

# Project code
test: netlists
	$(PYTHON) -m pytest -q tests

# Leaf decks at tt
leaves: netlists
	$(PYTHON) -m mdll.leaves benches/leaves

# Transistor loop at tt
lock: netlists
	signoff sim signoff/mdll.toml loop --corner tt --out build/signoff-lock
	@mkdir -p doc/plots
	cp build/signoff-lock/spec/loop/tt/lock_transient.png doc/plots/lock_transient.png

# Loop model fitted at tt, and its phase noise estimate
model: netlists
	$(PYTHON) -m model.fit tt
	@mkdir -p doc/plots
	$(PYTHON) -m model.noise build/fit/tt/parameters.json doc/plots/phase_noise_tt.png

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: netlists test pending
	signoff run signoff/mdll.toml -j $(shell nproc)

clean:
	rm -rf build
