# astable-fabric-mdll

CELLS := refbuf injmux delay_cell d2s band_bank tspc_dff pfd cp bias vmon outbuf
NETLISTS := $(CELLS:%=build/netlists/%.spice)
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CC ?= cc
COUNT_CORNERS := tt ss ff
BENCHES := ring pfdcp pfdcp_nominal pump loop model logic
WIRE2_BENCHES ?= $(BENCHES)
WIRE2_CORNERS ?= tt ss ff
WIRE_RUNS := $(foreach bench,$(WIRE2_BENCHES),$(foreach corner,$(WIRE2_CORNERS),$(bench)/$(corner)))
CROSSING_BENCHES ?= ring pfdcp_nominal pump loop model
CROSSINGS ?= ss_cold ff_hot ss_passives_low ff_passives_high
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),$(bench)/$(crossing)))
CROSSING_ss_cold := --corner ss --at vdd=0.665 --at temp=-40
CROSSING_ff_hot := --corner ff --at vdd=0.665 --at temp=125
CROSSING_ss_passives_low := --corner ss --at rscale=0.8 --at cscale=0.8
CROSSING_ff_passives_high := --corner ff --at rscale=1.2 --at cscale=1.2
SIM_CORES ?= 1
COMMIT = git describe --always --dirty --abbrev=7
export PYTHONPATH := $(CURDIR)

.PHONY: all netlists osdi test junction leaves lock model check pending clean count-window $(COUNT_CORNERS:%=count-window-%) charge $(COUNT_CORNERS:%=charge-%) offset-charge $(COUNT_CORNERS:%=offset-charge-%) pump-parts $(COUNT_CORNERS:%=pump-parts-%) ring-noise sensitivity replicas wire1 $(WIRE_RUNS:%=wire1/%) wire2 $(WIRE_RUNS:%=wire2/%) crossings $(CROSSING_RUNS:%=crossings/%)

all: netlists osdi

# Leaf netlists from xschem
netlists: $(NETLISTS)

build/netlists/%.spice: xschem/cells/%.sch $(wildcard xschem/devices/*.sym) xschemrc
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o build/netlists $<
	@test -s $@

# Kit BSIM-CMG behind the iterate bound
osdi: build/osdi/bsimcmg_bounded.osdi

build/osdi/bsimcmg_bounded.osdi: osdi/bsimcmg_bounded.c
	@mkdir -p build/osdi
	$(CC) -O2 -Wall -Wextra -shared -fPIC -DKIT_OSDI='"$(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"' -o $@ $< -ldl

# Project code
test: netlists osdi
	$(PYTHON) -m pytest -q tests

# Junction rule against the kit's extracted inverter
junction: osdi
	$(PYTHON) -m mdll.junction build/junction

# Leaf decks at tt
leaves: netlists osdi
	$(PYTHON) -m mdll.leaves benches/leaves

# Transistor loop at tt
lock: netlists osdi
	signoff sim signoff/mdll.toml loop --corner tt --out build/signoff-lock
	@mkdir -p doc/plots
	cp build/signoff-lock/spec/loop/tt/lock_transient.png doc/plots/lock_transient.png

# Loop model fitted at tt, and its phase noise estimate
model: netlists osdi
	$(PYTHON) -m model.fit tt
	@mkdir -p doc/plots
	$(PYTHON) -m model.noise build/fit/tt/parameters.json doc/plots/phase_noise_tt.png

# One count window of the whole core on transistors at every corner, 26 to 42 minutes of CPU each, so not in CI.
# A corner that fails still goes into the table, and the table step then fails.
count-window: $(COUNT_CORNERS:%=count-window-%)
	$(PYTHON) benches/count_window.py --table doc/count_window.md $(COUNT_CORNERS:%=build/count_window/%)

$(COUNT_CORNERS:%=count-window-%): count-window-%: netlists osdi
	-$(PYTHON) benches/count_window.py --corner $* --out build/count_window/$*

# Comparison charge against the held pump current at vctrl 0.2 V, vdd/2 and vdd - 0.2 V, 45 to 80 s of ngspice CPU a corner, not in CI
charge: $(COUNT_CORNERS:%=charge-%)

$(COUNT_CORNERS:%=charge-%): charge-%: netlists osdi
	$(PYTHON) benches/charge.py --corner $* --out build/charge/$*

# Switch-event charge against the balance amplifier's offset at code 0, about 3 minutes of ngspice CPU a corner, not in CI
offset-charge: $(COUNT_CORNERS:%=offset-charge-%)

$(COUNT_CORNERS:%=offset-charge-%): offset-charge-%: netlists osdi
	$(PYTHON) benches/offset_charge.py --corner $* --out build/offset_charge/$*

# Pump match at code 15, vdd - 0.2 V and 125 C taken apart one device at a time, under a minute a corner, not in CI
pump-parts: $(COUNT_CORNERS:%=pump-parts-%)

$(COUNT_CORNERS:%=pump-parts-%): pump-parts-%: netlists osdi
	$(PYTHON) benches/pump_parts.py --corner $* --temp 125 --code 15 --level high --out build/pump_parts/$*

# Main multiplexer against its replicas and their d2s stages over 20 seeds at tt, band 32, vdd/2, each seed
# also run with the mismatch of one group of cells alone, about 12 minutes of ngspice CPU, not in CI
replicas: netlists osdi
	$(PYTHON) benches/replicas.py --corner tt --groups all,injmux,d2s,others --out build/replicas/tt

# Free ring at tt with white noise into tap2 against the fitted ISF, about 40 minutes of ngspice CPU in four runs
# taken two at a time, not in CI. It fits the model at tt first and takes that fit's lock band and vctrl.
ring-noise: netlists osdi
	$(PYTHON) -m model.fit tt
	$(PYTHON) benches/ring_noise.py --corner tt --out build/ring_noise/tt

# Static phase taken apart at tt, one device's threshold at a time, at -40, 25 and 125 C, not in CI. The pfdcp
# bench's 20 seeds give each temperature's worst vctrl and the sigma that the shares must add up to. The script then
# takes the bench's own nominal runs at each temperature and one comparison for each of the 373 devices of the deck's
# cells and one without a shift. On commit 0c1df56 the bench took 31.1, 20.3 and 19.6 minutes of CPU at -40, 25 and
# 125 C, and the sweep 408 minutes (26.5, 12.4 and 20.0 s a comparison), about 90 minutes of wall time on 6 workers beside a CI run.
# --cost stops after the nominal runs and one comparison. The three temperatures of the bench run at once, two seeds
# each; MDLL_SENSITIVITY_WORKERS sets the comparisons of the sweep at once (2 unless set). signoff sim exits with 1
# when static_phase misses, which it does, so make goes on to the sweep, which fails on its own where a
# temperature's figures are missing.
sensitivity: netlists osdi
	-signoff sim signoff/mdll.toml pfdcp --corner tt --at temp=-40,25,125 -j 3 --out build/sensitivity/pfdcp
	$(PYTHON) benches/sensitivity.py --bench build/sensitivity/pfdcp --out build/sensitivity

# Every bench at tt, ss and ff with the wire loads as drawn, each run's own folder under build/wire1, not in CI.
# From a CI run's CPU on the schematic: loop 38.6, 32.8 and 53.3 minutes at tt, ss and ff, pfdcp 21.5 to 33.5 minutes
# at each of its two temperature ends (43 to 67 a corner), pfdcp_nominal 3.5 to 10, model 11 to 15, ring about 10,
# pump and logic a few minutes a corner, so about 400 minutes of CPU in all, about an hour on 8 cores with make -j 8.
# signoff sim exits with 1 when a row misses, so make goes on to the next run.
wire1: $(WIRE_RUNS:%=wire1/%)

$(WIRE_RUNS:%=wire1/%): wire1/%: netlists osdi
	@mkdir -p build/wire1/$*
	-signoff sim signoff/mdll.toml $(*D) --corner $(*F) --at wire=1 -j $(SIM_CORES) --out build/wire1/$*
	$(COMMIT) > build/wire1/$*/commit

# Every bench at tt, ss and ff with its wire loads doubled in place of a drawn layout, beside a fresh run at wire = 1,
# not in CI. Both sets take about 800 minutes of CPU, about two hours on 8 cores with make -j 8; WIRE2_BENCHES and
# WIRE2_CORNERS narrow them (the pump bench at tt alone takes about a minute). The table step fails where a run left
# no figures.
wire2: $(WIRE_RUNS:%=wire1/%) $(WIRE_RUNS:%=wire2/%)
	$(PYTHON) benches/compare_runs.py --page doc/wire2.md --made-by "make wire2" --title "Wire loads doubled" \
		--column "wire = 1" build/wire1 --column "wire = 2" build/wire2 --runs $(WIRE_RUNS)

$(WIRE_RUNS:%=wire2/%): wire2/%: netlists osdi
	@mkdir -p build/wire2/$*
	-signoff sim signoff/mdll.toml $(*D) --corner $(*F) --at wire=2 -j $(SIM_CORES) --out build/wire2/$*
	$(COMMIT) > build/wire2/$*/commit

# The shortest bench of each block at the crossings of the supply, temperature and passive ranges, not in CI: ss
# cold, ff hot at the low supply, and the passives at the other end from each process corner. From a CI run's CPU at
# the corners: loop 33 to 53 minutes, model 11 to 15, ring about 10, pfdcp_nominal 3.5 to 10 and pump a few minutes a
# run, so about 300 minutes for the 20 runs, about an hour on 8 cores with make -j 8, where the loop runs set the time.
crossings: $(CROSSING_RUNS:%=crossings/%)
	$(PYTHON) benches/compare_runs.py --page doc/crossings.md --made-by "make crossings" --title "Range crossings" \
		--column "crossing" build/crossings --runs $(CROSSING_RUNS)

$(CROSSING_RUNS:%=crossings/%): crossings/%: netlists osdi
	@mkdir -p build/crossings/$*
	-signoff sim signoff/mdll.toml $(*D) $(CROSSING_$(*F)) -j $(SIM_CORES) --out build/crossings/$*
	$(COMMIT) > build/crossings/$*/commit

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: netlists osdi test pending
	signoff run signoff/mdll.toml -j $(shell nproc)

clean:
	rm -rf build
