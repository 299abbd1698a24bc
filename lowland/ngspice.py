import os
import re
import subprocess
from pathlib import Path

from lowland import ROOT, measure
from lowland.deck import session_counts, transistor_count

# sign-off's time step and truncation tolerance
MAX_STEP = 20e-12
TRTOL = 7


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


def step_settings(environ=os.environ):
    """Largest time step (s) and trtol from SIGNOFF_MAX_STEP_PS and SIGNOFF_TRTOL, else sign-off's.

    Either may only tighten the sign-off deck: the step from 1 to 20 ps, trtol from 1 to 7.
    """
    def read(name, default, low, high):
        text = environ.get(name)
        if text is None:
            return default
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name}={text!r} is not a number") from None
        if not low <= value <= high:
            raise ValueError(f"{name}={text!r} is outside {low:g} to {high:g}")
        return value

    step_ps = read("SIGNOFF_MAX_STEP_PS", None, 1, MAX_STEP * 1e12)
    trtol = read("SIGNOFF_TRTOL", TRTOL, 1, TRTOL)
    return (MAX_STEP if step_ps is None else step_ps / 1e12), trtol


class Bench:
    def __init__(self, workdir, header, cells, vdd, temp, max_step=MAX_STEP, trtol=TRTOL):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
        self.header = header
        self.cells = cells
        self.vdd = vdd
        self.temp = temp
        self.max_step = max_step
        self.trtol = trtol
        self.cpu = {}
        self.transistors = {}
        self.sessions = []

    def run(self, name, body, probes, stop, step=MAX_STEP, ics="", variants=None, snapshot=None):
        """One ngspice session; each variant is a list of alter commands run in turn.

        Returns one table for a plain run, else a list with one table a variant. A plain
        run with a snapshot time also writes every node's voltage there to NAME.ic.
        """
        return self.finish(self.start(name, body, probes, stop, step, ics, variants, snapshot))

    def start(self, name, body, probes, stop, step=MAX_STEP, ics="", variants=None, snapshot=None):
        files = self.data_files(name, variants, snapshot)
        text = self.deck_text(name, body, probes, stop, step, ics, variants, snapshot)
        return name, self.launch(name, text, files), files, variants is None

    def launch(self, name, text, files):
        """Writes the deck NAME.sp, clears its data files and starts ngspice on it."""
        deck = self.workdir / f"{name}.sp"
        deck.write_text(text)
        self.transistors[name] = transistor_count(text)
        for data in files:
            data.unlink(missing_ok=True)
        with open(self.workdir / f"{name}.log", "w") as log:
            return subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.workdir,
                                    stdout=log, stderr=subprocess.STDOUT)

    def data_files(self, name, variants=None, snapshot=None):
        files = [self.workdir / f"{name}{'' if variants is None else index}.txt"
                 for index in range(len(variants or [[]]))]
        if snapshot is not None:
            files.append(self.workdir / f"{name}.ic")
        return files

    def deck_text(self, name, body, probes, stop, step=MAX_STEP, ics="", variants=None, snapshot=None):
        """The session's deck, with its step scaled by max_step against sign-off's 20 ps.

        Sessions set to 10 or 50 ps keep their ratio to the 20 ps ones, so a finer max_step
        refines every transient of the bench alike.
        """
        step = step * (self.max_step / MAX_STEP)
        control = []
        for alters, data in zip(variants or [[]], self.data_files(name, variants, snapshot)):
            control += [f"alter {command}" for command in alters]
            if snapshot is not None and variants is None:
                control += [f"stop when time > {snapshot:.5e}", f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
                            f"wrnodev {name}.ic", "delete all", "resume"]
            else:
                control += [f"tran {step:.3e} {stop:.4e} 0 {step:.3e}"]
            control += [f"wrdata {data.name} " + " ".join(probes), "destroy all"]

        # decks without an xspice instance ignore xtrtol, so any other trtol goes into the options as well
        options = "method=trap klu" if self.trtol == TRTOL else f"method=trap klu trtol={self.trtol:g}"
        return "\n".join([
            f"lowland-clock loop bench: {name}",
            self.header,
            f".param vdd={self.vdd}",
            f".temp {self.temp}",
            self.cells,
            (ROOT / "circuits" / "pll.spice").read_text(),
            body,
            ics,
            # klu gives the same waveforms as the default solver in about two thirds of the time
            f".option {options}",
            ".control",
            "set num_threads=1",
            # ngspice cuts trtol from 7 to 1 in any deck with an xspice instance, so the logic's decks
            # would take smaller steps than the rest; 7 is ngspice's normal truncation tolerance
            f"set xtrtol={self.trtol:g}",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            *control,
            "rusage all",
            ".endc",
            ".end",
        ]) + "\n"

    def finish(self, started):
        name, process, files, plain = started
        self.wait(name, process, files)
        tables = [measure.read_wrdata(data) for data in files if data.suffix == ".txt"]
        return tables[0] if plain else tables

    def wait(self, name, process, files, failure=""):
        """Waits for a session, fails it on a bad exit, a missing file or a line that its log
        must not hold, and counts its iterations and time points.

        failure adds an alternative to the log lines that fail every session.
        """
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = self.cpu.get(name, 0) + (usage.ru_utime + usage.ru_stime) / 60
        log = self.workdir / f"{name}.log"
        text = log.read_text(errors="replace")
        pattern = r"^\s*(Error|.*simulation\(s\) aborted" + (f"|{failure}" if failure else "") + ")"
        if process.returncode != 0 or not all(data.exists() for data in files) or re.search(
                pattern, text, re.M | re.I):
            raise RuntimeError(f"ngspice failed in {name}; see {log}")
        try:
            counts = session_counts(text)
        except ValueError as error:
            raise RuntimeError(f"{name}: {error}; see {log}") from None
        self.sessions.append(dict(counts, name=name, transistors=self.transistors[name]))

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

