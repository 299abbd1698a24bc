import os
import re
import subprocess
from pathlib import Path

from lowland import ROOT, measure
from lowland.deck import session_counts, transistor_count


def split_subckts(text):
    """Subcircuit bodies by name, and every line outside them."""
    blocks, outside, name, body = {}, [], None, []
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            name, body = words[1], [line]
        elif head == ".ends" and name:
            body.append(line)
            blocks[name] = "\n".join(body)
            name = None
        elif name:
            body.append(line)
        else:
            outside.append(line)
    return blocks, outside


class Bench:
    def __init__(self, workdir, header, cells, vdd, temp):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
        self.header = header
        self.cells = cells
        self.vdd = vdd
        self.temp = temp
        self.cpu = {}
        self.transistors = {}
        self.sessions = []

    def run(self, name, body, probes, stop, step=20e-12, ics="", variants=None, snapshot=None):
        """One ngspice session; each variant is a list of alter commands run in turn.

        Returns one table for a plain run, else a list with one table a variant. A plain
        run with a snapshot time also writes every node's voltage there to NAME.ic.
        """
        return self.finish(self.start(name, body, probes, stop, step, ics, variants, snapshot))

    def start(self, name, body, probes, stop, step=20e-12, ics="", variants=None, snapshot=None):
        deck = self.workdir / f"{name}.sp"
        runs = variants or [[]]
        files = [self.workdir / f"{name}{'' if variants is None else index}.txt"
                 for index in range(len(runs))]
        if snapshot is not None:
            files.append(self.workdir / f"{name}.ic")
        control = []
        for alters, data in zip(runs, files):
            control += [f"alter {command}" for command in alters]
            if snapshot is not None and variants is None:
                control += [f"stop when time > {snapshot:.5e}", f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
                            f"wrnodev {name}.ic", "delete all", "resume"]
            else:
                control += [f"tran {step:.3e} {stop:.4e} 0 {step:.3e}"]
            control += [f"wrdata {data.name} " + " ".join(probes), "destroy all"]
        text = "\n".join([
            f"lowland-clock loop bench: {name}",
            self.header,
            f".param vdd={self.vdd}",
            f".temp {self.temp}",
            self.cells,
            (ROOT / "circuits" / "pll.spice").read_text(),
            body,
            ics,
            # klu gives the same waveforms as the default solver in about two thirds of the time
            ".option method=trap klu",
            ".control",
            "set num_threads=1",
            # ngspice cuts trtol from 7 to 1 in any deck with an xspice instance, so the logic's decks
            # would take smaller steps than the rest; 7 is ngspice's normal truncation tolerance
            "set xtrtol=7",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            *control,
            "rusage all",
            ".endc",
            ".end",
        ]) + "\n"
        deck.write_text(text)
        self.transistors[name] = transistor_count(text)
        for data in files:
            data.unlink(missing_ok=True)
        log = open(self.workdir / f"{name}.log", "w")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.workdir,
                                   stdout=log, stderr=subprocess.STDOUT)
        log.close()
        return name, process, files, variants is None

    def finish(self, started):
        name, process, files, plain = started
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = self.cpu.get(name, 0) + (usage.ru_utime + usage.ru_stime) / 60
        log = self.workdir / f"{name}.log"
        text = log.read_text(errors="replace")
        if process.returncode != 0 or not all(data.exists() for data in files) or re.search(
                r"^\s*(Error|.*simulation\(s\) aborted)", text, re.M | re.I):
            raise RuntimeError(f"ngspice failed in {name}; see {log}")
        try:
            counts = session_counts(text)
        except ValueError as error:
            raise RuntimeError(f"{name}: {error}; see {log}") from None
        self.sessions.append(dict(counts, name=name, transistors=self.transistors[name]))
        tables = [measure.read_wrdata(data) for data in files if data.suffix == ".txt"]
        return tables[0] if plain else tables

    def count_lines(self):
        """One line a session with its counts, and the sum of iterations times transistors."""
        lines = [f"session {s['name']}: {s['iterations']} iterations, {s['timepoints']} time points, "
                 f"{s['transistors']} transistors" for s in self.sessions]
        total = sum(s["iterations"] * s["transistors"] for s in self.sessions)
        return lines, total


def snapshot_voltages(path):
    """The time and the node voltages, by node name, of a wrnodev file."""
    values, time = {}, None
    for line in Path(path).read_text().splitlines():
        recorded = re.fullmatch(r"\* Recorded at simulation time: (\S+)", line.strip())
        if recorded:
            time = float(recorded.group(1))
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\((\S+)\) = (\S+)", line.strip())
        try:
            values[match.group(1)] = float(match.group(2))
        except (AttributeError, ValueError):
            raise RuntimeError(f"{path}: unreadable line {line!r}") from None
    if not values or time is None:
        raise RuntimeError(f"{path}: no node voltages or no time")
    return time, values

