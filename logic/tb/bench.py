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
from model import transfer
from model.loop import Controls, Loop
from model.parameters import REF_PERIOD as REFERENCE_PERIOD, FitError, Parameters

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
DIV_LEAD = 500
DIV_HIGH_LIMIT = 8000
VMON_PERIODS = 4
VMON_HOLD_LIMIT = 20
RESTART_PERIODS = 16
STRADDLE_PERIODS = 200
STRADDLE_SHIFT = 2
N_TOLERANCE = 0.01

# Register addresses
CONTROL = 0x0
NSEL = 0x1
BAND_PRESET = 0x2
TRIM_PRESET = 0x3
STATUS = 0x4
BAND = 0x5
TRIM = 0x6

# Sequencer states, as read from status bits 3:0
BIAS_STATE = 1
PRESET_STATE = 2
SEARCH_STATES = (3, 4)
GAIN_STATES = (5, 6, 7, 8, 9)
GAIN_PULSE_STATE = 6
ACQUIRE_STATES = (10, 11)
ACQUIRE_PULSE_STATE = 10
ALIGN_STATE = 12
MDLL_STATE = 13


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
        self.div_shift = None
        self.force_vhigh = False
        self.force_vlow = False
        self.state = None
        self.states = []
        self.nsel = []
        self.on = []
        self.cal = []

    def log(self, text):
        self.dut._log.info(f"{self.name}: {text}")

    def report(self, outputs):
        """With MDLL_TRACE set, log every change of the sequence's outputs and state."""
        if not os.environ.get("MDLL_TRACE"):
            return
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
        outputs["state"] = self.state = self.dut.dut.control.state.value.to_unsigned()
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
                                   | int(bool(observed.vlow) or self.force_vlow) << 2
                                   | int(bool(observed.vhigh) or self.force_vhigh) << 3)
        self.dut.count.value = count

        # Replay this period's div edges in the next one. The select counter's twisted-ring count holds div high for
        # 2 floor(N/4) ring periods, 0.43 to 0.5 of its period, and the watchdog samples on that fall.
        if not (math.isfinite(observed.frequency) and observed.frequency > 0):
            raise AssertionError(f"model ring frequency {observed.frequency!r} cannot time div")
        high = min(int(round(2 * (controls.n // 4) / observed.frequency / 1e-12)), DIV_HIGH_LIMIT)
        edges = sorted(observed.div_times)[:4]
        rises = falls = 0
        for i, time in enumerate(edges):
            delay = int(round(time / 1e-12))
            if self.div_shift is None:
                delay = min(max(delay, 1), 3700)
            else:
                delay = min(max(delay + self.div_shift(self.periods), -DIV_LEAD), 3700)
            rises |= (DIV_LEAD + delay) << (14 * i)
            falls |= (DIV_LEAD + delay + high) << (14 * i)
        self.dut.div_edges.value = len(edges)
        self.dut.div_rises.value = rises
        self.dut.div_falls.value = falls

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
        self.states.append(self.state)
        self.nsel.append(outputs["nsel"])
        self.on.append(bool(outputs["inj_en"] or outputs["pfd_en"] or outputs["lock"]))
        self.cal.append(bool(outputs["cal_up"] or outputs["cal_dn"]))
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

    async def reach(self, states, into=1, limit=LOCK_PERIODS):
        """Step until the sequence has been in one of the states for into periods; False if it never gets there."""
        inside = 0
        for _ in range(limit):
            await self.step()
            inside = inside + 1 if self.state in states else 0
            if inside >= into:
                return True
        return False

    def ring_at_n(self, observed):
        """Whether the model's ring runs at N times the reference for the nsel that the core receives."""
        n = 12 + 2 * self.controls["nsel"]
        return abs(observed.frequency / (n * F_REF) - 1) <= N_TOLERANCE

    def probe_gain(self):
        """Small-signal g at the lock point with the logic's band and trim, at the loop's temperature.

        Two quiet copies of the model start a small vctrl step either side of the lock point, inject and detect,
        and the decay of the difference of their errors gives g. Locked, the lock point is the loop's own vctrl,
        else the vctrl at which the band locks.
        """
        outputs, loop = self.controls, self.loop
        n = 12 + 2 * outputs["nsel"]
        if outputs["lock"]:
            vctrl = self.observed.vctrl
        else:
            vctrl = transfer.lock_vctrl(loop.parameters, outputs["band"], n, loop.temperature)
        return transfer.model_gain(loop.parameters, outputs["band"], outputs["trim"], n, vctrl, loop.temperature)

    def cal_gain(self, periods=64, pulses=16):
        """The gain that the cal pulses report at the logic's trim on a copy of the model, from exact counts around
        16 cal_up pulses."""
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
        stale = measure.stale_n_periods(harness.nsel, harness.on)
        self.result.update(stale_n_periods=len(stale))
        self.check(not stale, "nsel changes only while inj_en, pfd_en and lock are low"
                   + (f" ({len(stale)} periods at a new N, the first in period {stale[0]})" if stale else ""))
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


def preset_entries(harness):
    states = harness.states[harness.release:]
    return sum(1 for k, state in enumerate(states) if state == PRESET_STATE and (k == 0 or states[k - 1] != state))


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
                           gain=harness.probe_gain(), cal_gain=harness.cal_gain())
        harness.log(f"lock after {lock_time / 1e-6:.3f} us, band {harness.controls['band']}, "
                    f"trim {harness.controls['trim']}, g {case.result['gain']:.4f} at the lock point, "
                    f"{case.result['cal_gain']:.4f} from the cal pulses")
        case.check(lock_time <= LOCK_LIMIT_S, f"lock time {lock_time / 1e-6:.3f} us within 4 us")
    await harness.run(300)
    case.check(not measure.falls(harness.lock), "lock holds for 300 periods")
    restarts = preset_entries(harness) - 1
    case.result.update(restarts=restarts)
    case.check(restarts == 0, f"the sequence passes the preset step once ({restarts} restarts)")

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

    # Ramp the ring and blocks from their cold fit to their hot fit, probing the small-signal g while locked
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
            try:
                gain = harness.probe_gain()
            except FitError as error:
                case.check(False, f"g at {temperature:.1f} C, vctrl {observed.vctrl:.3f} V could not be taken: {error}")
                continue
            gains.append((temperature, gain))
            harness.log(f"{temperature:.1f} C: g {gain:.4f} at the lock point, trim {outputs['trim']}, "
                        f"vctrl {observed.vctrl:.3f} V, error {observed.error / 1e-12:.2f} ps")

    # Judge the ramp
    case.result.update(vmon_trips=len(trips), gains=gains, locked_periods_outside=outside)
    case.check(outside == 0, f"{outside} locked periods with an error beyond {error_limit / 1e-12:.2f} ps "
               f"(the spur limit of {SPUR_LIMIT_DBC:.0f} dBc)")
    bad = [(temperature, gain) for temperature, gain in gains if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]]
    case.check(not bad, f"g within {GAIN_RANGE[0]} to {GAIN_RANGE[1]} at every probe while locked "
               f"({len(bad)} of {len(gains)} outside)")

    # Every crossing of a fitted trip level while locked must drop lock and lead to a relock
    crossings = measure.trips_while_locked(harness.lock, harness.vmon, VMON_PERIODS)
    case.result.update(crossings_while_locked=len(crossings))
    harness.log(f"{len(crossings)} crossings of a vmon trip level while locked")
    for crossing, fall in crossings:
        case.check(fall is not None, f"lock falls within {VMON_PERIODS} periods of the crossing in period {crossing}")
        if fall is not None:
            case.check(any(harness.lock[fall:]), f"lock rises again after the crossing in period {crossing}")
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
            gain = harness.cal_gain()
            gains.append(gain)
            harness.log(f"phase {phase:.3f}: trim {outputs['trim']}, g {gain:.4f} from the cal pulses")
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


async def write_in_step(dut, name, states, into, address, value):
    """Write a setting in one step of the sequence and follow it to lock."""
    harness = new_harness(dut, name)
    await harness.reset()
    case = Case(name, harness)
    reached = await harness.reach(states, into)
    case.check(reached, f"the sequence reaches state {states[0]} for {into} periods")
    if not reached:
        case.finish()
        return
    before = harness.state

    # The write is taken on the next edge, so the next period must show injection, detector and lock off
    harness.register(address, value)
    written = harness.periods
    outputs, _ = await harness.step()
    harness.log(f"register {address} written with {value} in state {before}")
    case.result.update(written_in_state=before)
    case.check(not (outputs["inj_en"] or outputs["pfd_en"] or outputs["lock"]),
               f"inj_en, pfd_en and lock are low after the write edge (inj_en {outputs['inj_en']}, "
               f"pfd_en {outputs['pfd_en']}, lock {outputs['lock']})")

    # Follow the setting to the core
    if address == BAND_PRESET:
        searched = await harness.reach(SEARCH_STATES)
        received = harness.controls["band"]
        case.check(searched and received == value, f"band search starts from the written preset {value} "
                   + (f"(band {received})" if searched else "(no search)"))
    elif address == TRIM_PRESET:
        calibrated = await harness.reach((GAIN_PULSE_STATE,))
        received = harness.controls["trim"]
        case.check(calibrated and received == value, f"the gain pulses run at the written trim preset {value} "
                   + (f"(trim {received})" if calibrated else "(no gain pulses)"))
    else:
        received = None
    locked = await harness.until_lock()
    case.check(locked, f"lock rises within {LOCK_PERIODS} periods of the write{harness.failed_calibration()}")
    if locked:
        case.result.update(relock_time_s=(harness.periods - 1 - written) * REFERENCE_PERIOD)
        if address == NSEL:
            received = harness.controls["nsel"]
            case.check(received == value and harness.ring_at_n(harness.observed),
                       f"locked at the written nsel {value} (nsel {received}, ring "
                       f"{harness.observed.frequency / 1e9:.4f} GHz)")
        await harness.run(200)
        case.check(not measure.falls(harness.lock[-201:]), "lock holds for 200 periods")
    case.result.update(received=received)
    case.finish()


@cocotb.test()
async def write_bias(dut):
    await write_in_step(dut, "write_bias", (BIAS_STATE,), 10, BAND_PRESET, 40)


@cocotb.test()
async def write_preset(dut):
    await write_in_step(dut, "write_preset", (PRESET_STATE,), 2, TRIM_PRESET, 4)


@cocotb.test()
async def write_search(dut):
    await write_in_step(dut, "write_search", SEARCH_STATES, 3, NSEL, 1)


@cocotb.test()
async def write_calibration(dut):
    await write_in_step(dut, "write_calibration", GAIN_STATES, 8, TRIM_PRESET, 2)


@cocotb.test()
async def write_acquisition(dut):
    await write_in_step(dut, "write_acquisition", ACQUIRE_STATES, 2, NSEL, 3)


@cocotb.test()
async def write_align(dut):
    await write_in_step(dut, "write_align", (ALIGN_STATE,), 1, BAND_PRESET, 24)


@cocotb.test()
async def write_lock_count(dut):
    await write_in_step(dut, "write_lock_count", (MDLL_STATE,), 10, NSEL, 0)


@cocotb.test()
async def n_change(dut):
    harness, case = await start(dut, "n_change")
    await harness.run(100)

    # Change N while locked
    harness.register(NSEL, 3)
    written = harness.periods
    for _ in range(4):
        await harness.step()
    fall = next((k - written for k in range(written, harness.periods) if not harness.lock[k]), None)
    harness.log(f"nsel written while locked, lock fell {fall} periods after the write")
    case.result.update(lock_fall_periods=fall)
    case.check(fall == 0, "lock falls on the write edge")

    # Relock at the new N
    locked = await harness.until_lock()
    case.check(locked, f"lock rises at N = 18 within {LOCK_PERIODS} periods{harness.failed_calibration()}")
    if locked:
        case.result.update(relock_time_s=(harness.periods - 1 - written) * REFERENCE_PERIOD)
        case.check(harness.controls["nsel"] == 3 and harness.ring_at_n(harness.observed),
                   f"locked at nsel 3 (nsel {harness.controls['nsel']}, ring "
                   f"{harness.observed.frequency / 1e9:.4f} GHz)")
    await harness.run(200)
    case.finish()


@cocotb.test()
async def vmon_trip(dut):
    harness, case = await start(dut, "vmon_trip")
    delays = []
    for side in ("vhigh", "vlow"):
        await harness.run(100)

        # Report vctrl beyond a trip level until pre pulls it back, as vmon would
        setattr(harness, f"force_{side}", True)
        trip = harness.periods
        preset = False
        for _ in range(VMON_HOLD_LIMIT):
            outputs, _ = await harness.step()
            if outputs["pre"]:
                preset = True
                setattr(harness, f"force_{side}", False)
            if preset and not outputs["lock"]:
                break
        setattr(harness, f"force_{side}", False)
        fall = next((k - trip for k in range(trip, harness.periods) if not harness.lock[k]), None)
        delays.append(fall)
        harness.log(f"{side} forced from period {trip}, lock fell after {fall} periods")
        case.check(fall is not None and fall <= VMON_PERIODS, f"lock falls within {VMON_PERIODS} periods of {side} "
                   f"({'no fall' if fall is None else f'fell after {fall}'})")
        case.check(preset, f"the sequence restarts with vctrl preset after {side}")
        locked = await harness.until_lock()
        case.check(locked, f"lock rises again after {side}{harness.failed_calibration()}")
    case.result.update(lock_fall_periods=delays)
    await harness.run(200)
    case.finish()


async def reset_in_step(dut, name, states, into):
    harness = new_harness(dut, name)
    await harness.reset()
    case = Case(name, harness)
    reached = await harness.reach(states, into)
    case.check(reached, f"the sequence reaches state {states[0]} for {into} periods")

    # Reset again and check what the core receives in reset
    harness.dut.rst_n.value = 0
    for _ in range(RESET_PERIODS):
        outputs, _ = await harness.step()
    held = {name: outputs[name] for name in ("inj_en", "pfd_en", "cal_up", "cal_dn", "pre", "band", "trim", "nsel")}
    case.check(held == dict(inj_en=0, pfd_en=0, cal_up=0, cal_dn=0, pre=1, band=32, trim=3, nsel=2),
               f"reset holds the loop open with the reset presets ({held})")
    harness.dut.rst_n.value = 1
    harness.release = harness.periods
    locked = await harness.until_lock()
    case.check(locked, f"lock rises within {LOCK_PERIODS} periods of the second release{harness.failed_calibration()}")
    if locked:
        case.result.update(lock_time_s=measure.lock_time(harness.lock, harness.release))
    await harness.run(200)
    case.finish()


@cocotb.test()
async def reset_search(dut):
    await reset_in_step(dut, "reset_search", SEARCH_STATES, 24)


@cocotb.test()
async def reset_calibration(dut):
    await reset_in_step(dut, "reset_calibration", (GAIN_PULSE_STATE,), 4)


async def loss_in_step(dut, name, states):
    harness = new_harness(dut, name)
    await harness.reset()
    case = Case(name, harness)
    reached = await harness.reach(states, 2)
    case.check(reached and harness.cal[-1], f"the sequence reaches state {states[0]} with a cal pulse")

    # Stop the reference low while the pulses run
    stop = harness.periods
    await harness.run(LOSS_PERIODS, reference=False)
    pulses = [k - stop for k in range(stop, harness.periods) if harness.cal[k]]
    last = pulses[-1] if pulses else None
    harness.log(f"reference stopped for {LOSS_PERIODS} periods, {len(pulses)} periods with a cal pulse, "
                f"the last {last} periods after the stop")
    case.result.update(cal_periods_while_lost=len(pulses))
    case.check(last is None or last < WATCHDOG_PERIODS,
               f"cal_up and cal_dn stop within {WATCHDOG_PERIODS} periods of the loss ({len(pulses)} periods "
               f"with a pulse in {LOSS_PERIODS})")

    # Bring the reference back, which must restart the sequence
    back = harness.periods
    await harness.run(RESTART_PERIODS)
    restarted = PRESET_STATE in harness.states[back:]
    case.check(restarted, f"the sequence returns to the preset step within {RESTART_PERIODS} periods of the return")
    locked = await harness.until_lock()
    case.check(locked, f"lock rises within {LOCK_PERIODS} periods of the return{harness.failed_calibration()}")
    if locked:
        case.result.update(relock_time_s=(harness.periods - 1 - back) * REFERENCE_PERIOD)
    await harness.run(200)
    case.finish()


@cocotb.test()
async def reference_loss_calibration(dut):
    await loss_in_step(dut, "reference_loss_calibration", (GAIN_PULSE_STATE,))


@cocotb.test()
async def reference_loss_acquisition(dut):
    await loss_in_step(dut, "reference_loss_acquisition", (ACQUIRE_PULSE_STATE,))


@cocotb.test()
async def watchdog_phase(dut):
    harness, case = await start(dut, "watchdog_phase")
    await harness.run(100)

    # Put div's rising edge just before and just after the reference edge in turn
    harness.div_shift = lambda period: STRADDLE_SHIFT if period % 2 else -STRADDLE_SHIFT
    shifted = harness.periods
    await harness.run(STRADDLE_PERIODS)
    harness.div_shift = None
    falls = [k - shifted for k in measure.falls(harness.lock) if k >= shifted]
    harness.log(f"div straddling the reference edge for {STRADDLE_PERIODS} periods, lock fell "
                f"{'never' if not falls else f'after {falls[0]} periods'}")
    case.result.update(lock_falls=len(falls))
    case.check(not falls, f"lock holds while div's rising edge straddles the reference edge ({len(falls)} falls)")
    await harness.run(200)
    case.finish()
