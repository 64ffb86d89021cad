"""Per-fin lookup tables of nmos_lvt and pmos_lvt"""

from pathlib import Path

import numpy

from mdll import kit, spice

BOLTZMANN = 1.380649e-23
DEVICES = ("nmos_lvt", "pmos_lvt")
DRAIN_VOLTAGES = (0.025, 0.05, 0.1, 0.2, 0.35, 0.5, 0.7)
GATE_STEP = 0.005
NOISE_GATES = tuple(round(0.1 + 0.05 * index, 3) for index in range(13))
NOISE_DRAINS = (0.1, 0.35, 0.7)
NOISE_FREQUENCIES = (1e6, 1e10)
COLUMNS = ("vds", "vgs", "id", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "cjd", "vth")
NOISE_COLUMNS = ("vds", "vgs", "id", "gm", "sid_1mhz", "sid_white", "gamma")
OUTPUTS = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "cjdt", "vth")


class TableError(ValueError):
    pass


def _polarity(device):
    return -1.0 if device.startswith("pmos") else 1.0


def _dc_deck(device, corner, top):
    sign = _polarity(device)
    lines = [f"{device} per-fin sweep", kit.header(corner), f"vg g 0 0"]
    for index, vds in enumerate(DRAIN_VOLTAGES):
        lines += [f"vd{index} d{index} 0 {sign * vds}", f"nm{index} d{index} g 0 0 {device} l=20n nfin=1 {kit.junctions(1)}"]
    saves = " ".join(f"@nm{index}[{name}]" for index in range(len(DRAIN_VOLTAGES)) for name in OUTPUTS)
    start, stop = (0, sign * top) if sign > 0 else (0, sign * top)
    step = sign * GATE_STEP
    lines += [".control", f"save {saves}", f"dc vg {start} {stop} {step}", f"wrdata sweep.txt {saves}", ".endc", ".end"]
    return "\n".join(lines)


def _noise_deck(device, corner):
    sign = _polarity(device)
    lines = [f"{device} channel noise", kit.header(corner), "vg g 0 dc 0 ac 1", "vd d 0 0",
             f"nm0 d g 0 0 {device} l=20n nfin=1 {kit.junctions(1)}", "hsense sense 0 vd 1", ".control", "set appendwrite"]
    for vds in NOISE_DRAINS:
        for vgs in NOISE_GATES:
            lines += [f"alter vd dc = {sign * vds}", f"alter vg dc = {sign * vgs}",
                      f"noise v(sense) vg lin 2 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[1]:g}",
                      "setplot previous", "wrdata noise.txt onoise_spectrum", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def sweep(folder, corner="tt"):
    """Simulate both devices and write their tables into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)
    entry = kit.corner(corner)
    top = round(float(entry["vdd"]) / GATE_STEP) * GATE_STEP
    temperature = float(entry["temp"]) + 273.15
    written = []
    for device in DEVICES:
        sign = _polarity(device)

        # sweep the gate at every drain voltage
        (folder / "sweep.txt").unlink(missing_ok=True)
        spice.run(_dc_deck(device, corner, top), folder, f"{device}_dc")
        data = numpy.loadtxt(folder / "sweep.txt", ndmin=2)
        width = len(OUTPUTS)
        if data.shape[1] != 2 * width * len(DRAIN_VOLTAGES):
            raise spice.SimulationFailed(f"{device}: sweep.txt has {data.shape[1]} columns")
        rows = []
        for index, vds in enumerate(DRAIN_VOLTAGES):
            values = {name: data[:, 2 * (index * width + position) + 1] for position, name in enumerate(OUTPUTS)}
            vgs = numpy.abs(data[:, 0])
            for point in range(len(vgs)):
                rows.append([vds, vgs[point], abs(values["ids"][point]), values["gm"][point], values["gds"][point],
                             values["cgg"][point], values["cgs"][point], values["cgd"][point],
                             values["cdd"][point], values["cjdt"][point], abs(values["vth"][point])])
        rows = numpy.array(rows)
        path = folder / f"{device}.tsv"
        _write(path, device, corner, COLUMNS, rows)
        written.append(path)

        # channel noise at a coarse grid
        (folder / "noise.txt").unlink(missing_ok=True)
        spice.run(_noise_deck(device, corner), folder, f"{device}_noise")
        noise = numpy.loadtxt(folder / "noise.txt", ndmin=2)
        count = len(NOISE_DRAINS) * len(NOISE_GATES)
        if noise.shape != (2 * count, 2):
            raise spice.SimulationFailed(f"{device}: noise.txt holds {noise.shape}, not {(2 * count, 2)}")
        table = Table(path)
        noise_rows = []
        for index in range(count):
            vds = NOISE_DRAINS[index // len(NOISE_GATES)]
            vgs = NOISE_GATES[index % len(NOISE_GATES)]
            low, white = noise[2 * index, 1] ** 2, noise[2 * index + 1, 1] ** 2
            current, gm = table.value("id", vgs, vds), table.value("gm", vgs, vds)
            noise_rows.append([vds, vgs, current, gm, low, white, white / (4 * BOLTZMANN * temperature * gm)])
        path = folder / f"{device}_noise.tsv"
        _write(path, device, corner, NOISE_COLUMNS, numpy.array(noise_rows))
        written.append(path)
    return written


def _write(path, device, corner, columns, rows):
    head = f"# {device} nfin=1 l=20n corner={corner}, magnitudes, SI units\n" + "\t".join(columns) + "\n"
    body = "\n".join("\t".join(f"{value:.6e}" for value in row) for row in rows)
    Path(path).write_text(head + body + "\n")


def read(path, columns):
    """Columns of a table file as arrays, refusing a missing, short or garbled file."""
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path} is missing; run python3 -m mdll.gmid to build the tables")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0].split()) != tuple(columns):
        raise TableError(f"{path}: header is not {' '.join(columns)}")
    try:
        data = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as bad:
        raise TableError(f"{path}: {bad}") from None
    if data.ndim != 2 or len(data) < 4 or data.shape[1] != len(columns):
        raise TableError(f"{path}: {len(lines) - 1} rows of unequal or short length")
    if not numpy.all(numpy.isfinite(data)):
        raise TableError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(columns)}


class Table:
    """One device per fin: interpolation in (vgs, vds) and look-up against gm/ID."""

    def __init__(self, path, noise_path=None):
        data = read(path, COLUMNS)
        self.drains = numpy.unique(data["vds"])
        if len(self.drains) < 2:
            raise TableError(f"{path}: needs two or more drain voltages")
        self.gates = data["vgs"][data["vds"] == self.drains[0]]
        if numpy.any(numpy.diff(self.gates) <= 0) or numpy.ptp(numpy.diff(self.gates)) > 1e-6:
            raise TableError(f"{path}: gate voltage does not rise in equal steps")
        self.grid = {}
        for name in COLUMNS[2:]:
            columns = []
            for vds in self.drains:
                chosen = data["vds"] == vds
                if not numpy.array_equal(data["vgs"][chosen], self.gates):
                    raise TableError(f"{path}: gate grid differs at vds = {vds}")
                columns.append(data[name][chosen])
            self.grid[name] = numpy.array(columns)
        if numpy.any(self.grid["id"] <= 0):
            raise TableError(f"{path}: drain current is not positive")
        self.noise = read(noise_path, NOISE_COLUMNS) if noise_path else None
        self._branches = {}

    def value(self, name, vgs, vds):
        """Bilinear interpolation of a column, clamped to the grid; vgs and vds may be arrays."""
        vgs = numpy.clip(numpy.asarray(vgs, dtype=float), self.gates[0], self.gates[-1])
        vds = numpy.clip(numpy.asarray(vds, dtype=float), self.drains[0], self.drains[-1])
        step = self.gates[1] - self.gates[0]
        column = numpy.clip(((vgs - self.gates[0]) / step).astype(int), 0, len(self.gates) - 2)
        across = (vgs - self.gates[column]) / step
        row = numpy.clip(numpy.searchsorted(self.drains, vds) - 1, 0, len(self.drains) - 2)
        down = (vds - self.drains[row]) / (self.drains[row + 1] - self.drains[row])
        grid = self.grid[name]
        low = grid[row, column] + across * (grid[row, column + 1] - grid[row, column])
        high = grid[row + 1, column] + across * (grid[row + 1, column + 1] - grid[row + 1, column])
        result = low + down * (high - low)
        return float(result) if result.ndim == 0 else result

    def current(self, vgs, vds):
        """Drain current per fin, linear in vds below the first drain voltage and zero at vds <= 0."""
        vds_array = numpy.asarray(vds, dtype=float)
        result = self.value("id", vgs, vds_array) * numpy.clip(vds_array / self.drains[0], 0.0, 1.0)
        return float(result) if numpy.ndim(result) == 0 else result

    def gm_id(self, vgs, vds):
        return self.value("gm", vgs, vds) / self.value("id", vgs, vds)

    def branch(self, vds=None):
        """Gate voltages above the gm/ID peak, where gm/ID falls monotonically; vds None means vds = vgs."""
        if vds in self._branches:
            return self._branches[vds]
        gates = self.gates[self.gates > 0.02]
        ratio = self.gm_id(gates, gates if vds is None else numpy.full_like(gates, vds))
        peak = int(numpy.argmax(ratio))
        gates, ratio = gates[peak:], ratio[peak:]
        keep = numpy.concatenate(([True], numpy.diff(ratio) < 0))
        self._branches[vds] = gates[keep], ratio[keep]
        return self._branches[vds]

    def gate_at(self, gm_id, vds=None):
        """Gate voltage at which the device reaches a gm/ID, on the falling branch."""
        gates, ratio = self.branch(vds)
        if not ratio[-1] <= gm_id <= ratio[0]:
            raise TableError(f"gm/ID {gm_id:.2f} outside {ratio[-1]:.2f} to {ratio[0]:.2f}")
        return float(numpy.interp(gm_id, ratio[::-1], gates[::-1]))

    def at_gm_id(self, name, gm_id, vds=None):
        """A column at a gm/ID (normalised current for name 'id'), vds None meaning vds = vgs."""
        vgs = self.gate_at(gm_id, vds)
        return self.value(name, vgs, vgs if vds is None else vds)

    def gamma(self, vgs, vds):
        """Channel thermal noise factor gamma/alpha, interpolated in vgs at the nearest noise drain voltage."""
        if self.noise is None:
            raise TableError("no noise table loaded")
        drains = numpy.unique(self.noise["vds"])
        nearest = drains[numpy.argmin(numpy.abs(drains - vds))]
        chosen = self.noise["vds"] == nearest
        return float(numpy.interp(vgs, self.noise["vgs"][chosen], self.noise["gamma"][chosen]))

    def flicker(self, vgs, vds):
        """Flicker drain-current density at 1 MHz per fin (A^2/Hz), the white part removed."""
        if self.noise is None:
            raise TableError("no noise table loaded")
        drains = numpy.unique(self.noise["vds"])
        nearest = drains[numpy.argmin(numpy.abs(drains - vds))]
        chosen = self.noise["vds"] == nearest
        excess = numpy.maximum(self.noise["sid_1mhz"][chosen] - self.noise["sid_white"][chosen], 0.0)
        return float(numpy.interp(vgs, self.noise["vgs"][chosen], excess))


def load(folder):
    folder = Path(folder)
    return {device: Table(folder / f"{device}.tsv", folder / f"{device}_noise.tsv") for device in DEVICES}
