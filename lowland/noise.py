import re

import numpy as np

from lowland.measure import read_table

# per-device parts of a MOS transistor's output noise in ngspice's summary vectors
FLICKER = "1overf"
MOS_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}


def read_noise(path):
    """Frequency and every vector of one .noise spectrum written by wrdata, in V/sqrt(Hz).

    The file must hold the spectrum's plot (frequency, onoise_spectrum and the per-device
    vectors that a .noise with a summary count writes); the integrated plot has no
    frequency and fails here.
    """
    header, data = read_table(path)
    if len(data) < 2:
        raise ValueError(f"{path}: fewer than two frequencies")
    if np.any(data < 0):
        raise ValueError(f"{path}: a density is negative")

    # wrdata of all vectors repeats the scale as a vector of its own
    columns = {}
    for name, values in zip(header, data.T):
        if name in columns and not np.array_equal(columns[name], values):
            raise ValueError(f"{path}: two different columns named {name}")
        columns[name] = values
    for name in ("frequency", "onoise_spectrum"):
        if name not in columns:
            raise ValueError(f"{path}: no {name} column, so this is not a .noise spectrum")
    frequency = columns.pop("frequency")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency does not increase from above zero")
    return frequency, columns


def device_parts(columns):
    """Flicker and white output density (V/sqrt(Hz)) of every noisy device, by instance path.

    A MOS transistor's white density is the root sum of squares of its thermal and
    shot parts; a device without parts (a resistor) is white alone.
    """
    parts, totals = {}, {}
    for name, values in columns.items():
        if not name.startswith("onoise.") or name == "onoise_spectrum":
            continue
        path = name[len("onoise."):]
        head, _, last = path.rpartition(".")
        if head and last in MOS_PARTS:
            parts.setdefault(head, {})[last] = values
        else:
            totals[path] = values
    devices = {}
    for path, pieces in parts.items():
        if FLICKER not in pieces or "id" not in pieces:
            raise ValueError(f"{path}: no flicker or channel noise in the summary")
        white = np.sqrt(sum(values ** 2 for part, values in pieces.items() if part != FLICKER))
        devices[device_name(path)] = {"flicker": pieces[FLICKER], "white": white}
    for path, values in totals.items():
        if path not in parts:
            devices[device_name(path)] = {"flicker": np.zeros_like(values), "white": values}
    if not devices:
        raise ValueError("no device densities in the spectrum; the .noise needs its summary count")
    return devices


def device_name(path):
    """The netlist instance of a vector path, as xcell.xdevice (m.xring.x24.msky130_fd_pr__... -> xring.x24)."""
    words = path.split(".")[1:]
    if words and re.fullmatch(r"[mr]sky130_fd_pr__\w+|r\d*", words[-1], re.I):
        words = words[:-1]
    if not words:
        raise ValueError(f"no instance in the noise vector {path!r}")
    return ".".join(words)


class NoiseSession:
    """One ngspice session of .noise runs on a deck without KLU, which breaks .noise.

    Each run is a list of alter commands and a .noise of one output against one source.
    """

    def __init__(self, bench, name, body):
        self.bench = bench
        self.name = name
        self.body = body
        self.runs = []

    def add(self, alters, output, source, start, stop, points=5, currents=()):
        """A run; currents names voltage sources whose operating-point current it also writes."""
        self.runs.append((list(alters), output, source, start, stop, points, list(currents)))
        return len(self.runs) - 1

    def deck(self):
        control = []
        for index, (alters, output, source, start, stop, points, currents) in enumerate(self.runs):
            control += [f"alter {command}" for command in alters]
            if currents:
                control += ["op", f"wrdata {self.name}_{index}_op.txt "
                            + " ".join(f"{held}#branch" for held in currents)]
            control += [f"noise {output} {source} dec {points} {start:.4e} {stop:.4e} 1",
                        f"setplot noise{2 * index + 1}",
                        f"wrdata {self.name}_{index}.txt all"]
        bench = self.bench
        return "\n".join([
            f"lowland-clock noise bench: {self.name}",
            bench.header,
            f".param vdd={bench.vdd}",
            f".temp {bench.temp}",
            bench.cells,
            self.body,
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            *control,
            "rusage all",
            ".endc",
            ".end",
        ]) + "\n"

    def run(self):
        """Runs the session; returns one (frequency, columns, currents) a run."""
        if not self.runs:
            raise ValueError(f"{self.name}: no .noise runs")
        bench = self.bench
        text = self.deck()
        if re.search(r"^\s*\.option.*\bklu\b", text, re.M | re.I):
            raise ValueError(f"{self.name}: KLU breaks .noise")
        files = [bench.workdir / f"{self.name}_{index}.txt" for index in range(len(self.runs))]
        operating = {index: bench.workdir / f"{self.name}_{index}_op.txt"
                     for index, run in enumerate(self.runs) if run[-1]}
        process = bench.launch(self.name, text, files + list(operating.values()))
        # gmin stepping can step past a singular matrix and leave a wrong operating point under .noise
        bench.wait(self.name, process, files + list(operating.values()), failure=r".*singular matrix")
        results = []
        for index, data in enumerate(files):
            currents = read_currents(operating[index], self.runs[index][-1]) if index in operating else {}
            results.append(read_noise(data) + (currents,))
        return results


def read_currents(path, sources):
    """Operating-point currents of voltage sources, from a wrdata of their branch vectors."""
    header, data = read_table(path)
    if len(data) != 1:
        raise ValueError(f"{path}: not one row of operating-point values")
    values = dict(zip(header, data[0]))
    currents = {}
    for source in sources:
        value = values.get(f"{source}#branch")
        if value is None or not np.isfinite(value):
            raise ValueError(f"{path}: no current of {source}")
        currents[source] = value
    return currents


def expose(cell, nets):
    """A copy of a subcircuit with inner nets added to its ports, so a deck can hold them."""
    lines = cell.splitlines()
    words = lines[0].split()
    if not words or words[0].lower() != ".subckt":
        raise ValueError("the text does not start with .subckt")
    body = "\n".join(lines[1:])
    for net in nets:
        if net in words[2:]:
            raise ValueError(f"{net} is a port of {words[1]} already")
        if not re.search(rf"(?<![\w.]){re.escape(net)}(?![\w.])", body):
            raise ValueError(f"{words[1]} has no net {net}")
    return "\n".join([" ".join(words + list(nets))] + lines[1:])

