"""Delay cell model on the lookup tables"""

import math
from dataclasses import dataclass, field

import numpy

from mdll.gmid.tables import BOLTZMANN

TAP_FINS = 2
WIRE_LOAD = 0.65e-15
SWITCH_WIRE = 0.15e-15
# Band bank capacitors (F) and switch fins, as drawn in band_bank.sch
BANK_CAPACITORS = (0.437e-15, 0.765e-15, 1.42e-15, 2.70e-15, 5.21e-15, 10.2e-15)
BANK_SWITCHES = (1, 1, 2, 4, 7, 13)


@dataclass(frozen=True)
class Fins:
    inverter_n: int
    inverter_p: int
    latch_n: int
    latch_p: int
    footer: int
    bypass: int

    def as_dict(self):
        return dict(self.__dict__)


@dataclass
class Prediction:
    fins: Fins
    vdd: float
    vctrl: float
    crossing: float = 0.0
    source: float = 0.0
    current_side: float = 0.0
    gm_id_n: float = 0.0
    gm_id_p: float = 0.0
    node_capacitance: float = 0.0
    frequency: dict = field(default_factory=dict)
    fine: dict = field(default_factory=dict)
    gain: dict = field(default_factory=dict)
    supply_current: float = 0.0
    swing: float = 0.0
    phase_noise: float = 0.0
    white: float = 0.0
    flicker: float = 0.0


def _first_root(grid, residual):
    """Where a residual that starts negative first reaches zero along a grid, by linear interpolation (rows for 2-D)."""
    residual = numpy.atleast_2d(residual)
    above = residual >= 0
    index = numpy.where(above.any(axis=1), above.argmax(axis=1), residual.shape[1] - 1)
    index = numpy.clip(index, 1, residual.shape[1] - 1)
    rows = numpy.arange(residual.shape[0])
    low, high = residual[rows, index - 1], residual[rows, index]
    share = numpy.where(high != low, -low / numpy.where(high != low, high - low, 1.0), 0.0)
    root = grid[index - 1] + numpy.clip(share, 0.0, 1.0) * (grid[index] - grid[index - 1])
    return root


class Cell:
    """Pseudo-differential inverter with cross-coupled pairs and an nMOS footer under every nMOS."""

    def __init__(self, tables, vdd, temperature=298.15, bank=(BANK_CAPACITORS, BANK_SWITCHES)):
        self.n = tables["nmos_lvt"]
        self.p = tables["pmos_lvt"]
        self.vdd = vdd
        self.temperature = temperature
        self.bank = bank

    # footer current into the shared source node
    def footer(self, fins, vctrl, source):
        return fins.footer * self.n.current(vctrl, source) + fins.bypass * self.n.current(self.vdd, source)

    def source_under(self, fins, demand, vctrl):
        """Source-node voltage at which the footer carries a demand that depends on that voltage."""
        if fins.footer == 0 and fins.bypass == 0:
            return 0.0
        grid = numpy.linspace(0.0, 0.3, 301)
        return float(_first_root(grid, self.footer(fins, vctrl, grid) - demand(grid))[0])

    def equilibrium(self, fins, vctrl):
        """Common point of the ring with every node at one voltage: crossing, source node, side current."""
        width_n = fins.inverter_n + fins.latch_n
        width_p = fins.inverter_p + fins.latch_p

        def source(crossing):
            return self.source_under(fins, lambda v: 2 * width_n * self.n.current(crossing - v, crossing - v), vctrl)

        def balance(crossing):
            v = source(crossing)
            return width_n * self.n.current(crossing - v, crossing - v) - width_p * self.p.current(self.vdd - crossing, self.vdd - crossing)

        # regula falsi, Illinois variant, on the crossing voltage
        low, high = 0.1, self.vdd - 0.1
        f_low, f_high = balance(low), balance(high)
        if f_low > 0 or f_high < 0:
            raise ValueError("no crossing between 0.1 V and vdd - 0.1 V")
        side = 0
        for _ in range(30):
            crossing = (low * f_high - high * f_low) / (f_high - f_low)
            value = balance(crossing)
            if abs(high - low) < 1e-5 or value == 0:
                break
            if value < 0:
                low, f_low = crossing, value
                f_high = f_high / 2 if side == -1 else f_high
                side = -1
            else:
                high, f_high = crossing, value
                f_low = f_low / 2 if side == 1 else f_low
                side = 1
        v = source(crossing)
        return crossing, v, width_n * self.n.current(crossing - v, crossing - v)

    def switch_node(self, switch):
        """Capacitance of a bank switch node: its wire and the drain of the open switch."""
        return SWITCH_WIRE + switch * float(self.n.value("cdd", 0.0, self.n.drains[0]))

    def bank_load(self):
        """Load of the open band bank, each capacitor in series with its switch node, and the junctions' share of it."""
        total = junction = 0.0
        for capacitor, switch in zip(self.bank[0], self.bank[1]):
            node = self.switch_node(switch)
            series = capacitor * node / (capacitor + node)
            total += series
            junction += series * switch * float(self.n.value("cjd", 0.0, self.n.drains[0])) / node
        return total, junction

    def bank_switches(self, prediction, stages):
        """Each bit's capacitor, switch fins and R_on C, and the stage delay at the prediction's vctrl."""
        resistance = self.n.drains[0] / float(self.n.current(self.vdd, self.n.drains[0]))
        stage = 1 / (2 * stages * prediction.frequency[round(prediction.vctrl, 4)])
        return [(capacitor, switch, resistance / switch * capacitor, stage) for capacitor, switch in zip(*self.bank)]

    def budget(self, fins, crossing, source):
        """Node capacitance by contribution, with the drain junction share of each."""
        vn, vp = crossing - source, self.vdd - crossing

        # cdd holds the drain junction (cjdt) as well; cgd is added once more for the Miller swing
        drain_n = self.n.value("cdd", vn, vn) + self.n.value("cgd", vn, vn)
        drain_p = self.p.value("cdd", vp, vp) + self.p.value("cgd", vp, vp)
        gate_n = self.n.value("cgg", vn, vn) + self.n.value("cgd", vn, vn)
        gate_p = self.p.value("cgg", vp, vp) + self.p.value("cgd", vp, vp)
        width_n = fins.inverter_n + fins.latch_n
        width_p = fins.inverter_p + fins.latch_p
        junction = width_n * self.n.value("cjd", vn, vn) + width_p * self.p.value("cjd", vp, vp)
        return {"own drains": (float(width_n * drain_n + width_p * drain_p), float(junction)),
                "own pair gates": (float(fins.latch_n * gate_n + fins.latch_p * gate_p), 0.0),
                "next inverter gates": (float(fins.inverter_n * gate_n + fins.inverter_p * gate_p), 0.0),
                "tap inverter": (float(TAP_FINS * (gate_n + gate_p)), 0.0),
                "wire": (WIRE_LOAD, 0.0),
                "band bank, open": self.bank_load()}

    def capacitance(self, fins, crossing, source):
        """Node capacitance: own drains, own pair gates, next cell and tap inverter gates, wire and bank."""
        return sum(value for value, _ in self.budget(fins, crossing, source).values())

    def drive(self, fins, vctrl):
        """Effective currents (I_H + I_L)/2 of both edges; the pull-down is solved in series with the footer."""
        vdd = self.vdd
        pull_down = []
        for gate, drain in ((vdd, vdd / 2), (vdd / 2, vdd)):
            v = self.source_under(fins, lambda x: fins.inverter_n * self.n.current(gate - x, drain - x), vctrl)
            pull_down.append(fins.inverter_n * self.n.current(gate - v, drain - v))
        pull_up = [fins.inverter_p * self.p.current(gate, drain) for gate, drain in ((vdd, vdd / 2), (vdd / 2, vdd))]
        return 0.5 * sum(pull_down), 0.5 * sum(pull_up)

    def frequency(self, fins, vctrl, stages, capacitance):
        """Ring frequency f0 = 1/(2 N t_d), t_d the mean of C vdd/(2 I_eff) over both edges."""
        down, up = self.drive(fins, vctrl)
        if down <= 0 or up <= 0:
            return 0.0
        delay = 0.5 * (capacitance * self.vdd / (2 * down) + capacitance * self.vdd / (2 * up))
        return 1.0 / (2 * stages * delay)

    def swing(self, fins):
        """Static output levels with the inputs at the rails; the off devices leak against the on ones."""
        vdd = self.vdd
        width_n = fins.inverter_n + fins.latch_n
        width_p = fins.inverter_p + fins.latch_p
        grid = numpy.linspace(0.0, vdd, 1401)
        low = _first_root(grid, width_n * self.n.current(vdd, grid) - width_p * self.p.current(0.0, vdd - grid))[0]
        high = _first_root(grid, width_n * self.n.current(0.0, grid) - width_p * self.p.current(vdd, vdd - grid))[0]
        return float(high - low)

    def predict(self, fins, vctrl, stages, gamma_rms=None, gamma_dc=0.0, offset=1e6, span=0.15, near=0.2):
        vdd = self.vdd
        result = Prediction(fins, vdd, vctrl)
        crossing, source, side = self.equilibrium(fins, vctrl)
        result.crossing, result.source, result.current_side = crossing, source, side
        vn, vp = crossing - source, vdd - crossing
        result.gm_id_n = self.n.gm_id(vn, vn)
        result.gm_id_p = self.p.gm_id(vp, vp)
        capacitance = self.capacitance(fins, crossing, source)
        result.node_capacitance = capacitance

        # frequency over the control range
        for point in (span, near, vctrl, vdd - near, vdd - span):
            result.frequency[round(point, 4)] = self.frequency(fins, point, stages, capacitance)
        f0 = result.frequency[round(vctrl, 4)]
        result.fine = {"low": result.frequency[round(span, 4)] / f0 - 1, "high": result.frequency[round(vdd - span, 4)] / f0 - 1,
                       "near_low": result.frequency[round(near, 4)] / f0 - 1, "near_high": result.frequency[round(vdd - near, 4)] / f0 - 1}
        step = 0.01
        for point in (near, vctrl, vdd - near):
            up = self.frequency(fins, point + step, stages, capacitance)
            down = self.frequency(fins, point - step, stages, capacitance)
            result.gain[round(point, 4)] = (up - down) / (2 * step) / self.frequency(fins, point, stages, capacitance)

        # supply current: charge of both nodes of every stage plus the crossing current while both conduct
        delay = 1 / (2 * stages * f0)
        result.supply_current = stages * f0 * (2 * capacitance * vdd + 2 * side * delay)
        result.swing = self.swing(fins)

        if gamma_rms is not None:
            result.white, result.flicker = self.phase_noise(fins, result, stages, gamma_rms, gamma_dc, offset)
            result.phase_noise = 10 * math.log10(result.white + result.flicker)
        return result

    def noise_factors(self, result):
        """xi = (gamma/alpha)/2 at the crossing; a ring has no tank loss, so the 1/k_osc term is zero."""
        vn, vp = result.crossing - result.source, self.vdd - result.crossing
        return 0.5 * self.n.gamma(vn, vn), 0.5 * self.p.gamma(vp, vp)

    def phase_noise(self, fins, result, stages, gamma_rms, gamma_dc, offset):
        """White part after the method's equation (6) with the ring's q_max, plus flicker through the footer and Gamma_dc."""
        kt = BOLTZMANN * self.temperature
        xi_n, xi_p = self.noise_factors(result)
        q_max = result.node_capacitance * result.swing
        nodes = 2 * stages
        # L = kT (2N/pi^2) Gamma_rms^2 I_D (xi_n (gm/ID)n + xi_p (gm/ID)p) / (q_max^2 df^2)
        white = kt * nodes / math.pi ** 2 * gamma_rms ** 2 * result.current_side * (
            xi_n * result.gm_id_n + xi_p * result.gm_id_p) / (q_max ** 2 * offset ** 2)

        # flicker of the channel devices, upconverted by Gamma_dc
        vn, vp = result.crossing - result.source, self.vdd - result.crossing
        scale = 1e6 / offset
        device = ((fins.inverter_n + fins.latch_n) * self.n.flicker(vn, vn)
                  + (fins.inverter_p + fins.latch_p) * self.p.flicker(vp, vp)) * scale
        upconverted = nodes * gamma_dc ** 2 * device / (8 * math.pi ** 2 * q_max ** 2 * offset ** 2)

        # flicker of the footer: gate-referred, each cell's own, through K_vco / N
        f0 = result.frequency[round(result.vctrl, 4)]
        gm_footer = fins.footer * self.n.value("gm", result.vctrl, max(result.source, self.n.drains[0]))
        noise_footer = (fins.footer * self.n.flicker(result.vctrl, result.source)
                        + fins.bypass * self.n.flicker(self.vdd, result.source)) * scale
        k_vco = result.gain[round(result.vctrl, 4)] * f0
        frequency_noise = stages * (k_vco / stages) ** 2 * noise_footer / gm_footer ** 2 if fins.footer else 0.0
        return white, upconverted + frequency_noise / (2 * offset ** 2)
