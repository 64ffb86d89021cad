"""Logic testbench around the loop model"""

import copy
import json
import math
import os
from pathlib import Path

import cocotb
import numpy
from cocotb.triggers import RisingEdge

from logic.tb import measure
from model.loop import Controls, Loop
from model.parameters import Parameters

REFERENCE_PERIOD = 4e-9
F_REF = 250e6
LOCK_LIMIT_S = 4e-6
TARGET_GAIN = 0.09
GAIN_TOLERANCE = 0.2
GAIN_RANGE = (0.05, 0.14)
SPUR_LIMIT_DBC = -35.0
LOCK_PERIODS = 2000
RESET_PERIODS = 8
RELEASE_PERIODS = 3

# Register addresses
CONTROL = 0x0
NSEL = 0x1
BAND_PRESET = 0x2
TRIM_PRESET = 0x3
STATUS = 0x4
BAND = 0x5
TRIM = 0x6


def settings():
    return (Parameters.load(os.environ["MDLL_PARAMETERS"]), int(os.environ.get("MDLL_SEED", "0")),
            Path(os.environ["MDLL_RESULTS"]))


class Harness:
    """Steps the model once a reference period with the logic's outputs and feeds its detector back."""

    def __init__(self, dut, loop, name):
        self.dut = dut
        self.loop = loop
        self.name = name
        self.edge_next = True
        self.level = 0
        self.write = None
        self.lock = []
        self.error = []
        self.pfd_en = []
        self.inj_en = []
        self.vmon = []
        self.controls = None
        self.observed = None
        self.release = None

    def log(self, text):
        self.dut._log.info(f"{self.name}: {text}")

    def report(self, outputs):
        """Log every change of the sequence's outputs."""
        watched = ("band", "trim", "inj_en", "pfd_en", "lock", "cal_fail")
        if self.controls is not None and os.environ.get("MDLL_TRACE"):
            changes = [f"{name} {self.controls[name]} -> {outputs[name]}" for name in watched
                       if outputs[name] != self.controls[name]]
            if changes:
                self.log(f"period {self.periods}: " + ", ".join(changes))

    def read(self):
        value = self.dut.controls.value.to_unsigned()
        fields = {}
        for name, width in (("reg_rdata", 8), ("band", 6), ("trim", 4), ("nsel", 2), ("inj_en", 1), ("align", 1),
                            ("pfd_en", 1), ("cal_up", 1), ("cal_dn", 1), ("cnt_en", 1), ("cnt_rst_n", 1), ("pre", 1),
                            ("bias_en", 1), ("lock", 1), ("cal_fail", 1)):
            fields[name] = value & ((1 << width) - 1)
            value >>= width
        return fields

    async def step(self, reference=True, stuck_high=False, error_offset=0.0):
        """One reference period: the argument reference sets the reference of the next period."""
        await RisingEdge(self.dut.sample)
        if not self.dut.controls.value.is_resolvable:
            raise AssertionError(f"unknown logic output {self.dut.controls.value}")
        outputs = self.read()
        self.report(outputs)
        self.controls = outputs
        controls = Controls(band=outputs["band"], trim=outputs["trim"], nsel=outputs["nsel"],
                            inj_en=bool(outputs["inj_en"]), align=bool(outputs["align"]),
                            pfd_en=bool(outputs["pfd_en"]), cal_up=bool(outputs["cal_up"]),
                            cal_dn=bool(outputs["cal_dn"]), cnt_en=bool(outputs["cnt_en"]),
                            cnt_rst_n=bool(outputs["cnt_rst_n"]), pre=bool(outputs["pre"]),
                            bias_en=bool(outputs["bias_en"]))
        observed = self.loop.period(controls, reference=self.edge_next, error_offset=error_offset)
        self.observed = observed
        if os.environ.get("MDLL_TRACE") and outputs["pfd_en"] and self.periods % 20 == 0:
            self.log(f"period {self.periods}: error {observed.error / 1e-12:.2f} ps, vctrl {observed.vctrl:.4f} V, "
                     f"near {observed.near}, far {observed.far}")

        # Feed the detector, counter and monitor back
        count = int(observed.count)
        if not 0 <= count < 1024:
            raise AssertionError(f"model count {count} is not a 10-bit value")
        self.dut.observed.value = (int(bool(observed.near)) | int(bool(observed.far)) << 1
                                   | int(bool(observed.vlow)) << 2 | int(bool(observed.vhigh)) << 3)
        self.dut.count.value = count

        # Replay this period's div edges in the next one
        edges = sorted(observed.div_times)[:4]
        delays = 0
        for i, time in enumerate(edges):
            delays |= min(max(int(round(time / 1e-12)), 1), 3700) << (12 * i)
        self.dut.div_edges.value = len(edges)
        self.dut.div_delays.value = delays

        # Set the next reference edge, or hold the reference at its level
        self.dut.ref_on.value = int(reference)
        self.dut.ref_stuck.value = int(stuck_high)
        self.edge_next = self.level == 0 and (reference or stuck_high)
        self.level = 0 if reference else int(stuck_high)

        # Finish a register write one period later
        if self.write is not None:
            self.write -= 1
            if self.write < 0:
                self.dut.reg_we.value = 0
                self.write = None

        self.lock.append(bool(outputs["lock"]))
        self.error.append(float(observed.error))
        self.pfd_en.append(bool(outputs["pfd_en"]))
        self.inj_en.append(bool(outputs["inj_en"]))
        self.vmon.append(bool(observed.vlow or observed.vhigh))
        return outputs, observed

    def register(self, address, data):
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_we.value = 1
        self.write = 0

    async def read_register(self, address):
        self.dut.reg_addr.value = address
        await self.step()
        await self.step()
        return self.read()["reg_rdata"]

    @property
    def periods(self):
        return len(self.lock)

    async def reset(self, nsel=2):
        """Hold reset for a few periods, release it and set N on the first period after."""
        self.dut.rst_n.value = 0
        for _ in range(RESET_PERIODS):
            await self.step()
        self.dut.rst_n.value = 1
        self.release = self.periods
        self.log(f"reset released at period {self.release}")

        # Set N once the release has passed the reset synchroniser
        if nsel != 2:
            await self.run(RELEASE_PERIODS)
            self.register(NSEL, nsel)

    async def until_lock(self, limit=LOCK_PERIODS):
        for _ in range(limit):
            outputs, _ = await self.step()
            if outputs["lock"] or outputs["cal_fail"]:
                return bool(outputs["lock"])
        return False

    async def run(self, periods, **arguments):
        for _ in range(periods):
            await self.step(**arguments)

    def probe_gain(self, periods=64, pulses=16):
        """g at the logic's trim on a copy of the model, from exact counts around 16 cal_up pulses."""
        loop = copy.deepcopy(self.loop)
        outputs = self.controls
        idle = dict(band=outputs["band"], trim=outputs["trim"], nsel=outputs["nsel"], inj_en=False, align=False,
                    pfd_en=False, cal_up=False, cal_dn=False, cnt_en=False, cnt_rst_n=True, pre=False, bias_en=True)
        for _ in range(2):
            before = loop.period(Controls(**idle)).frequency
        for _ in range(pulses):
            loop.period(Controls(**{**idle, "cal_up": True}))
        after = loop.period(Controls(**idle)).frequency
        window = periods * REFERENCE_PERIOD
        return measure.gain_from_counts(before * window, after * window, periods=periods, pulses=pulses)


class Case:
    """Checks of one case and its result file."""

    def __init__(self, name, harness):
        self.name = name
        self.harness = harness
        self.failed = []
        self.result = {"case": name}

    def check(self, condition, text):
        self.harness.log(("ok: " if condition else "FAILED: ") + text)
        if not condition:
            self.failed.append(text)

    def finish(self, end=None):
        harness = self.harness
        count, worst = measure.early_locks(harness.lock, harness.error, end=end)
        self.result.update(early_locks=count, worst_lock_error_ps=worst / 1e-12, periods=harness.periods,
                           failures=self.failed, passed=not self.failed)
        harness.log(f"early_locks = {count}, worst distance at a rise {worst / 1e-12:.2f} ps, "
                    f"{harness.periods} periods")
        folder = settings()[2]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{self.name}.json").write_text(json.dumps(self.result, indent=1))
        assert not self.failed, "; ".join(self.failed)


def new_harness(dut, name, **loop_arguments):
    parameters, seed, _ = settings()
    return Harness(dut, Loop(parameters, seed=seed, **loop_arguments), name)


async def start(dut, name, nsel=2, **loop_arguments):
    harness = new_harness(dut, name, **loop_arguments)
    await harness.reset(nsel)
    case = Case(name, harness)
    locked = await harness.until_lock()
    case.check(locked, f"lock rises within {LOCK_PERIODS} periods of the reset release")
    return harness, case


async def cold_start(dut, nsel):
    n = 12 + 2 * nsel
    name = f"cold_{n}"
    harness, case = await start(dut, name, nsel=nsel)
    if harness.lock[-1]:
        lock_time = measure.lock_time(harness.lock, harness.release)
        case.result.update(lock_time_s=lock_time, band=harness.controls["band"], trim=harness.controls["trim"],
                           gain=harness.probe_gain())
        harness.log(f"lock after {lock_time / 1e-6:.3f} us, band {harness.controls['band']}, "
                    f"trim {harness.controls['trim']}, g {case.result['gain']:.4f}")
        case.check(lock_time <= LOCK_LIMIT_S, f"lock time {lock_time / 1e-6:.3f} us within 4 us")
    await harness.run(300)
    case.check(not measure.falls(harness.lock), "lock holds for 300 periods")
    case.finish()


@cocotb.test()
async def cold_12(dut):
    await cold_start(dut, 0)


@cocotb.test()
async def cold_14(dut):
    await cold_start(dut, 1)


@cocotb.test()
async def cold_16(dut):
    await cold_start(dut, 2)


@cocotb.test()
async def cold_18(dut):
    await cold_start(dut, 3)
