"""Fitted loop parameters"""

import copy
import dataclasses
import json
import math
from pathlib import Path

import numpy

REF_PERIOD = 4e-9
BANDS = 64
TRIMS = 16
# Block figures fitted again at each temperature end, beside the ring
END_FIELDS = ("pump_up", "pump_down", "c_ctrl", "offset", "overlap", "near_window", "far_window", "pulse_gain",
              "far_gain", "pulse_reach", "leakage", "vlow_trip", "vhigh_trip")


class FitError(ValueError):
    pass


def pchip_slopes(x, y):
    """Slopes of the monotone cubic through the points (Fritsch and Carlson)."""
    x, y = numpy.asarray(x, float), numpy.asarray(y, float)
    h = numpy.diff(x)
    delta = numpy.diff(y) / h
    slopes = numpy.zeros_like(y)
    if len(x) == 2:
        return numpy.full_like(y, delta[0])
    for i in range(1, len(x) - 1):
        if delta[i - 1] * delta[i] > 0:
            w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
            slopes[i] = (w1 + w2) / (w1 / delta[i - 1] + w2 / delta[i])
    for end, (d0, d1, h0, h1) in ((0, (delta[0], delta[1], h[0], h[1])), (-1, (delta[-1], delta[-2], h[-1], h[-2]))):
        slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if numpy.sign(slope) != numpy.sign(d0):
            slope = 0.0
        elif numpy.sign(d0) != numpy.sign(d1) and abs(slope) > 3 * abs(d0):
            slope = 3 * d0
        slopes[end] = slope
    return slopes


def pchip(x, y, at, derivative=False):
    """Monotone cubic through (x, y) at the points at, or its slope; straight beyond the ends."""
    x, y = numpy.asarray(x, float), numpy.asarray(y, float)
    at = numpy.asarray(at, float)
    slopes = pchip_slopes(x, y)
    inside = numpy.clip(at, x[0], x[-1])
    i = numpy.clip(numpy.searchsorted(x, inside) - 1, 0, len(x) - 2)
    h = x[i + 1] - x[i]
    s = (inside - x[i]) / h
    y0, y1, m0, m1 = y[i], y[i + 1], slopes[i] * h, slopes[i + 1] * h
    if derivative:
        value = (6 * s * s - 6 * s) * y0 + (3 * s * s - 4 * s + 1) * m0 + (-6 * s * s + 6 * s) * y1 + (3 * s * s - 2 * s) * m1
        value = value / h
        return numpy.where(at < x[0], slopes[0], numpy.where(at > x[-1], slopes[-1], value))
    value = (2 * s ** 3 - 3 * s * s + 1) * y0 + (s ** 3 - 2 * s * s + s) * m0 + (-2 * s ** 3 + 3 * s * s) * y1 + (s ** 3 - s * s) * m1
    return value + numpy.where(at < x[0], (at - x[0]) * slopes[0], 0) + numpy.where(at > x[-1], (at - x[-1]) * slopes[-1], 0)


@dataclasses.dataclass
class RingTable:
    """Free-running ring frequency (Hz) over band codes and vctrl at one temperature."""
    temperature: float
    bands: list
    vctrl: list
    frequency: list

    def __post_init__(self):
        table = numpy.asarray(self.frequency, float)
        if table.shape != (len(self.bands), len(self.vctrl)) or len(self.bands) < 2 or len(self.vctrl) < 2:
            raise FitError(f"ring table of {table.shape} for {len(self.bands)} bands and {len(self.vctrl)} vctrl points")
        if not numpy.all(numpy.isfinite(table)) or numpy.any(table <= 0):
            raise FitError("ring table holds a frequency that is not a positive number")
        if numpy.any(numpy.diff(self.vctrl) <= 0):
            raise FitError("ring table vctrl points must rise")
        if numpy.any(numpy.diff(self.bands) <= 0):
            raise FitError("ring table bands must rise")

    def law(self):
        """Coefficients of the period law at each vctrl point, by least squares over the bands measured.

        Period = a + sum of w_i b_i over the six band bits + q band^2: each bit adds its own capacitor, and the
        square takes up the slower stage at a heavier load. With fewer bands than terms, a + b band + q band^2.
        """
        bands = numpy.asarray(self.bands)
        period = 1 / numpy.asarray(self.frequency, float)
        design = numpy.array([features(band, len(bands)) for band in bands])
        coefficients, *_ = numpy.linalg.lstsq(design, period, rcond=None)
        return coefficients

    def residual(self):
        """Largest and rms relative error of the law at the measured points."""
        coefficients = self.law()
        model = numpy.array([features(band, len(self.bands)) for band in self.bands]) @ coefficients
        error = model * numpy.asarray(self.frequency, float) - 1
        return float(numpy.abs(error).max()), float(numpy.sqrt((error ** 2).mean()))


def features(band, measured):
    """Terms of the period law for one band code: per bit when more than eight bands were measured."""
    if measured > 8:
        return [1.0, *[float(band >> bit & 1) for bit in range(6)], float(band) ** 2]
    return [1.0, float(band), float(band) ** 2]


class Ring:
    """Ring frequency from one table: the band law at each vctrl point, monotone cubic in vctrl between them.

    The law's residual at the measured bands is added back, straight in band code between them, so a measured
    band is taken as measured. The law alone misses an unmeasured band by up to 1.4 % at ss (band 3).
    """

    def __init__(self, table):
        self.table = table
        self.vctrl = numpy.asarray(table.vctrl, float)
        self.coefficients = table.law()
        self.measured = len(table.bands)
        self.bands = numpy.asarray(table.bands, float)
        design = numpy.array([features(band, self.measured) for band in table.bands])
        self.residual = 1 / numpy.asarray(table.frequency, float) - design @ self.coefficients

    def correction(self, band):
        """Residual of the law at each vctrl point for one band code."""
        return numpy.array([numpy.interp(band, self.bands, column) for column in self.residual.T])

    def period(self, band, vctrl):
        terms = features(band, self.measured)
        rows = [*(row * term for term, row in zip(terms, self.coefficients) if term), self.correction(band)]
        value = pchip(self.vctrl, sum(rows), vctrl)
        return float(value) if numpy.ndim(value) == 0 else value

    def frequency(self, band, vctrl):
        return 1 / self.period(band, vctrl)

    def relative_gain(self, band, vctrl):
        """Kn = (1/f) df/dvctrl (1/V)."""
        terms = features(band, self.measured)
        rows = [*(row * term for term, row in zip(terms, self.coefficients) if term), self.correction(band)]
        derivative = pchip(self.vctrl, sum(rows), vctrl, True)
        return float(-derivative / self.period(band, vctrl))


@dataclasses.dataclass
class Parameters:
    corner: str
    vdd: float
    temperature: float
    rings: list                  # RingTable at the corner temperature first, then any others
    pump_trims: list
    pump_vctrl: list
    pump_up: list                # A into vctrl, [trim][vctrl]
    pump_down: list              # A out of vctrl, [trim][vctrl]
    c_ctrl: float                # F, from charge over voltage slope
    leakage_vctrl: list
    leakage: list                # A into vctrl with the pump idle
    overlap: float               # s that up and down both stay on at zero skew
    offset: float                # s: skew of the fb edge at which the pulse widths are equal
    near_window: tuple           # (early, late) s: |e| inside gives near
    far_window: tuple            # (early, late) s: e beyond gives far; None where far never rises
    vpre: float
    vlow_trip: float
    vhigh_trip: float
    select_skew: float = 0.0     # ring periods the sel window sits late against the ring edge
    release: float = 0.65        # ring periods from msel rising to its self-timed release
    injection_lead: float = 0.0  # s by which the ring edge after an injected edge leads a full ring period
    release_lead: float = 0.0    # the same after the self-timed release, from msel falling
    ring_step: float = 0.0       # step limit of the ring runs, a share of the ring period at vdd/2
    step_slowing: float = 0.0    # relative change of the ring's frequency per (step limit / ring period)^2
    reference_jitter: float = 0.0   # s rms, edge to edge independent
    ring_kappa: float = 0.0      # s/sqrt(s): white accumulated jitter of the free ring
    pulse_gain: list = None      # detector pulses' charge per ps of skew over the held current, at pump_vctrl
    far_gain: list = None        # the same beyond pulse_reach of the zero, at pump_vctrl
    pulse_reach: float = 5e-12   # s of skew either side of the zero that carry the pulse gain, or a list at pump_vctrl
    cal_charge: float = None     # charge of one calibration pulse over Icp T/2, from sel's width in the select run
    noise: dict = dataclasses.field(default_factory=dict)
    ends: list = dataclasses.field(default_factory=list)   # {"temperature": C, and every END_FIELDS name}
    source: str = "hand-set"
    runs: dict = dataclasses.field(default_factory=dict)

    def __post_init__(self):
        self.rings = [ring if isinstance(ring, RingTable) else RingTable(**ring) for ring in self.rings]
        self.check()

    def check(self):
        """Raise FitError on a missing or garbled value."""
        up, down = numpy.asarray(self.pump_up, float), numpy.asarray(self.pump_down, float)
        shape = (len(self.pump_trims), len(self.pump_vctrl))
        if up.shape != shape or down.shape != shape:
            raise FitError(f"pump tables of {up.shape} and {down.shape}, not {shape}")
        if not (numpy.all(up > 0) and numpy.all(down > 0)):
            raise FitError("pump current that is not positive")
        if len(self.leakage) != len(self.leakage_vctrl) or not self.leakage:
            raise FitError("leakage table does not match its vctrl points")
        scalars = {"vdd": self.vdd, "c_ctrl": self.c_ctrl, "overlap": self.overlap, "vpre": self.vpre,
                   "vlow_trip": self.vlow_trip, "vhigh_trip": self.vhigh_trip}
        for name, value in scalars.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise FitError(f"{name} is {value!r}, not a positive number")
        for name in ("pulse_gain", "far_gain"):
            gains = getattr(self, name)
            if gains is not None and (len(gains) != len(self.pump_vctrl) or not all(math.isfinite(gain) and gain > 0 for gain in gains)):
                raise FitError(f"{name} {gains!r} does not match the pump's vctrl points")
        reaches = self.pulse_reach if isinstance(self.pulse_reach, (list, tuple)) else [self.pulse_reach]
        if isinstance(self.pulse_reach, (list, tuple)) and len(reaches) != len(self.pump_vctrl):
            raise FitError(f"pulse reach {self.pulse_reach!r} does not match the pump's vctrl points")
        if not all(isinstance(reach, (int, float)) and math.isfinite(reach) and reach > 0 for reach in reaches):
            raise FitError(f"pulse reach {self.pulse_reach!r} is not a positive time")
        if self.cal_charge is not None and not (isinstance(self.cal_charge, (int, float)) and 0 < self.cal_charge < 2):
            raise FitError(f"calibration pulse charge {self.cal_charge!r} is not between 0 and 2 times Icp T/2")
        if not math.isfinite(self.offset):
            raise FitError("detector offset is not a number")
        if len(self.near_window) != 2 or min(self.near_window) < 0 or max(self.near_window) <= 0:
            raise FitError(f"near window {self.near_window!r}")
        if len(self.far_window) != 2:
            raise FitError(f"far window {self.far_window!r}")
        if not self.rings:
            raise FitError("no ring table")
        self.check_ends()

    def check_ends(self):
        """Every ring table away from the corner's temperature needs an end of block figures, each complete."""
        if not isinstance(self.ends, list):
            raise FitError(f"temperature ends {self.ends!r} are not a list")
        wanted = sorted(table.temperature for table in self.rings[1:])
        found = []
        for end in self.ends:
            if not isinstance(end, dict) or not isinstance(end.get("temperature"), (int, float)) \
                    or not math.isfinite(end["temperature"]):
                raise FitError(f"temperature end {end!r} gives no temperature")
            if end["temperature"] == self.temperature or float(end["temperature"]) in found:
                raise FitError(f"a second set of block figures at {end['temperature']:g} C")
            missing = [name for name in END_FIELDS if name not in end]
            if missing:
                raise FitError(f"the end at {end['temperature']:g} C lacks {', '.join(missing)}")
            unknown = set(end) - {"temperature", *END_FIELDS}
            if unknown:
                raise FitError(f"the end at {end['temperature']:g} C holds unknown {', '.join(sorted(unknown))}")
            values = {name: tuple(end[name]) if name.endswith("_window") and isinstance(end[name], list) else end[name]
                      for name in END_FIELDS}
            try:
                dataclasses.replace(self, **values, rings=self.rings[:1], ends=[])
            except FitError as error:
                raise FitError(f"the end at {end['temperature']:g} C: {error}") from None
            except (TypeError, ValueError) as error:
                raise FitError(f"the end at {end['temperature']:g} C holds a garbled figure: {error}") from None
            found.append(float(end["temperature"]))
        if sorted(found) != wanted:
            raise FitError(f"ring tables at {wanted} C away from the corner, block figures at {sorted(found)} C")

    # Block figures at a temperature, straight between the fitted ones
    def at(self, celsius):
        if not self.ends or celsius == self.temperature:
            return self
        points = sorted([(self.temperature, {name: getattr(self, name) for name in END_FIELDS})]
                        + [(float(end["temperature"]), end) for end in self.ends], key=lambda point: point[0])
        temperatures = [temperature for temperature, _ in points]
        t = min(max(float(celsius), temperatures[0]), temperatures[-1])
        i = min(max(int(numpy.searchsorted(temperatures, t)) - 1, 0), len(points) - 2)
        (t0, low), (t1, high) = points[i], points[i + 1]
        share = (t - t0) / (t1 - t0)
        values = {name: blend(low[name], high[name], share) for name in END_FIELDS}
        values["near_window"], values["far_window"] = tuple(values["near_window"]), tuple(values["far_window"])
        moved = copy.copy(self)
        moved.__dict__.update(values)
        return moved

    # Ring at a temperature
    def ring_tables(self):
        return sorted(self.rings, key=lambda table: table.temperature)

    # Pump current by interpolation over trim and vctrl
    def pump(self, trim, vctrl, direction="up"):
        table = numpy.asarray(self.pump_up if direction == "up" else self.pump_down, float)
        at_vctrl = [numpy.interp(vctrl, self.pump_vctrl, row) for row in table]
        return float(numpy.interp(trim, self.pump_trims, at_vctrl))

    def pulse(self, vctrl, far=False):
        """Charge per ps of skew in a comparison over the held current, 1 where it was not measured.

        far gives the gain beyond pulse_reach of the zero, the pulse gain itself where that was not measured.
        """
        gains = self.far_gain if far and self.far_gain else self.pulse_gain
        if not gains:
            return 1.0
        return float(numpy.interp(vctrl, self.pump_vctrl, gains))

    def reach(self, vctrl):
        """Skew (s) from the zero beyond which a comparison carries the far gain."""
        if isinstance(self.pulse_reach, (list, tuple)):
            return float(numpy.interp(vctrl, self.pump_vctrl, self.pulse_reach))
        return float(self.pulse_reach)

    def leak(self, vctrl):
        return float(numpy.interp(vctrl, self.leakage_vctrl, self.leakage))

    def save(self, path):
        data = dataclasses.asdict(self)
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        """A saved set. A fitted one must hold every field, because a default would stand in for a fitted value."""
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise FitError(f"{path} is not JSON: {error}") from None
        if not isinstance(data, dict):
            raise FitError(f"{path} holds no parameter set")
        fields = dataclasses.fields(cls)
        names = {field.name for field in fields}
        required = {field.name for field in fields
                    if field.default is dataclasses.MISSING and field.default_factory is dataclasses.MISSING}
        source = data.get("source", "hand-set")
        if not isinstance(source, str):
            raise FitError(f"{path} gives a source of {source!r}")
        missing = required - data.keys()
        if "fitted" in source:
            # A set fitted at one temperature has no ends, and the ring tables decide whether it needs them
            missing |= {name for name in names - {"ends"} if data.get(name) is None}
            ends = data.get("ends") if isinstance(data.get("ends"), list) else []
            missing |= {f"{name} at {end.get('temperature')} C" for end in ends if isinstance(end, dict)
                        for name in END_FIELDS if name in end and end[name] is None}
        if missing:
            raise FitError(f"{path} lacks {', '.join(sorted(missing))}")
        try:
            data["near_window"] = tuple(data["near_window"])
            data["far_window"] = tuple(data["far_window"])
            return cls(**{key: value for key, value in data.items() if key in names})
        except (TypeError, ValueError, AttributeError) as error:
            raise FitError(f"{path} holds a garbled parameter: {error}") from None


def blend(low, high, share):
    """low at share 0, high at share 1, straight between, element by element.

    A window side that never flagged (None) at one temperature takes the nearer temperature's value.
    """
    if low is None or high is None:
        return low if share < 0.5 else high
    if isinstance(low, (list, tuple)) and isinstance(high, (list, tuple)) and len(low) == len(high) \
            and any(item is None for item in (*low, *high)):
        return [blend(a, b, share) for a, b in zip(low, high)]
    value = (1 - share) * numpy.asarray(low, float) + share * numpy.asarray(high, float)
    return value.tolist() if value.ndim else float(value)


def nominal_ring(temperature, vdd=0.7):
    """Hand-set tt-like table: 4 GHz at band 14 near vctrl 0.35 V, gain peaking at vdd/2."""
    bands = [0, 16, 32, 48, 63]
    vctrl = [0.15, 0.2, 0.275, vdd / 2, vdd - 0.275, vdd - 0.2, vdd - 0.15]
    peak, width = 2.1, 0.127
    drift = 1 - 0.0009 * (temperature - 25)
    table = []
    for band in bands:
        row = []
        for v in vctrl:
            shape = math.exp(peak * width * math.sqrt(math.pi) / 2 * math.erf((v - vdd / 2) / width))
            row.append(drift * shape / (143.6e-12 + 7.6e-12 * band))
        table.append(row)
    return RingTable(temperature, bands, vctrl, table)


def nominal(vdd=0.7):
    """Hand-set parameters like tt, for unit tests and the logic harness's own tests; never for a printed figure."""
    trims = list(range(TRIMS))
    vctrl = [0.2, vdd / 2, vdd - 0.2]
    up = [[6e-6 + 2e-6 * trim for _ in vctrl] for trim in trims]
    down = [[(6e-6 + 2e-6 * trim) * 1.01 for _ in vctrl] for trim in trims]
    return Parameters(
        corner="nominal", vdd=vdd, temperature=25.0,
        rings=[nominal_ring(25.0, vdd), nominal_ring(-40.0, vdd), nominal_ring(125.0, vdd)],
        pump_trims=trims, pump_vctrl=vctrl, pump_up=up, pump_down=down, c_ctrl=1e-12,
        leakage_vctrl=vctrl, leakage=[0.1e-9, 0.0, -0.1e-9],
        overlap=25e-12, offset=0.0, near_window=(20e-12, 20e-12), far_window=(30e-12, 30e-12),
        vpre=vdd / 2, vlow_trip=0.2, vhigh_trip=vdd - 0.2,
        reference_jitter=0.2e-12, ring_kappa=1e-9, cal_charge=1.0,
        ends=[hand_end(-40.0, vdd), hand_end(125.0, vdd)],
        source="hand-set")


def hand_end(temperature, vdd=0.7):
    """The hand-set block figures, the same at every temperature."""
    trims = range(TRIMS)
    return dict(temperature=temperature, pump_up=[[6e-6 + 2e-6 * trim] * 3 for trim in trims],
                pump_down=[[(6e-6 + 2e-6 * trim) * 1.01] * 3 for trim in trims], c_ctrl=1e-12, offset=0.0,
                overlap=25e-12, near_window=(20e-12, 20e-12), far_window=(30e-12, 30e-12), pulse_gain=None,
                far_gain=None, pulse_reach=5e-12, leakage=[0.1e-9, 0.0, -0.1e-9], vlow_trip=0.2, vhigh_trip=vdd - 0.2)
