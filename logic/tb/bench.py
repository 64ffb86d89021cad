"""Logic testbench around the loop model"""

import copy
import dataclasses
import json
import math
import os
from pathlib import Path

import cocotb
import numpy
from cocotb.triggers import RisingEdge

from logic.tb import measure
from model.loop import Controls, Loop
from model.parameters import REF_PERIOD as REFERENCE_PERIOD, Parameters

F_REF = 1 / REFERENCE_PERIOD
LOCK_LIMIT_S = 4e-6
TARGET_GAIN = 0.09
GAIN_TOLERANCE = 0.2
GAIN_RANGE = (0.05, 0.14)
SPUR_LIMIT_DBC = -35.0
LOCK_PERIODS = 2000
RESET_PERIODS = 8
TRACE_PERIODS = 20
LOSS_PERIODS = 40
WATCHDOG_PERIODS = 8
COLD = -40.0
HOT = 125.0
RAMP_PERIODS = 20000
HOLD_PERIODS = 2000
PROBE_PERIODS = 1000
NOISE_PERIODS = 100000
NOISE_OFFSET = 4e-12
NOISE_SIGMA = 6e-12
PHASES = 8
STEP_PERIODS = 8
STEP_DELAY = -50e-12
FAIL_PERIODS = 1500
WEAK_PUMP = 0.1
SLOW_RING = 0.5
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
        self.inj_en = []
        self.vmon = []
        self.controls = None
        self.observed = None
        self.release = None
        self.record = []

    def log(self, text):
        self.dut._log.info(f"{self.name}: {text}")

    def report(self, outputs):
        """With MDLL_TRACE set, log every change of the sequence's outputs and state."""
        if not os.environ.get("MDLL_TRACE"):
            return
        outputs["state"] = self.dut.dut.control.state.value.to_unsigned()
        if self.controls is None:
            return
        watched = ("band", "trim", "inj_en", "pfd_en", "lock", "cal_fail", "state")
        changes = [f"{name} {self.controls[name]} -> {outputs[name]}" for name in watched
                   if outputs[name] != self.controls[name]]
        if changes:
            self.log(f"period {self.periods}: {', '.join(changes)}, count {self.dut.dut.window_value.value.to_unsigned()}, "
                     f"vctrl {self.observed.vctrl:.4f} V, ring {self.observed.frequency / 1e9:.4f} GHz")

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
        if os.environ.get("MDLL_RECORD"):
            self.record.append((dataclasses.asdict(controls), self.edge_next, error_offset))
        self.observed = observed
        if os.environ.get("MDLL_TRACE") and outputs["pfd_en"] and self.periods % TRACE_PERIODS == 0:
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

    def failed_calibration(self):
        return " (cal_fail is set)" if self.controls and self.controls["cal_fail"] else ""

    @property
    def periods(self):
        return len(self.lock)

    async def reset(self, nsel=2):
        """Hold reset for a few periods, release it, and set N when the other value is asked for."""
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
        if os.environ.get("MDLL_RECORD"):
            (folder / f"{self.name}_controls.json").write_text(json.dumps(harness.record))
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
    case.check(locked, f"lock rises within {LOCK_PERIODS} periods of the reset release{harness.failed_calibration()}")
    return harness, case


async def cold_start(dut, nsel):
    n = 12 + 2 * nsel
    name = f"cold_{n}"
    harness, case = await start(dut, name, nsel=nsel)

    # Run a start that gave up with cal_fail to the end of the lock window, so its unlocked span is the whole window
    if not harness.lock[-1]:
        await harness.run(max(0, LOCK_PERIODS - (len(harness.lock) - harness.release)))

    if harness.lock[-1]:
        lock_time = measure.lock_time(harness.lock, harness.release)
        case.result.update(lock_time_s=lock_time, band=harness.controls["band"], trim=harness.controls["trim"],
                           gain=harness.probe_gain())
        harness.log(f"lock after {lock_time / 1e-6:.3f} us, band {harness.controls['band']}, "
                    f"trim {harness.controls['trim']}, g {case.result['gain']:.4f}")
        case.check(lock_time <= LOCK_LIMIT_S, f"lock time {lock_time / 1e-6:.3f} us within 4 us")
    await harness.run(300)
    case.check(not measure.falls(harness.lock), "lock holds for 300 periods")

    # Record how long a start went without lock, the least its lock time can be
    if not any(harness.lock):
        unlocked = (len(harness.lock) - harness.release) * REFERENCE_PERIOD
        case.result.update(unlocked_s=unlocked, band=harness.controls["band"], trim=harness.controls["trim"],
                           cal_fail=bool(harness.controls["cal_fail"]))
        harness.log(f"no lock in {unlocked / 1e-6:.3f} us after the reset release{harness.failed_calibration()}")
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


async def reference_loss(dut, name, stuck_high):
    harness, case = await start(dut, name)
    await harness.run(100)

    # Stop the reference and watch the watchdog clear the loop
    fall = None
    for i in range(LOSS_PERIODS):
        outputs, _ = await harness.step(reference=False, stuck_high=stuck_high)
        if fall is None and not outputs["lock"]:
            fall = i
    case.result.update(lock_fall_periods=fall)
    harness.log(f"reference stopped {'high' if stuck_high else 'low'} for {LOSS_PERIODS} periods, "
                f"lock fell after {fall} periods")
    case.check(fall is not None and fall <= WATCHDOG_PERIODS,
               f"lock falls within {WATCHDOG_PERIODS} periods of the reference loss")
    case.check(not harness.controls["inj_en"] and not harness.controls["pfd_en"],
               "inj_en and pfd_en are clear while the reference is lost")

    # Bring the reference back
    back = harness.periods
    relocked = await harness.until_lock()
    case.check(relocked, f"lock rises again within {LOCK_PERIODS} periods of the reference's return"
                            f"{harness.failed_calibration()}")
    if relocked:
        case.result.update(relock_time_s=(harness.periods - 1 - back) * REFERENCE_PERIOD)
    await harness.run(200)
    case.finish()


@cocotb.test()
async def reference_loss_low(dut):
    await reference_loss(dut, "reference_loss_low", stuck_high=False)


@cocotb.test()
async def reference_loss_high(dut):
    await reference_loss(dut, "reference_loss_high", stuck_high=True)


@cocotb.test()
async def register_write(dut):
    harness, case = await start(dut, "register_write")
    await harness.run(100)

    # Read the registers back while locked
    expected = {NSEL: 2, BAND_PRESET: 32, TRIM_PRESET: 3, BAND: harness.controls["band"],
                TRIM: harness.controls["trim"]}
    for address, value in expected.items():
        read = await harness.read_register(address)
        case.check(read == value, f"register {address} reads {read}, expected {value}")
    status = await harness.read_register(STATUS)
    case.check(bool(status & 0x10), f"status {status:#04x} shows lock")

    # Write the trim preset with its own value
    harness.register(TRIM_PRESET, 3)
    written = harness.periods
    fall = None
    for i in range(4):
        outputs, _ = await harness.step()
        if fall is None and not outputs["lock"]:
            fall = i
    harness.log(f"trim preset written, lock fell after {fall} periods")
    case.check(fall is not None and fall <= 2, "lock falls within 2 periods of the write")
    relocked = await harness.until_lock()
    case.check(relocked, f"lock rises again within {LOCK_PERIODS} periods of the write{harness.failed_calibration()}")
    if relocked:
        case.result.update(relock_time_s=(harness.periods - 1 - written) * REFERENCE_PERIOD)
    await harness.run(200)
    case.finish()


@cocotb.test()
async def temperature_ramp(dut):
    parameters, seed, _ = settings()
    loop = Loop(parameters, seed=seed)
    loop.set_temperature(COLD)
    harness = Harness(dut, loop, "temperature_ramp")
    await harness.reset()
    case = Case("temperature_ramp", harness)
    case.check(await harness.until_lock(), f"lock rises at {COLD} C within {LOCK_PERIODS} periods")
    await harness.run(100)

    # Ramp the ring from its cold fit to its hot fit, probing g while locked
    f_out = (12 + 2 * harness.controls["nsel"]) * F_REF
    error_limit = 10 ** (SPUR_LIMIT_DBC / 20) / f_out
    gains = []
    outside = 0
    trips = []
    for i in range(RAMP_PERIODS + HOLD_PERIODS):
        temperature = COLD + (HOT - COLD) * min(i / RAMP_PERIODS, 1.0)
        loop.set_temperature(temperature)
        outputs, observed = await harness.step()
        if outputs["lock"] and not math.isnan(observed.error) and abs(observed.error) > error_limit:
            outside += 1
        if harness.vmon[-1] and (len(harness.vmon) < 2 or not harness.vmon[-2]):
            trips.append(harness.periods - 1)
            harness.log(f"vmon trips at {temperature:.1f} C, period {harness.periods - 1}")
        if outputs["lock"] and i % PROBE_PERIODS == 0:
            gain = harness.probe_gain()
            gains.append((temperature, gain))
            harness.log(f"{temperature:.1f} C: g {gain:.4f}, vctrl {observed.vctrl:.3f} V, "
                        f"error {observed.error / 1e-12:.2f} ps")

    # Judge the ramp
    case.result.update(vmon_trips=len(trips), gains=gains, locked_periods_outside=outside)
    case.check(outside == 0, f"{outside} locked periods with an error beyond {error_limit / 1e-12:.2f} ps "
               f"(the spur limit of {SPUR_LIMIT_DBC:.0f} dBc)")
    bad = [(temperature, gain) for temperature, gain in gains if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]]
    case.check(not bad, f"g within {GAIN_RANGE[0]} to {GAIN_RANGE[1]} at every probe while locked "
               f"({len(bad)} of {len(gains)} outside)")
    for trip in trips:
        after = harness.lock[trip:trip + 3 * LOCK_PERIODS]
        case.check(not after[2] and any(after[2:]), f"lock drops at the vmon trip of period {trip} and rises again")
    case.check(harness.lock[-1], f"locked at {HOT} C after the ramp")
    case.finish()


@cocotb.test()
async def gaussian_error(dut):
    harness, case = await start(dut, "gaussian_error")
    await harness.run(64)

    # Add a Gaussian error on an offset to every reference edge
    noise_start = harness.periods
    rng = numpy.random.default_rng(settings()[1])
    offsets = NOISE_OFFSET + NOISE_SIGMA * rng.standard_normal(NOISE_PERIODS)
    for i, offset in enumerate(offsets):
        await harness.step(error_offset=float(offset))
        if (i + 1) % 20000 == 0:
            harness.log(f"{i + 1} periods of Gaussian error, lock {harness.lock[-1]}")
    first = measure.rises(harness.lock)
    drops = [k for k in measure.falls(harness.lock) if first and k > first[0]]
    case.result.update(lock_falls=len(drops))
    case.check(bool(first) and not drops, f"lock never falls after it rises ({len(drops)} falls)")
    case.finish(end=noise_start)


@cocotb.test()
async def window_phase(dut):
    case = None
    gains = []
    for i in range(PHASES):
        phase = i / PHASES
        harness = new_harness(dut, "window_phase", start_phase=phase)
        await harness.reset()
        if case is None:
            case = Case("window_phase", harness)
        case.harness = harness

        # Run to the end of calibration and acquisition
        for _ in range(LOCK_PERIODS):
            outputs, _ = await harness.step()
            if outputs["pfd_en"] or outputs["cal_fail"]:
                break
        case.check(bool(outputs["pfd_en"]), f"phase {phase:.3f}: calibration ends with the detector on")
        if outputs["pfd_en"]:
            gain = harness.probe_gain()
            gains.append(gain)
            harness.log(f"phase {phase:.3f}: trim {outputs['trim']}, g {gain:.4f}")
    if gains:
        worst, gain = measure.worst_gain_error(gains, TARGET_GAIN)
        case.result.update(gains=gains, worst_gain_error=worst)
        case.check(worst <= GAIN_TOLERANCE, f"g within {TARGET_GAIN} +- {GAIN_TOLERANCE:.0%} at every phase "
                   f"(worst {gain:.4f})")
    case.finish()


@cocotb.test()
async def reference_step(dut):
    harness, case = await start(dut, "reference_step")
    await harness.run(100)

    # Shorten a few reference periods, so the ring's Nth edge comes late in each of them
    step = harness.periods
    for i in range(STEP_PERIODS):
        await harness.step(error_offset=(i + 1) * STEP_DELAY)
    fell = not all(harness.lock[step:])
    harness.log(f"reference periods {-STEP_DELAY / 1e-12:.0f} ps short for {STEP_PERIODS} periods, lock fell {fell}")
    case.check(fell, f"lock falls within the {STEP_PERIODS} short periods")

    # Hold the reference on its new phase
    for _ in range(LOCK_PERIODS):
        outputs, _ = await harness.step(error_offset=STEP_PERIODS * STEP_DELAY)
        if outputs["lock"]:
            break
    case.check(bool(harness.lock[-1]), f"lock rises again within {LOCK_PERIODS} periods")
    await harness.run(200, error_offset=STEP_PERIODS * STEP_DELAY)
    case.finish()


async def calibration_fails(dut, harness, case, text):
    await harness.reset()
    for _ in range(FAIL_PERIODS):
        outputs, _ = await harness.step()
    case.check(bool(outputs["cal_fail"]), f"{text}: cal_fail is set")
    case.check(not any(harness.lock), f"{text}: lock never rises")
    case.check(not any(harness.inj_en), f"{text}: injection stays off")


@cocotb.test()
async def cal_fail(dut):
    parameters, seed, _ = settings()

    # A pump at a tenth of its current leaves g low at the highest trim code
    weak = dataclasses.replace(parameters,
                               pump_up=(numpy.asarray(parameters.pump_up) * WEAK_PUMP).tolist(),
                               pump_down=(numpy.asarray(parameters.pump_down) * WEAK_PUMP).tolist())
    harness = Harness(dut, Loop(weak, seed=seed), "cal_fail")
    case = Case("cal_fail", harness)
    await calibration_fails(dut, harness, case, "weak pump")
    case.result.update(weak_pump_trim=harness.controls["trim"])

    # A ring at half speed leaves the band search short of its target at every code
    slow = dataclasses.replace(parameters, rings=[
        dataclasses.replace(table, frequency=(numpy.asarray(table.frequency) * SLOW_RING).tolist())
        for table in parameters.rings])
    case.harness = harness = Harness(dut, Loop(slow, seed=seed), "cal_fail")
    await calibration_fails(dut, harness, case, "slow ring")
    case.result.update(slow_ring_band=harness.controls["band"])
    case.finish()
