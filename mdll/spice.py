"""ngspice runs"""

import os
import re
import subprocess
from pathlib import Path

import numpy

FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|too (few|many) parameters|undefined parameter|could not find", re.I | re.M)


class SimulationFailed(RuntimeError):
    pass


def signoff_files():
    """Header, cell netlist and run folder that signoff hands a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise SimulationFailed(f"{missing.args[0]} is not set; run the bench through signoff sim") from None


def corner_value(name, default=None):
    """A corner parameter that signoff passes as SIGNOFF_<NAME>."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if value is None:
        raise SimulationFailed(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


# CPU seconds of every run, by the path of its log
CPU_SECONDS = {}

# Scheduling priority of runs that are not on the longest path of a whole signoff run (the loop bench's main run),
# so that they yield the processor to it; it changes no result
YIELD = 5


def run(deck, folder, name, raw=False, nice=0):
    """Run one deck in batch mode and return its log, raising on any sign of a failed run. raw writes NAME.raw.

    A run is bounded by its own stop time and time-step floor, never by a clock; signoff's time-out of the
    bench stands above it. nice lowers the run's scheduling priority.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    log = folder / f"{name}.log"
    command = [*(["nice", "-n", str(nice)] if nice else []), "ngspice", "-b", *(["-r", f"{name}.raw"] if raw else []), path.name]

    # Reap the run with wait4 to get its own CPU time
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = code = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[str(log)] = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if code != 0 or (bad := FATAL.search(text)):
        line = bad[0] if code == 0 else f"exit code {code}"
        raise SimulationFailed(f"{path.name}: {line.strip()} (see {log})")
    return text


def measures(text):
    """{name: value} of the 'name = number' lines that .meas and print leave in a log."""
    found = {}
    for name, value, unit in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\b(.*)$", text):
        if unit.strip() != "bytes.":
            found[name.lower()] = float(value)
    return found


def wrdata(path, columns):
    """Read a file from ngspice's wrdata: time and value pairs, one pair for each vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationFailed(f"{path} was not written")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or not len(data):
        raise SimulationFailed(f"{path} has {data.shape[1]} columns, not {2 * columns}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def read_raw(path):
    """{vector name in lower case: numpy array} of an ngspice binary raw file with one real transient plot."""
    path = Path(path)
    if not path.exists():
        raise SimulationFailed(f"{path} was not written")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise SimulationFailed(f"{path} is not a binary raw file")
    lines = data[:mark].decode(errors="replace").split("\n")
    fields = {line.split(":", 1)[0].strip().lower(): line.split(":", 1)[1].strip() for line in lines if ":" in line}
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise SimulationFailed(f"{path} has no variable or point count") from None
    if "complex" in fields.get("flags", "").lower():
        raise SimulationFailed(f"{path} holds complex data")
    start = next(index for index, line in enumerate(lines) if line.lower().startswith("variables:")) + 1
    names = [lines[start + index].split()[1].lower() for index in range(count)]
    values = numpy.frombuffer(data[mark + 8:], dtype="<f8")
    if len(values) < count * points:
        raise SimulationFailed(f"{path} is cut short: {len(values)} values for {count} x {points}")
    table = values[: count * points].reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}
