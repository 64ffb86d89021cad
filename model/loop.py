"""Edge-by-edge loop model"""

import dataclasses
import math

import numpy

from model.parameters import REF_PERIOD, FitError, Ring

COUNT_MODULO = 1024
# Events of the period before may be taken again when the next reference edge comes early
LOOKBACK = REF_PERIOD / 4
GRID_POINTS = 801


@dataclasses.dataclass
class Controls:
    band: int
    trim: int
    nsel: int
    inj_en: bool
    align: bool
    pfd_en: bool
    cal_up: bool
    cal_dn: bool
    cnt_en: bool
    cnt_rst_n: bool
    pre: bool
    bias_en: bool

    def check(self):
        if not 0 <= self.band < 64 or not 0 <= self.trim < 16 or not 0 <= self.nsel < 4:
            raise ValueError(f"codes out of range: band {self.band}, trim {self.trim}, nsel {self.nsel}")

    @property
    def n(self):
        return 12 + 2 * self.nsel


@dataclasses.dataclass
class Observed:
    near: bool
    far: bool
    count: int
    vlow: bool
    vhigh: bool
    div_times: tuple
    error: float
    vctrl: float
    frequency: float


@dataclasses.dataclass
class State:
    time: float = 0.0
    vctrl: float = 0.35
    phase: float = 0.0          # ring cycles since the select counter's last origin
    fb_phase: float = None      # phase at which the pending Nth edge reaches the mux input
    window: bool = False        # sel high
    origin_seen: bool = True    # the origin of this window has passed, so its close is due
    msel: bool = False          # mux on the reference, waiting for its edge
    stopped: bool = False       # align: the ring waits for the next rising reference edge
    held: bool = False          # the Nth edge has passed while msel waits for the reference
    ref_high: bool = False
    ref_q: bool = False
    fb_q: bool = False
    ref_time: float = math.nan
    fb_time: float = math.nan
    far_reach: bool = False     # one latch alone for longer than the pulse reach
    cal_up: bool = False
    cal_dn: bool = False
    cal_used: bool = False
    count: int = 0
    near: bool = False
    far: bool = False
    events: tuple = ()          # scheduled (time, kind)


class Loop:
    """The ring, select counter, multiplexer, detector, pump and C_ctrl, advanced one reference period at a time.

    The ring's phase is counted at the mux input in ring cycles from the select counter's origin, which is the
    injected edge (or, with injection off, the Nth ring edge). sel is high from N - 1/4 to 1/4 past the origin.
    A calibration pulse starts as sel opens and carries the fitted share of Icp T/2.
    An align period stops the ring on its falling reference edge and restarts it on the next rising one.
    """

    def __init__(self, parameters, seed=0, start_phase=0.0, vctrl=None):
        self.parameters = parameters
        self.random = numpy.random.default_rng(seed)
        self.rings = [(table.temperature, Ring(table)) for table in parameters.ring_tables()]
        self.base = Ring(parameters.rings[0])
        self.temperature = parameters.temperature
        self.state = State(vctrl=parameters.vpre if vctrl is None else vctrl, phase=float(start_phase) % 1.0)
        self.snapshot = None
        self.previous = None
        self.index = 0
        self._grid_key = None
        self.comparison = None
        self.div = []
        self._blocks_key = None

    # Temperature
    def set_temperature(self, celsius):
        if len(self.rings) < 2:
            raise FitError("the ring was fitted at one temperature only")
        self.temperature = float(celsius)
        self._grid_key = None

    @property
    def blocks(self):
        """The pump, detector, leakage and vmon figures at the loop's temperature."""
        key = self._blocks_key
        if key is None or key[0] is not self.parameters or key[1] != self.temperature:
            self._blocks = self.parameters.at(self.temperature)
            self._blocks_key = (self.parameters, self.temperature)
        return self._blocks

    def _ratio(self, ring, band, vctrl):
        """Period of another temperature's table over the corner's, at its own bands, straight between them."""
        bands = ring.table.bands
        ratios = [ring.period(code, vctrl) / self.base.period(code, vctrl) for code in bands]
        i = min(max(numpy.searchsorted(bands, band) - 1, 0), len(bands) - 2)
        share = (band - bands[i]) / (bands[i + 1] - bands[i])
        return (1 - share) * ratios[i] + share * ratios[i + 1]

    def _period_at(self, band, vctrl):
        """The corner's ring, scaled to the temperature by the other tables: the corner's table keeps the band law."""
        period = self.base.period(band, vctrl)
        if len(self.rings) == 1:
            return period
        temperatures = [temperature for temperature, _ in self.rings]
        t = min(max(self.temperature, temperatures[0]), temperatures[-1])
        i = min(max(numpy.searchsorted(temperatures, t) - 1, 0), len(temperatures) - 2)
        (t0, ring0), (t1, ring1) = self.rings[i], self.rings[i + 1]
        share = (t - t0) / (t1 - t0)
        ratio0 = 1.0 if ring0.table is self.parameters.rings[0] else self._ratio(ring0, band, vctrl)
        ratio1 = 1.0 if ring1.table is self.parameters.rings[0] else self._ratio(ring1, band, vctrl)
        return period * ((1 - share) * ratio0 + share * ratio1)

    def _grid(self, band):
        """Ring frequency over a fine vctrl grid for the band in use, for fast lookups."""
        key = (band, self.temperature)
        if key != self._grid_key:
            vdd = self.parameters.vdd
            self._volts = numpy.linspace(0.0, vdd, GRID_POINTS)
            self._step = vdd / (GRID_POINTS - 1)
            self._table = list(1 / self._period_at(band, self._volts))
            self._grid_key = key
        return self._table

    def frequency(self, band, vctrl):
        table = self._grid(band)
        x = min(max(vctrl / self._step, 0.0), GRID_POINTS - 1.000001)
        i = int(x)
        return table[i] + (x - i) * (table[i + 1] - table[i])

    # Pump
    def _slope(self, state, controls):
        """dvctrl/dt now (V/s)."""
        p = self.blocks
        if controls.pre:
            return 0.0
        current = p.leak(state.vctrl)
        if controls.bias_en:
            pulse = p.pulse(state.vctrl, far=state.far_reach)
            if state.ref_q or state.cal_up:
                current += p.pump(controls.trim, state.vctrl, "up") * (pulse if state.ref_q else 1.0)
            if state.fb_q or state.cal_dn:
                current -= p.pump(controls.trim, state.vctrl, "down") * (pulse if state.fb_q else 1.0)
        slope = current / p.c_ctrl
        if (state.vctrl <= 0.0 and slope < 0) or (state.vctrl >= p.vdd and slope > 0):
            return 0.0
        return slope

    def _advance(self, state, controls, stop, slope):
        """Move the ring phase and vctrl to time stop with a constant vctrl slope."""
        span = stop - state.time
        if span <= 0:
            return
        v0 = state.vctrl
        v1 = min(max(v0 + slope * span, 0.0), self.parameters.vdd)
        if not (state.stopped or state.held):
            f0 = self.frequency(controls.band, v0)
            if slope:
                middle = self.frequency(controls.band, (v0 + v1) / 2)
                f1 = self.frequency(controls.band, v1)
                cycles = span * (f0 + 4 * middle + f1) / 6
            else:
                cycles = span * f0
            before = state.phase
            state.phase += cycles
            state.count += max(math.floor(state.phase + 1e-12), 0) - max(math.floor(before + 1e-12), 0)
        state.vctrl = self.parameters.vpre if controls.pre else v1
        state.time = stop

    def _time_to_phase(self, state, controls, target, slope):
        """Time at which the ring reaches target phase with the present slope, or inf."""
        if state.stopped or state.held:
            return math.inf
        if target <= state.phase:
            return state.time
        f = self.frequency(controls.band, state.vctrl)
        span = (target - state.phase) / f
        if slope:
            for _ in range(3):
                v1 = min(max(state.vctrl + slope * span, 0.0), self.parameters.vdd)
                f1 = self.frequency(controls.band, v1)
                middle = self.frequency(controls.band, (state.vctrl + v1) / 2)
                reached = span * (f + 4 * middle + f1) / 6
                span *= (target - state.phase) / reached
        return state.time + span

    # One reference period
    def period(self, controls, reference=True, error_offset=0.0):
        controls.check()
        if abs(error_offset) >= LOOKBACK:
            raise ValueError(f"error offset {error_offset:g} s is beyond a quarter reference period")
        p = self.blocks
        start = self.index * REF_PERIOD
        ref_time = None
        if reference:
            ref_time = start + error_offset + (self.random.normal(0.0, p.reference_jitter) if p.reference_jitter else 0.0)
        self.comparison = None
        self.div = []

        # Take the span up to the reference edge with the controls that stood before it
        previous = self.previous or controls
        switch = start if ref_time is None else ref_time
        if switch < self.state.time:
            if self.snapshot is None:
                switch = ref_time = self.state.time
            else:
                self.state = dataclasses.replace(self.snapshot)
        self._run(previous, switch)
        self.div = []
        if ref_time is not None:
            self._event(self.state, previous, "ref", previous.cnt_en and previous.cnt_rst_n)

        # Run the period with its own controls
        self.state.cal_used = False
        self._run(controls, start + REF_PERIOD - LOOKBACK, align=controls.align, start=switch)
        self.snapshot = dataclasses.replace(self.state)
        self.previous = controls
        self._run(controls, start + REF_PERIOD)

        state = self.state
        error = math.nan if self.comparison is None else self.comparison
        self.index += 1
        return Observed(near=bool(state.near), far=bool(state.far), count=int(state.count % COUNT_MODULO),
                        vlow=bool(state.vctrl < p.vlow_trip), vhigh=bool(state.vctrl > p.vhigh_trip),
                        div_times=tuple(max(float(time - start), 0.0) for time in self.div if time < start + REF_PERIOD),
                        error=float(error), vctrl=float(state.vctrl), frequency=float(self.frequency(controls.band, state.vctrl)))

    def _schedule(self, state, time, kind):
        state.events = tuple(sorted(state.events + ((time, kind),)))

    def _run(self, controls, stop, align=False, start=None):
        p = self.blocks
        state = self.state
        n = controls.n
        skew = p.select_skew
        if align:
            self._schedule(state, start + REF_PERIOD / 2, "stop")
        if not controls.cnt_rst_n:
            state.count = 0
        counting = controls.cnt_en and controls.cnt_rst_n
        while state.time < stop:
            slope = self._slope(state, controls)

            # Next ring event
            ring = []
            if not state.window and state.origin_seen:
                ring.append((n - 0.25 + skew, "open"))
            if state.window and state.origin_seen:
                ring.append((0.25 + skew, "close"))
            if state.fb_phase is not None:
                ring.append((state.fb_phase, "fb"))
            times = [(self._time_to_phase(state, controls, target, slope), kind, target) for target, kind in ring]
            times += [(time, kind, None) for time, kind in state.events]
            time, kind, target = min(times, default=(math.inf, None, None), key=lambda item: item[0])
            if time >= stop:
                count = state.count
                self._advance(state, controls, stop, slope)
                if not counting:
                    state.count = count
                break
            count = state.count
            self._advance(state, controls, max(time, state.time), slope)
            if not counting:
                state.count = count

            # Land on the event's phase; a step that stops a rounding error short must still count its edge
            if target is not None:
                if counting:
                    state.count += max(math.floor(target + 1e-12), 0) - max(math.floor(state.phase + 1e-12), 0)
                state.phase = target
            if target is None:
                state.events = tuple(event for event in state.events if event != (time, kind))
            self._event(state, controls, kind, counting)

    def _event(self, state, controls, kind, counting):
        p = self.blocks
        n = controls.n
        ring_period = 1 / self.frequency(controls.band, state.vctrl)
        if kind == "open":
            state.window, state.origin_seen = True, False
            state.fb_phase = float(n)
            if not state.cal_used and (controls.cal_up or controls.cal_dn):
                state.cal_up, state.cal_dn, state.cal_used = controls.cal_up, controls.cal_dn, True
                self._schedule(state, state.time + self._cal_width(ring_period), "cal_end")
            if controls.inj_en:
                state.msel = True
                if state.ref_high:
                    self._inject(state, controls, p.injection_lead)
                else:
                    self._schedule(state, state.time + p.release * ring_period, "release")
        elif kind == "close":
            state.window = False
        elif kind == "cal_end":
            state.cal_up = state.cal_dn = False
        elif kind == "fb":
            state.fb_phase = None
            if state.origin_seen:
                state.count += int(counting)
            if state.window and controls.pfd_en and not state.fb_q:
                state.fb_time = state.time
                self._schedule(state, state.time + max(-p.offset, 0.0), "fb_set")
            if state.msel:
                state.held = True
            elif not state.origin_seen:
                self._origin(state, controls)
        elif kind == "ref":
            state.ref_high = True
            self._schedule(state, state.time + REF_PERIOD / 2, "fall")
            if state.stopped:
                state.stopped = False
                state.phase, state.fb_phase = p.injection_lead * self.frequency(controls.band, state.vctrl), None
                state.window, state.origin_seen, state.msel = False, True, False
                state.count += int(counting)
                self.div.append(state.time)
            elif state.msel:
                self._inject(state, controls, p.injection_lead)
            if controls.pfd_en and not state.ref_q:
                state.ref_time = state.time
                self._schedule(state, state.time + max(p.offset, 0.0), "ref_set")
        elif kind in ("ref_set", "fb_set"):
            if controls.pfd_en:
                if kind == "ref_set":
                    state.ref_q = True
                else:
                    state.fb_q = True
                if state.ref_q != state.fb_q:
                    self._schedule(state, state.time + p.reach(state.vctrl), "reach")
                self._detector(state, controls)
        elif kind == "reach":
            state.far_reach = state.ref_q != state.fb_q
        elif kind == "fall":
            state.ref_high = False
        elif kind == "stop":
            state.stopped = True
            state.msel = state.held = False
            state.events = tuple(event for event in state.events if event[1] != "release")
        elif kind == "release":
            if state.msel:
                self._inject(state, controls, p.release_lead)
        elif kind == "reset":
            if state.ref_q and state.fb_q:
                error = state.fb_time - state.ref_time
                self.comparison = error
                early, late = p.near_window
                state.near = -early <= error <= late
                far_early, far_late = p.far_window
                state.far = (far_early is not None and error < -far_early) or (far_late is not None and error > far_late)
            state.ref_q = state.fb_q = False
        if not controls.pfd_en:
            state.ref_q = state.fb_q = state.far_reach = False
            state.near = state.far = False

    def _cal_width(self, ring_period):
        """Width of a calibration pulse that carries the fitted charge at the held current."""
        share = self.parameters.cal_charge
        if share is None:
            raise FitError("the parameters hold no calibration pulse charge")
        return share * ring_period / 2

    def _detector(self, state, controls):
        """Schedule the reset an overlap after the second latch is set."""
        if state.ref_q and state.fb_q:
            state.far_reach = False
            state.events = tuple(event for event in state.events if event[1] != "reach")
            self._schedule(state, state.time + self.blocks.overlap, "reset")

    def _inject(self, state, controls, lead=0.0):
        """The reference edge, or the release, passes the mux: the select counter's origin moves to it."""
        state.msel = state.held = False
        state.events = tuple(event for event in state.events if event[1] != "release")
        self._origin(state, controls, lead)

    def _origin(self, state, controls, lead=0.0):
        """Restart the ring's count; lead is how far the next ring edge comes ahead of a full ring period (s)."""
        remaining = None if state.fb_phase is None else state.fb_phase - state.phase
        state.phase = lead * self.frequency(controls.band, state.vctrl)
        kappa = self.parameters.ring_kappa
        if kappa:
            state.phase -= self.random.normal(0.0, kappa * math.sqrt(REF_PERIOD)) * self.frequency(controls.band, state.vctrl)

        # The ring's own Nth edge, when still to come, keeps its time: the lead moves only the restarted edges
        state.fb_phase = None if remaining is None else remaining + lead * self.frequency(controls.band, state.vctrl)
        state.origin_seen = True
        self.div.append(state.time)
