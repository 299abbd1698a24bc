#!/usr/bin/env python3
"""Closed-loop bench of lowland-clock on transistors.

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR and
prints its figures as "name = number". By hand, --standin swaps named blocks
for the behavioural ones in benches/standins.spice (design runs only).
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import sim  # noqa: E402
from lowland import deck as lowland_deck  # noqa: E402
from lowland import injection, measure  # noqa: E402

BLOCKS = ["bias", "pfd", "chargepump", "loopfilter", "ring", "pulsegen",
          "delayline", "bbpd", "divider", "outbuf"]
PLL_PORTS = (["ref", "out", "fb", "vctrl", "near", "miss", "late"]
             + [f"band{i}" for i in (3, 2, 1, 0)]
             + [f"n{i}" for i in (4, 3, 2, 1, 0)]
             + [f"coarse{i}" for i in (4, 3, 2, 1, 0)]
             + [f"fine{i}" for i in range(31, -1, -1)]
             + ["en", "preset", "pump_low", "inj_en", "pd", "vdda", "0"])

REF_PERIOD = 16e-9
RING_TARGET = 1.0e9
DIVIDE = 16
EDGE = 100e-12
PHASE_ERROR = 200e-12
STEP = 200e-12
VCTRL_LOW = 0.4
SETTLE = 0.128e-6
CYCLES = 16
STEP_AFTER = 1
STEP_CYCLES = 10

# preroll: the ring runs from its initial state with the pump and injection off. The first has one
# reference edge, for the reference path's delay and the fb edges; the later ones have one edge at
# the fb edge before the one the runs are set against, so that their last fb cycle carries the
# detector's sample as a locked cycle does. At most PREROLLS bring that cycle within FREQ_TOLERANCE.
PREROLL_EDGE = 4e-9
PREROLL_QUIET = 14e-9
PREROLL_FB = 30e-9
PREROLL_STOP = 48e-9
PREROLL_TAIL = 2e-9
PREROLLS = 5
# 0.1 MHz is 1.6 ps a reference cycle, under 1% of the step over the compared cycles
FREQ_TOLERANCE = 0.1e6
# quiet crossings for the pulse's timing: up to 8 ns before the aligned edge and 1 ns after,
# ahead of the detector's sample at the shortest line delay
QUIET_SPAN = 8e-9
QUIET_AFTER = 1e-9
# the runs resume from the last preroll this long before its next reference edge, after the
# preroll's own sample and ahead of the runs' release
RESUME_LEAD = 3e-9


# logic outputs by wrapper port, most significant bit first
LOGIC_PORTS = {
    "fine_out": [f"fine{i}" for i in range(31, -1, -1)],
    "control_out": ([f"band{i}" for i in (3, 2, 1, 0)] + [f"n{i}" for i in (4, 3, 2, 1, 0)]
                    + [f"coarse{i}" for i in (4, 3, 2, 1, 0)] + ["en", "pump_low", "preset", "inj_en", "pd"]
                    + ["locked", "state2", "state1", "state0"]),
}
LOGIC_WATCH = ["locked", "state2", "state1", "state0"]
LOGIC_LINES = [line for port in LOGIC_PORTS.values() for line in port if line not in LOGIC_WATCH]
LOGIC_INPUTS = ["ref", "fb", "near", "miss", "late", "run", "blank"]
LOGIC_SOURCES = ["benches/ctrl_cosim.sv", "rtl/lowland_ctrl.sv", "rtl/lowland_fbcount.sv"]
# the logic's reset starts at 0.2 ns and its levels are out 0.3 ns later
HOLD_LINES = 1e-9

LINE_DRIVER = """.subckt linedriver in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the route and up to 24 switch gates
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nfet for mobility
cw out vss 10f $ about 100 um of route from the logic
.ends linedriver
"""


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
    def __init__(self, workdir, header, cells, vdd, temp, split=False):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
        self.split = split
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
        # xspice stand-ins keep their digital state across analyses, so they get a session a run
        if self.split and variants and len(variants) > 1:
            return [self.run(f"{name}{index}", body, probes, stop, step, ics, [alters])[0]
                    for index, alters in enumerate(variants)]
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
            # ngspice lowers trtol from 7 to 1 in any deck with an xspice instance, which
            # costs the logic's runs about 60% more time points; 7 holds every session alike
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
        self.transistors[name] = lowland_deck.transistor_count(text)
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
            counts = lowland_deck.session_counts(text)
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


def free_nodes(values, body, drop=()):
    """The nodes of values that no source in body drives, less logic nets and those matching drop."""
    driven = {line.split()[1] for line in body.splitlines()
              if len(line.split()) > 2 and line.split()[0][0].lower() in "vb"}
    return {node: value for node, value in values.items()
            if node not in driven and "#" not in node and not node.startswith(("l_", "m_", "d_"))
            and not any(re.fullmatch(pattern, node) for pattern in drop)}


def voltage_lines(kind, values):
    items = [f"v({node})={value:.6g}" for node, value in sorted(values.items())]
    return "\n".join(f"{kind} " + " ".join(items[i:i + 8]) for i in range(0, len(items), 8))


def tie(net, level, vdd):
    return f"vtie_{net} {net} 0 {vdd if level else 0}"


def ties(values, vdd):
    return "\n".join(tie(net, level, vdd) for net, level in values.items())


def code_levels(band, coarse, fine, divide):
    """The level of every code and control line for the given codes, pump and injection off."""
    values = {}
    for bit in range(4):
        values[f"band{bit}"] = (band >> bit) & 1
    for bit in range(5):
        values[f"n{bit}"] = (divide >> bit) & 1
        values[f"coarse{bit}"] = (coarse >> bit) & 1
    for bit in range(32):
        values[f"fine{bit}"] = int(bit < fine)
    values["pd"] = 0
    values["preset"] = 0
    values["pump_low"] = int(divide <= 14)
    return values


def code_ties(band, coarse, fine, divide, vdd):
    return ties(code_levels(band, coarse, fine, divide), vdd)


def reference(vdd, delay):
    """Reference from a 50 ohm source with 100 ps edges and two inverters."""
    source = f"pulse(0 {vdd} {delay:.5e} 100p 100p {REF_PERIOD/2 - 100e-12:.5e} {REF_PERIOD:.5e})"
    return reference_buffer(vdd, source)


def reference_edges(vdd, edges):
    """The same reference with a rising source edge at each of edges."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.5e} 0", f"{edge + EDGE:.5e} {vdd}",
                   f"{edge + REF_PERIOD / 2:.5e} {vdd}", f"{edge + REF_PERIOD / 2 + EDGE:.5e} 0"]
    return reference_buffer(vdd, "pwl(" + "\n+ ".join(points) + ")")


def reference_buffer(vdd, source):
    return "\n".join([
        f"vbench vbench 0 {vdd}",
        f"vrefsrc refsrc 0 {source}",
        "rrefsrc refsrc refin 50",
        "xref1p refmid refin vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=0.15",
        "xref1n refmid refin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "xref2p ref refmid vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=0.15",
        "xref2n ref refmid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15",
    ])


def serializer_load(net):
    return f"xser {net} 0 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93 $ 100 fF serializer input at tt"


def step_source(name, net, times, vdd, level=0):
    """A control line that starts at level and toggles at each of times."""
    points = [f"0 {level * vdd}"]
    for moment in times:
        points += [f"{moment:.5e} {level * vdd}", f"{moment + 50e-12:.5e} {(1 - level) * vdd}"]
        level = 1 - level
    return f"{name} {net} 0 pwl(" + " ".join(points) + ")"


def pll_instance():
    return "xpll " + " ".join(PLL_PORTS) + " pll\n"


class Loop:
    def __init__(self, bench):
        self.bench = bench
        self.vdd = bench.vdd
        self.nodeset = {}

    def supply(self):
        return f"vdda vdda 0 {self.vdd}\n"

    def pulse_delays(self, codes):
        """Reference edge to the ungated pulse centre, for each (coarse, fine)."""
        body = "\n".join([
            self.supply(), reference(self.vdd, 2e-9),
            "xbias vdda 0 pd nbias pbias bias",
            "xring vctrl nbias band3 band2 band1 band0 inj tap a b vdda 0 ring",
            "xline ref " + " ".join(f"coarse{i}" for i in (4, 3, 2, 1, 0)) + " "
            + " ".join(f"fine{i}" for i in range(31, -1, -1)) + " dref vdda 0 delayline",
            "xpulse dref inj_en inj sample vdda 0 pulsegen",
            "xdet sample a b late vdda 0 bbpd",
            "xbuf tap out vdda 0 outbuf",
            serializer_load("out"),
            code_ties(0, 0, 0, DIVIDE, self.vdd),
            ties({"inj_en": 0}, self.vdd),
            f"vforce vctrl 0 {0.5 * self.vdd}",
        ])
        variants = []
        for coarse, fine in codes:
            variants.append([f"vtie_coarse{bit} dc={self.vdd * ((coarse >> bit) & 1)}" for bit in range(5)]
                            + [f"vtie_fine{bit} dc={self.vdd * (bit < fine)}" for bit in range(32)])
        tables = self.bench.run("line", body, ["v(ref)", "v(xpulse.raw)"], 9e-9, step=10e-12,
                                variants=variants)
        delays = []
        for (coarse, fine), data in zip(codes, tables):
            time = data["time"]
            ref = measure.crossings(time, data["v(ref)"], self.vdd / 2, "rise")
            rise = measure.crossings(time, data["v(xpulse.raw)"], self.vdd / 2, "rise")
            fall = measure.crossings(time, data["v(xpulse.raw)"], self.vdd / 2, "fall")
            if len(ref) != 1 or len(rise) != 1 or len(fall) != 1:
                raise RuntimeError(f"no single pulse at coarse {coarse}, fine {fine}")
            delays.append(0.5 * (rise[0] + fall[0]) - ref[0])
        return delays

    def pick_codes(self, target_after, period, line):
        """Delay line code that puts the pulse centre target_after the reference edge, give or take
        whole ring periods, from the line's delay at three corner codes."""
        base, tap, step = line_steps(line)
        middle = base + 15.5 * tap + 16 * step
        target = target_after + period * np.round((middle - target_after) / period)
        coarse, fine, steps, achieved = Loop.codes_for(target, line)
        return coarse, fine, steps, target, achieved

    @staticmethod
    def codes_for(target, line):
        """The code nearest a delay: among codes within half a fine step, the fine code nearest mid range."""
        base, tap, step = line_steps(line)

        def delay(coarse, fine):
            return base + coarse * tap + fine * step

        codes = [(coarse, fine) for coarse in range(32) for fine in range(33)]
        close = [code for code in codes if abs(delay(*code) - target) <= 0.5 * step]
        coarse, fine = min(close, key=lambda code: abs(code[1] - 16)) if close else \
            min(codes, key=lambda code: abs(delay(*code) - target))
        return coarse, fine, int(round(tap / step)), delay(coarse, fine)


def line_steps(line):
    """Delay at code zero, a coarse tap and a fine step, from the line's fitted corner codes."""
    base = line["line_c00_f00_s"]
    return base, (line["line_c31_f00_s"] - base) / 31, (line["line_c00_f32_s"] - base) / 32


class LoopDeck:
    """The whole loop from one set of presets, with the reference edges and enables of one run.

    Every run starts from the same initial conditions and the same preroll edges,
    so a deck is identical to the preroll up to its first own reference edge.
    """

    def __init__(self, loop, band, vctrl, coarse, fine, filter_text):
        self.loop = loop
        self.vdd = loop.vdd
        self.band, self.vctrl, self.coarse, self.fine = band, vctrl, coarse, fine
        self.preroll_edges = [PREROLL_EDGE]
        filter_ics = " ".join(f"v(xpll.xfilter.{n})={vctrl:.4f}" for n in filter_nodes(filter_text))
        # the pfd's two flops start reset, whichever state the operating point would pick
        pfd_ics = " ".join(f"v(xpll.xpfd.{n})={level}" for n, level in
                           [("q_up", 0), ("q_dn", 0), ("qb_up", self.vdd), ("qb_dn", self.vdd)])
        self.ics = f".ic v(xpll.a)=0 v(xpll.b)={self.vdd} v(vctrl)={vctrl:.4f} {filter_ics} {pfd_ics}"
        # later sessions start their operating point from the first preroll's
        if loop.nodeset:
            held = set(re.findall(r"v\(([^)]+)\)", self.ics))
            guesses = {node: value for node, value in loop.nodeset.items() if node not in held}
            self.ics += "\n" + voltage_lines(".nodeset", guesses)
        self.resume_time, self.resume_state = None, None

    def drivers(self):
        lines = [LINE_DRIVER]
        lines += [f"xdrive_{line} l_{line} {line} vdda 0 linedriver" for line in LOGIC_LINES]
        return "\n".join(lines)

    def levels(self):
        """Each line's level before the release: the preset codes, pump and injection off."""
        return dict(code_levels(self.band, self.coarse, self.fine, DIVIDE), en=0, inj_en=0)

    def ties(self, enable, injection):
        # each line driver inverts, so its input is tied to the line's complement
        levels = self.levels()
        return "\n".join([
            *(tie(f"l_{line}", 1 - level, self.vdd) for line, level in levels.items()
              if line not in ("en", "inj_en")),
            step_source("ven", "l_en", enable, self.vdd, level=1),
            step_source("vinj", "l_inj_en", injection, self.vdd, level=1),
        ])

    def logic(self, library, run, blank):
        half = self.vdd / 2
        outputs = [line for port in logic_port_order(library) for line in LOGIC_PORTS[port]]
        lines = [line for line in outputs if line not in LOGIC_WATCH]
        watch = [line for line in outputs if line in LOGIC_WATCH]
        # the driven lines get the complement, which the line drivers restore. The digital nodes
        # start at zero and the reset's levels come out one flop delay after the reset, so each line
        # is held at that level until HOLD_LINES: up to the release the deck is then the preroll's
        bridges = [
            "alogic_lines [" + " ".join(f"d_{x}" for x in lines) + "] ["
            + " ".join(f"m_{x}" for x in lines) + "] logic_lines",
            f".model logic_lines dac_bridge(out_low={self.vdd} out_high=0 out_undef={self.vdd} "
            "t_rise=50p t_fall=50p)",
            "alogic_watch [" + " ".join(f"d_{x}" for x in watch) + "] ["
            + " ".join(f"l_{x}" for x in watch) + "] logic_watch",
            f".model logic_watch dac_bridge(out_low=0 out_high={self.vdd} out_undef={half:.3f} "
            "t_rise=50p t_fall=50p)",
        ]
        levels = self.levels()
        bridges += [f"bhold_{x} l_{x} 0 v=time<{HOLD_LINES:.3e} ? {self.vdd * (1 - levels[x])} : v(m_{x})"
                    for x in lines]
        return "\n".join([
            # run starts high and falls at once, because the logic's reset acts on an edge
            step_source("vrun", "run", [0.2e-9] + list(run), self.vdd, level=1),
            step_source("vblank", "blank", blank, self.vdd),
            "alogic_in [" + " ".join(LOGIC_INPUTS) + "] [" + " ".join(f"d_{x}" for x in LOGIC_INPUTS)
            + "] logic_adc",
            f".model logic_adc adc_bridge(in_low={half - 0.1:.3f} in_high={half + 0.1:.3f} "
            "rise_delay=1p fall_delay=1p)",
            "alogic [" + " ".join(f"d_{x}" for x in LOGIC_INPUTS) + "] ["
            + " ".join(f"d_{x}" for x in outputs) + "] logic",
            # clock to output of a standard-cell flop, about 0.3 ns
            f'.model logic d_cosim(simulation="{library}" delay=300p)',
            *bridges,
            "bcoarse coarse_code 0 v=" + "+".join(f"{1 << i}*(v(coarse{i})>{half:.3f})" for i in range(5)),
            "bfine fine_code 0 v=" + "+".join(f"(v(fine{i})>{half:.3f})" for i in range(32)),
        ])

    def body(self, edges, enable, injection, library=None, resumed=False):
        """The deck's body; a resumed one starts at the last preroll's snapshot and holds
        none of the preroll's edges, so its times count from there."""
        control = self.ties(enable, injection) if library is None else \
            self.logic(library, enable, injection)
        edges = list(edges) if resumed else self.preroll_edges + list(edges)
        return "\n".join([
            self.loop.supply(), reference_edges(self.vdd, edges), pll_instance(),
            serializer_load("out"), self.drivers(), control,
        ])

    def resumed_ics(self, body):
        """The last preroll's state as .ic lines for a resumed body. The delay line and its
        code lines are left to the operating point, because the codes may have moved since."""
        if self.resume_state is None:
            raise RuntimeError("no preroll state to resume from")
        state = free_nodes(self.resume_state, body, drop=(r"xpll\.xline\..*", r"(coarse|fine)\d+"))
        return voltage_lines(".ic", state)

    def preroll(self, name, library=None):
        """Pump and injection off: the ring's frequency over the last fb cycle, the
        reference path delay, the fb edge the runs are placed against and the state
        the pfd is left in."""
        probes = ["v(ref)", "v(fb)", "v(out)", "v(xpll.a)", "v(xpll.b)", "v(vctrl)", "v(xpll.up)", "v(xpll.dn)",
                  "v(xpll.xpulse.raw)"]
        # an aligned preroll needs only the fb cycle after its edge
        aligned = self.preroll_edges != [PREROLL_EDGE]
        stop = min(PREROLL_STOP, self.preroll_edges[0] + REF_PERIOD + PREROLL_TAIL) if aligned else PREROLL_STOP
        # the first keeps its starting state for the later operating points, an aligned one
        # its state ahead of the next reference edge, where the runs take over
        snapshot = self.preroll_edges[0] + REF_PERIOD - RESUME_LEAD if aligned else 1e-12
        body = self.body([], [], [], library)
        data = self.loop.bench.run(name, body, probes, stop, ics=self.ics, snapshot=snapshot)
        time, state = snapshot_voltages(self.loop.bench.workdir / f"{name}.ic")
        if aligned:
            self.resume_time, self.resume_state = time, state
        else:
            self.loop.nodeset = free_nodes(state, body)
        return preroll_figures(name, data, self.vdd, self.preroll_edges, aligned)

    def align(self, preroll):
        """The preroll edge for this deck: the reference at the pfd on the fb edge before the one
        that the runs are set against, from a preroll at nearly the same frequency."""
        self.preroll_edges = [preroll["fb_before"] - preroll["ref_delay"] - EDGE / 2]


def preroll_figures(name, data, vdd, edges, aligned=False):
    """The figures of one preroll. The first has its edge at PREROLL_EDGE and the runs are set against
    the first fb edge after PREROLL_FB; an aligned one has its edge on an fb edge and the runs are set
    against the fb edge after that."""
    time, half = data["time"], vdd / 2
    ref = measure.crossings(time, data["v(ref)"], half, "rise")
    fb = measure.crossings(time, data["v(fb)"], half, "rise")
    if len(ref) != len(edges):
        raise RuntimeError(f"{name}: expected {len(edges)} reference edges, found {len(ref)}")
    if aligned:
        if len(fb) == 0 or np.min(np.abs(fb - ref[0])) > 1e-9:
            raise RuntimeError(f"{name}: no fb edge within 1 ns of the reference edge")
        before = float(fb[np.argmin(np.abs(fb - ref[0]))])
        late = fb[fb > before]
    else:
        late = fb[fb > PREROLL_FB]
        before = float(fb[fb < late[0]][-1]) if len(late) and np.any(fb < late[0]) else 0.0
        if before < PREROLL_QUIET:
            raise RuntimeError(f"{name}: no fb edge between {PREROLL_QUIET * 1e9:.0f} and "
                               f"{PREROLL_FB * 1e9:.0f} ns")
    if len(late) == 0:
        raise RuntimeError(f"{name}: no fb edge after the one the preroll's frequency starts from")
    cross = measure.crossings(time, data["v(xpll.a)"] - data["v(xpll.b)"], 0.0, "fall")
    offsets = [edge - cross[cross < edge][-1] for edge in fb[fb > PREROLL_QUIET]]
    held = late[0] - 1e-9
    figures = {
        "freq": DIVIDE / (late[0] - before),
        "ref_delay": ref[0] - (edges[0] + EDGE / 2),
        "fb": late[0],
        "fb_before": before,
        "offset": float(np.mean(offsets)),
        "up_held": np.interp(held, time, data["v(xpll.up)"]) > half,
        "dn_held": np.interp(held, time, data["v(xpll.dn)"]) > half,
        "vctrl_drift": float(np.interp(time[-1], time, data["v(vctrl)"])
                             - np.interp(PREROLL_QUIET, time, data["v(vctrl)"])),
    }
    if aligned:
        figures.update(pulse_timing(name, time, data, vdd, ref[0], before, cross))
    return figures


def pulse_timing(name, time, data, vdd, ref, fb, cross):
    """Where the aligned edge's ungated pulse falls on the ring, and where it would fall in lock.

    The timing is the pulse centre less the crossing that the quiet ring would have made there,
    extrapolated from the crossings before the detector's sample, because the sample slows the
    ring. With fb on the reference the ring would be fb - ref earlier than here.
    """
    try:
        centre, _ = injection.pulse_centre(time, data["v(xpll.xpulse.raw)"], vdd)
    except ValueError as error:
        raise RuntimeError(f"{name}: {error}") from None
    quiet = cross[(cross > max(PREROLL_QUIET, ref - QUIET_SPAN)) & (cross < ref + QUIET_AFTER)]
    if len(quiet) < 4:
        raise RuntimeError(f"{name}: {len(quiet)} quiet crossings before the sample, 4 or more needed")
    period, first = np.polyfit(np.arange(len(quiet)), quiet, 1)
    nearest = first + period * np.round((centre - first) / period)
    timing = centre - nearest
    return {"pulse_delay": centre - ref, "timing": timing, "timing_in_lock": timing + (fb - ref)}


def settle_presets(loop, band, vctrl, kvco, filter_text, aim, params, workdir):
    """Prerolls until the last fb cycle is within FREQ_TOLERANCE of 16 ns and the pfd holds neither
    UP nor DN at the release.

    The first runs free with the codes at mid range, and its fb edges aim the pulse and place the
    next preroll's edge; the logic, built for those codes, runs in reset in the later prerolls, as
    in the runs, because the logic's events shorten the time steps and so move the ring's frequency.
    The first correction goes through the fitted Kvco, later ones by the secant of the last two.
    The codes are then moved by what the last preroll shows of the pulse's timing in lock.
    Returns the deck, its preroll, the codes, the logic and the prerolls' frequency errors.
    """
    deck = LoopDeck(loop, band, vctrl, 16, 16, filter_text)
    pre = deck.preroll("preroll1")
    coarse, fine, steps, target, achieved = loop.pick_codes(aim - pre["offset"], 1 / RING_TARGET, params)
    library = build_logic(workdir, band, coarse, fine, steps)
    errors = [pre["freq"] - RING_TARGET]
    slope = kvco
    for attempt in range(2, PREROLLS + 1):
        last_vctrl = vctrl
        vctrl = vctrl - errors[-1] / slope
        deck = LoopDeck(loop, band, vctrl, coarse, fine, filter_text)
        deck.align(pre)
        pre = deck.preroll(f"preroll{attempt}", library)
        errors.append(pre["freq"] - RING_TARGET)
        if abs(errors[-1]) <= FREQ_TOLERANCE and not (pre["up_held"] or pre["dn_held"]):
            break
        # the first preroll runs free and without the logic, so the secant starts from the second
        if attempt > 2 and vctrl != last_vctrl and errors[-1] != errors[-2]:
            slope = (errors[-1] - errors[-2]) / (vctrl - last_vctrl)
    else:
        raise RuntimeError(f"after {PREROLLS} prerolls the ring is {errors[-1] / 1e6:.3f} MHz off, "
                           f"UP held {pre['up_held']}, DN held {pre['dn_held']}")

    # the first preroll's fb edges place the pulse a whole number of ring periods out, but the ring
    # is not even over a reference period, so the last preroll's own crossing moves it onto the null.
    # In lock fb settles where the pump nets nothing, which the fit gives as the pfd's offset
    pre["timing_in_lock"] -= params["pfd_offset_s"]
    shift = aim - pre["timing_in_lock"]
    moved = loop.codes_for(achieved + shift, params)
    if moved[:2] != (coarse, fine):
        coarse, fine, steps, achieved = moved
        library = build_logic(workdir, band, coarse, fine, steps)
        moved_deck = LoopDeck(loop, band, vctrl, coarse, fine, filter_text)
        moved_deck.preroll_edges = deck.preroll_edges
        moved_deck.resume_time, moved_deck.resume_state = deck.resume_time, deck.resume_state
        deck = moved_deck
    pre["aim_shift"] = shift
    return deck, pre, (coarse, fine, steps, target + shift, achieved), library, errors


def build_logic(workdir, band, coarse, fine, steps):
    """The control logic, verilated for d_cosim and started in TRACK on the given codes."""
    folder = Path(workdir) / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / ".so"
    library.unlink(missing_ok=True)
    command = ["ngspice", "vlnggen", "--", "--top-module", "ctrl_cosim",
               f"-GSTART_BAND={band}", f"-GSTART_COARSE={coarse}", f"-GSTART_FINE={fine}",
               f"-GSTART_STEPS={steps}"] + [str(ROOT / source) for source in LOGIC_SOURCES]
    with open(folder / "build.log", "w") as log:
        subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    # vlnggen names the library after a .v source, and these are .sv, so it writes .so
    if not library.exists():
        raise RuntimeError(f"the logic did not build; see {folder / 'build.log'}")
    target = folder / "ctrl_cosim.so"
    library.rename(target)
    return target


def logic_port_order(library):
    """Output ports in the order of the verilated model, read from what vlnggen generated."""
    header = Path(library).parent / "_obj_dir" / "outputs.h"
    try:
        text = header.read_text()
    except OSError:
        raise RuntimeError(f"no port list at {header}") from None
    ports = re.findall(r"^VL_DATA\(\d*,(\w+),(\d+),(\d+)\)", text, re.M)
    if sorted(name for name, _, _ in ports) != sorted(LOGIC_PORTS) or any(
            int(msb) - int(lsb) + 1 != len(LOGIC_PORTS[name]) for name, msb, lsb in ports):
        raise RuntimeError(f"the verilated ports {ports} are not {list(LOGIC_PORTS)}")
    return [name for name, _, _ in ports]


def filter_nodes(cell_text):
    nodes = set()
    for line in cell_text.splitlines():
        words = line.split()
        if not words or words[0][0].lower() not in "rcx":
            continue
        if words[0][0].lower() in "rc":
            nodes.update(words[1:3])
        else:
            for word in words[1:]:
                if word.startswith("sky130_fd_pr__"):
                    break
                nodes.add(word)
    return sorted(nodes - {"vctrl", "vss", "0"})


def phase_errors(data, vdd, after):
    """Reference edges after a time, and t(fb) - t(ref) at each."""
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    ref = ref[ref > after]
    return ref, measure.phase_errors(ref, fb)


def corner_setup(run_dir, blocks, standins=()):
    """Run folder, kit header, cells, supply and temperature of this corner.

    Under signoff they come from its environment; by hand, from the schematics at tt.
    Blocks named in standins are left out, for their behavioural stand-ins.
    """
    if "SIGNOFF_NETLIST" in os.environ:
        cells, _ = split_subckts(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(), cells,
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    header = f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice tt"
    cells = {}
    for block in blocks:
        if block not in standins:
            cells.update(split_subckts((ROOT / "circuits" / f"{block}.spice").read_text())[0])
    return ROOT / run_dir, header, cells, 1.8, 27.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standin", default="", help="blocks to run as behavioural stand-ins, or all")
    parser.add_argument("--dir", default="build/loop", help="run folder when run by hand")
    args = parser.parse_args()

    under_signoff = "SIGNOFF_NETLIST" in os.environ
    standins = BLOCKS if args.standin == "all" else [b for b in args.standin.split(",") if b]
    unknown = set(standins) - set(BLOCKS)
    if unknown:
        sys.exit(f"unknown blocks: {sorted(unknown)}")
    if under_signoff and standins:
        sys.exit("stand-ins are for design runs only")

    workdir, header, cells, vdd, temp = corner_setup(args.dir, BLOCKS, standins)
    missing = [b for b in BLOCKS if b not in cells and b not in standins]
    if missing:
        sys.exit(f"cells missing from the netlist: {missing}")
    extra = ""
    if standins:
        stand_cells, stand_models = split_subckts((ROOT / "benches" / "standins.spice").read_text())
        extra = "\n".join(stand_models) + "\n" + "\n".join(stand_cells[b] for b in standins)
    cell_text = "\n".join(cells[b] for b in BLOCKS if b in cells) + "\n" + extra
    if standins:
        print("stand-ins: " + ", ".join(standins))

    # ngspice runs at once; LOWLAND_LOOP_JOBS=1 runs them in turn on a busy machine
    jobs = 1 if os.environ.get("LOWLAND_LOOP_JOBS", "2") == "1" else 2
    bench = Bench(workdir, header, cell_text, vdd, temp, split=bool(standins))
    loop = Loop(bench)
    filter_text = cells.get("loopfilter") or split_subckts(
        (ROOT / "benches" / "standins.spice").read_text())[0]["loopfilter"]

    # every block fitted for the model; the ring fit picks the band and the injection fit gives its null
    params = fit.fit_all(loop, workers=jobs)
    params_cpu = sum(bench.cpu.values())
    band, predicted, kvco = fit.ring_model_lock(params, DIVIDE)

    # the pulse aimed at the injection's null, where a locked pulse corrects nothing; the detector's
    # null lies within a fine step of it (the project's null_gap row)
    null = params["inject_null_s"]

    # vctrl from the fitted ring, corrected from the whole loop held open
    deck, pre, codes, library, freq_errors = settle_presets(loop, band, predicted, kvco, filter_text, null,
                                                            params, workdir)
    coarse, fine, steps, target, achieved = codes
    vctrl = deck.vctrl

    print(f"preset_band = {band}")
    print(f"preset_kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"predicted_vctrl_v = {predicted:.4f}")
    print("preroll_freq_errors_mhz: " + " ".join(f"{e / 1e6:.3f}" for e in freq_errors))
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"preset_freq_error_mhz = {(pre['freq'] - RING_TARGET) / 1e6:.3f}")
    print(f"preroll_vctrl_drift_mv = {pre['vctrl_drift'] * 1e3:.3f}")
    print(f"icp_up_ua = {params['icp_up_a'] * 1e6:.2f}")
    print(f"icp_dn_ua = {params['icp_dn_a'] * 1e6:.2f}")
    print(f"inject_null_ps = {null * 1e12:.1f}")
    print(f"pfd_offset_ps = {params['pfd_offset_s'] * 1e12:.1f}")
    print(f"preset_coarse = {coarse}")
    print(f"preset_fine = {fine}")
    print(f"preset_steps_per_tap = {steps}")
    print(f"preset_code_error_ps = {(achieved - target) * 1e12:.1f}")
    print(f"preroll_pulse_delay_ps = {pre['pulse_delay'] * 1e12:.1f}")
    print(f"preroll_timing_in_lock_ps = {pre['timing_in_lock'] * 1e12:.1f}")
    print(f"preset_aim_shift_ps = {pre['aim_shift'] * 1e12:.1f}")
    print(f"cpu_min_fit = {params_cpu:.2f}")
    print(f"cpu_min_presets = {sum(bench.cpu.values()) - params_cpu:.2f}")

    # the lock run: 200 ps start error, injection on, then one blanked pulse. blank stays high to the
    # end, because at tt ngspice stopped with a time step too small on its falling edge
    source_shift = pre["ref_delay"] + EDGE / 2
    first_ref = pre["fb"] - PHASE_ERROR
    release = first_ref - 1e-9
    window_start = first_ref + REF_PERIOD * np.ceil(SETTLE / REF_PERIOD)
    blank = window_start + CYCLES * REF_PERIOD + REF_PERIOD
    pulse = blank + achieved
    lock_stop = pulse + REF_PERIOD / 2
    edges = first_ref + REF_PERIOD * np.arange(int(round((lock_stop - first_ref) / REF_PERIOD)) + 1)
    # both runs take over from the last preroll's state, so their times count from its snapshot
    resume = deck.resume_time
    if release - resume < 1.5e-9:
        raise RuntimeError(f"the release at {release * 1e9:.2f} ns comes too soon after the preroll's "
                           f"snapshot at {resume * 1e9:.2f} ns")
    lock_body = deck.body(edges - source_shift - resume, [release - resume],
                          [pulse - REF_PERIOD / 3 - resume], library, resumed=True)
    lock_probes = ["v(ref)", "v(fb)", "v(out)", "v(xpll.a)", "v(xpll.b)", "v(xpll.xpulse.raw)",
                   "v(xpll.sample)", "v(late)", "v(vctrl)", "i(vdda)", "v(coarse_code)", "v(fine_code)",
                   "v(l_locked)", "v(l_state2)", "v(l_state1)", "v(l_state0)"]

    # the step run: aligned, injection off, the reference 200 ps early from the step on
    step_first = pre["fb"]
    step_edges = step_first + REF_PERIOD * np.arange(STEP_AFTER + STEP_CYCLES + 1)
    step_edges[STEP_AFTER:] -= STEP
    step_stop = step_edges[-1] + 2e-9
    step_body = deck.body(step_edges - source_shift - resume, [step_first - 1e-9 - resume], [0.1e-9], library,
                          resumed=True)

    # side by side as two single-thread processes
    runs = [("lock", lock_body, lock_probes, lock_stop - resume),
            ("step", step_body, ["v(ref)", "v(fb)", "v(vctrl)"], step_stop - resume)]
    if jobs == 1:
        data, step = [bench.finish(bench.start(*run, ics=deck.resumed_ics(run[1]))) for run in runs]
    else:
        started = [bench.start(*run, ics=deck.resumed_ics(run[1])) for run in runs]
        data, step = [bench.finish(run) for run in started]
    data["time"] = data["time"] + resume
    step["time"] = step["time"] + resume

    # lock run figures
    time = data["time"]
    ref, errors = phase_errors(data, vdd, release)
    out = measure.crossings(time, data["v(out)"], vdd / 2, "rise")
    fbe = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    window = ref[(ref > window_start - REF_PERIOD / 4) & (ref < blank - REF_PERIOD / 2)]
    if len(window) != CYCLES + 1:
        raise RuntimeError(f"the lock window holds {len(window)} reference edges, expected {CYCLES + 1}")
    lock_error, drift = measure.lock_error(window[:CYCLES], fbe, CYCLES)
    spur = measure.spur_dbc(out[out < window[-1]], window, DIVIDE, CYCLES)
    # the loop settles on the injection's null, so the timing error counts from there
    crossing = measure.timing_error_ps(time, data["v(xpll.xpulse.raw)"], data["v(xpll.a)"],
                                       data["v(xpll.b)"], blank - REF_PERIOD / 4, blank + REF_PERIOD / 2, vdd)
    timing = crossing - null * 1e12
    power = measure.mean_power_mw(time, -data["i(vdda)"], vdd, window[0], window[CYCLES])
    initial = errors[0]

    sample = measure.crossings(time, data["v(xpll.sample)"], vdd / 2, "rise")
    sample = sample[(sample > release) & (sample < time[-1] - 1e-9)]
    decisions = "".join("1" if np.interp(t + 0.6e-9, time, data["v(late)"]) > vdd / 2 else "0"
                        for t in sample)
    print("run lock: whole loop on transistors, 200 ps start error, injection on, "
          f"window from {window[0] * 1e6:.3f} us")
    print(f"runs resume at {resume * 1e9:.4f} ns, the time zero of lock.txt and step.txt")
    print(f"initial_error_ps = {initial * 1e12:.1f}")
    print(f"lock_error_ps = {lock_error:.2f}")
    print(f"lock_drift_ps = {drift:.2f}")
    window_errors = errors[(ref > window_start - REF_PERIOD / 4) & (ref < blank - REF_PERIOD / 2)][:CYCLES]
    print(f"lock_error_slope_ps = {measure.error_slope(window_errors * 1e12, CYCLES):.3f}")
    print(f"lock_error_move_ps = {abs(measure.error_slope(window_errors * 1e12, 8)) * 7:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"timing_error_ps = {timing:.2f}")
    print(f"timing_from_crossing_ps = {crossing:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"vctrl_final_v = {np.interp(window[-1], time, data['v(vctrl)']):.4f}")
    state = sum(int(data[f"v(l_state{bit})"][-1] > vdd / 2) << bit for bit in range(3))
    print(f"logic_state_final = {state}")
    print(f"logic_locked_final = {int(data['v(l_locked)'][-1] > vdd / 2)}")
    print(f"coarse_final = {round(data['v(coarse_code)'][-1])}")
    print(f"fine_final = {round(data['v(fine_code)'][-1])}")
    print(f"late_count = {decisions.count('1')}")
    print(f"decision_count = {len(decisions)}")
    print("decisions: " + decisions)
    print("errors_ps: " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    print(f"cpu_min_lock = {bench.cpu['lock']:.2f}")

    # step run figures
    step_ref, step_errors = phase_errors(step, vdd, step_first - 1e-9)
    if len(step_ref) != STEP_AFTER + STEP_CYCLES + 1:
        raise RuntimeError(f"the step run holds {len(step_ref)} reference edges, "
                           f"expected {STEP_AFTER + STEP_CYCLES + 1}")
    response = measure.step_response(step_errors, STEP_AFTER)
    print("run step: whole loop on transistors, injection off, reference 200 ps early from edge "
          f"{STEP_AFTER}")
    print("step_response_ps: " + " ".join(f"{e * 1e12:.1f}" for e in response))

    # the model fitted above, started in lock on the same band, with the same step
    try:
        model = np.array(sim.step_response(params, DIVIDE, -STEP * 1e12, len(response), workdir / "model",
                                           band=band)) * 1e-12
    except (RuntimeError, ValueError) as error:
        print(f"model step response failed: {error}")
    else:
        print("model_response_ps: " + " ".join(f"{e * 1e12:.1f}" for e in model))
        print(f"model_error_pct = {measure.model_error_pct(response, model, STEP):.2f}")
    print(f"cpu_min_step = {bench.cpu['step']:.2f}")
    print(f"cpu_min = {sum(bench.cpu.values()):.2f}")

    # cost in ngspice's own counts, the same on any machine
    lines, total = bench.count_lines()
    for line in lines:
        print(line)
    print(f"deck_transistors = {bench.transistors['lock']}")
    print(f"iteration_transistors_m = {total / 1e6:.1f}")


if __name__ == "__main__":
    main()
