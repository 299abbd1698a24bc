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
from lowland import measure  # noqa: E402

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
STEP_AFTER = 2
STEP_CYCLES = 10

# preroll: two reference edges, then the ring runs alone
PREROLL_EDGES = [4e-9, 20e-9]
PREROLL_SETTLE = 16e-9
PREROLL_FB = 38e-9
PREROLL_STOP = 58e-9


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

LINE_DRIVER = """.subckt linedriver in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one gate load
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for mobility
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the route and up to 24 switch gates
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nfet for mobility
cw1 mid vss 2f
cw2 out vss 10f $ about 100 um of route from the logic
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

    def run(self, name, body, probes, stop, step=20e-12, ics="", variants=None):
        """One ngspice session; each variant is a list of alter commands run in turn.

        Returns one table for a plain run, else a list with one table a variant.
        """
        # xspice stand-ins keep their digital state across analyses, so they get a session a run
        if self.split and variants and len(variants) > 1:
            return [self.run(f"{name}{index}", body, probes, stop, step, ics, [alters])[0]
                    for index, alters in enumerate(variants)]
        return self.finish(self.start(name, body, probes, stop, step, ics, variants))

    def start(self, name, body, probes, stop, step=20e-12, ics="", variants=None):
        deck = self.workdir / f"{name}.sp"
        runs = variants or [[]]
        files = [self.workdir / f"{name}{'' if variants is None else index}.txt"
                 for index in range(len(runs))]
        control = []
        for alters, data in zip(runs, files):
            control += [f"alter {command}" for command in alters]
            control += [f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
                        f"wrdata {data.name} " + " ".join(probes), "destroy all"]
        deck.write_text("\n".join([
            f"lowland-clock loop bench: {name}",
            self.header,
            f".param vdd={self.vdd}",
            f".temp {self.temp}",
            self.cells,
            (ROOT / "circuits" / "pll.spice").read_text(),
            body,
            ics,
            ".option method=trap",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            *control,
            ".endc",
            ".end",
        ]) + "\n")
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
        tables = [measure.read_wrdata(data) for data in files]
        return tables[0] if plain else tables


def tie(net, level, vdd):
    return f"vtie_{net} {net} 0 {vdd if level else 0}"


def ties(values, vdd):
    return "\n".join(tie(net, level, vdd) for net, level in values.items())


def code_ties(band, coarse, fine, divide, vdd):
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
    return ties(values, vdd)


def reference(vdd, delay, stop_edges=None):
    """Reference from a 50 ohm source with 100 ps edges and two inverters."""
    source = (f"pulse(0 {vdd} {delay:.5e} 100p 100p {REF_PERIOD/2 - 100e-12:.5e} {REF_PERIOD:.5e})"
              if stop_edges is None else "0")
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

    def supply(self):
        return f"vdda vdda 0 {self.vdd}\n"

    # ring, buffer with the serializer load, divider and detector at fixed vctrl
    def ring_runs(self, name, band, points, stop=40e-9):
        body = "\n".join([
            self.supply(), reference(self.vdd, 0, stop_edges=True),
            "xbias vdda 0 pd nbias pbias bias",
            "xring vctrl nbias band3 band2 band1 band0 inj tap a b vdda 0 ring",
            "xbuf tap out vdda 0 outbuf",
            serializer_load("out"),
            "xdiv out n4 n3 n2 n1 n0 fb vdda 0 divider",
            "xpfd ref fb up upb dn dnb near miss vdda 0 pfd",
            "xdet sample a b late vdda 0 bbpd",
            code_ties(band, 16, 0, DIVIDE, self.vdd),
            ties({"inj": 0, "sample": 0}, self.vdd),
            f"vforce vctrl 0 {points[0]}",
        ])
        ics = ".ic v(a)=0 v(b)={}".format(self.vdd)
        tables = self.bench.run(name, body, ["v(out)", "v(fb)", "v(a)", "v(b)"], stop, ics=ics,
                                variants=[[f"vforce dc={vctrl}"] for vctrl in points])
        results = []
        for vctrl, data in zip(points, tables):
            edges = measure.crossings(data["time"], data["v(out)"], self.vdd / 2, "rise")
            edges = edges[edges > stop / 3]
            if len(edges) < 10:
                raise RuntimeError(f"ring does not run in {name} at vctrl = {vctrl}")
            results.append((len(edges) - 1) / (edges[-1] - edges[0]))
        return results

    def pick_band(self):
        band = 0
        for bit in (3, 2, 1, 0):
            trial = band | (1 << bit)
            [freq] = self.ring_runs(f"band{trial:02d}", trial, [0.5 * self.vdd])
            if freq > RING_TARGET:
                band = trial
        return band

    def predict_vctrl(self, band):
        """vctrl for 1 GHz and Kvco there, from three points in the band."""
        points = [0.5 * self.vdd - 0.2, 0.5 * self.vdd, 0.5 * self.vdd + 0.2]
        freqs = self.ring_runs("vctrl", band, points, stop=64e-9)
        fit = np.polyfit(points, freqs, 2)
        roots = [r.real for r in np.roots(fit - np.array([0, 0, RING_TARGET]))
                 if abs(r.imag) < 1e-9 and VCTRL_LOW <= r.real <= self.vdd - 0.4]
        if not roots:
            raise RuntimeError(f"band {band} cannot reach 1 GHz: {freqs}")
        vctrl = min(roots, key=lambda r: abs(r - 0.5 * self.vdd))
        return vctrl, np.polyval(np.polyder(fit), vctrl)

    def pump_current(self, vctrl):
        body = "\n".join([
            self.supply(),
            "xbias vdda 0 pd nbias pbias bias",
            "xcp up upb dn dnb en preset pump_low nbias pbias vctrl vdda 0 chargepump",
            ties({"pd": 0, "preset": 0, "en": 1, "pump_low": 0}, self.vdd),
            f"vup up 0 pwl(0 0 10n 0 10.05n {self.vdd} 30n {self.vdd} 30.05n 0)",
            f"vupb upb 0 pwl(0 {self.vdd} 10n {self.vdd} 10.05n 0 30n 0 30.05n {self.vdd})",
            f"vdn dn 0 pwl(0 0 50n 0 50.05n {self.vdd})",
            f"vdnb dnb 0 pwl(0 {self.vdd} 50n {self.vdd} 50.05n 0)",
            f"vforce vctrl 0 {vctrl}",
        ])
        data = self.bench.run("pump", body, ["i(vforce)"], 70e-9, step=50e-12)
        time, current = data["time"], data["i(vforce)"]
        base = np.mean(current[(time > 5e-9) & (time < 9e-9)])
        up = np.mean(current[(time > 25e-9) & (time < 29e-9)]) - base
        down = base - np.mean(current[(time > 65e-9) & (time < 69e-9)])
        return up, down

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
        base, tap = line["line_c00_f00_s"], (line["line_c31_f00_s"] - line["line_c00_f00_s"]) / 31
        step = (line["line_c00_f32_s"] - line["line_c00_f00_s"]) / 32
        middle = base + 15.5 * tap + 16 * step
        target = target_after + period * np.round((middle - target_after) / period)

        def delay(coarse, fine):
            return base + coarse * tap + fine * step

        # among codes within half a fine step, keep the fine code nearest mid range
        codes = [(coarse, fine) for coarse in range(32) for fine in range(33)]
        close = [code for code in codes if abs(delay(*code) - target) <= 0.5 * step]
        coarse, fine = min(close, key=lambda code: abs(code[1] - 16)) if close else \
            min(codes, key=lambda code: abs(delay(*code) - target))
        return coarse, fine, int(round(tap / step)), target, delay(coarse, fine)


class LoopDeck:
    """The whole loop from one set of presets, with the reference edges and enables of one run.

    Every run starts from the same initial conditions and the same preroll edges,
    so a deck is identical to the preroll up to its first own reference edge.
    """

    def __init__(self, loop, band, vctrl, coarse, fine, filter_text):
        self.loop = loop
        self.vdd = loop.vdd
        self.band, self.coarse, self.fine = band, coarse, fine
        self.extra = []
        filter_ics = " ".join(f"v(xpll.xfilter.{n})={vctrl:.4f}" for n in filter_nodes(filter_text))
        self.ics = f".ic v(xpll.a)=0 v(xpll.b)={self.vdd} v(vctrl)={vctrl:.4f} {filter_ics}"

    def drivers(self):
        lines = [LINE_DRIVER]
        lines += [f"xdrive_{line} l_{line} {line} vdda 0 linedriver" for line in LOGIC_LINES]
        return "\n".join(lines)

    def ties(self, enable, injection):
        # the drivers invert twice, so the logic side carries the line's own level
        codes = code_ties(self.band, self.coarse, self.fine, DIVIDE, self.vdd)
        return "\n".join([
            re.sub(r"^vtie_(\S+) (\S+)", r"vtie_\1 l_\2", codes, flags=re.M),
            step_source("ven", "l_en", enable, self.vdd),
            step_source("vinj", "l_inj_en", injection, self.vdd),
        ])

    def logic(self, library, run, blank):
        half = self.vdd / 2
        outputs = [line for port in logic_port_order(library) for line in LOGIC_PORTS[port]]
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
            "alogic_out [" + " ".join(f"d_{x}" for x in outputs) + "] ["
            + " ".join(f"l_{x}" for x in outputs) + "] logic_dac",
            f".model logic_dac dac_bridge(out_low=0 out_high={self.vdd} out_undef={half:.3f} "
            "t_rise=50p t_fall=50p)",
            "bcoarse coarse_code 0 v=" + "+".join(f"{1 << i}*(v(l_coarse{i})>{half:.3f})" for i in range(5)),
            "bfine fine_code 0 v=" + "+".join(f"(v(l_fine{i})>{half:.3f})" for i in range(32)),
        ])

    def body(self, edges, enable, injection, library=None):
        control = self.ties(enable, injection) if library is None else \
            self.logic(library, enable, injection)
        return "\n".join([
            self.loop.supply(), reference_edges(self.vdd, PREROLL_EDGES + self.extra + list(edges)), pll_instance(),
            serializer_load("out"), self.drivers(), control,
        ])

    def preroll(self, name, library=None):
        """Pump and injection off: the ring's frequency at its real loads, the
        reference path delay, the fb edge the runs are placed against and the
        state the pfd is left in."""
        probes = ["v(ref)", "v(fb)", "v(out)", "v(xpll.a)", "v(xpll.b)", "v(vctrl)", "v(xpll.up)", "v(xpll.dn)"]
        data = self.loop.bench.run(name, self.body([], [], [], library), probes, PREROLL_STOP, ics=self.ics)
        time, half = data["time"], self.vdd / 2
        ref = measure.crossings(time, data["v(ref)"], half, "rise")
        fb = measure.crossings(time, data["v(fb)"], half, "rise")
        out = measure.crossings(time, data["v(out)"], half, "rise")
        out = out[out > PREROLL_SETTLE]
        late = fb[fb > PREROLL_FB]
        edges = len(PREROLL_EDGES) + len(self.extra)
        if len(ref) != edges or len(late) == 0 or len(out) < 20:
            raise RuntimeError(f"{name}: expected {edges} reference edges, an fb edge after "
                               f"{PREROLL_FB * 1e9:.0f} ns and a running ring")
        cross = measure.crossings(time, data["v(xpll.a)"] - data["v(xpll.b)"], 0.0, "fall")
        offsets = [edge - cross[cross < edge][-1] for edge in fb[fb > PREROLL_SETTLE]]
        before = late[0] - 1e-9
        return {
            "freq": (len(out) - 1) / (out[-1] - out[0]),
            "ref_delay": ref[0] - (PREROLL_EDGES[0] + EDGE / 2),
            "fb": late[0],
            "fb_before": fb[fb < late[0]][-1],
            "offset": float(np.mean(offsets)),
            "up_held": np.interp(before, time, data["v(xpll.up)"]) > half,
            "dn_held": np.interp(before, time, data["v(xpll.dn)"]) > half,
            "vctrl_drift": float(np.interp(time[-1], time, data["v(vctrl)"])
                                 - np.interp(PREROLL_SETTLE, time, data["v(vctrl)"])),
        }

    def clear_pfd(self, preroll):
        """A reference edge after the last preroll fb edge when that edge left DN set.

        The pfd starts in whichever state the operating point gives and pairs the
        preroll's reference edges with the fb edges that follow, so it can be left
        holding DN, which would pump from the release on. The runs then differ from
        the preroll from this edge on, by the detector's kick on the ring.
        """
        if preroll["up_held"]:
            raise RuntimeError("the preroll left the pfd holding UP")
        if preroll["dn_held"]:
            quiet = PREROLL_EDGES[-1] + REF_PERIOD / 2 + 2 * EDGE
            self.extra = [max(preroll["fb_before"] + 0.5e-9, quiet)]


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

    if under_signoff:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        cells, _ = split_subckts(netlist)
    else:
        workdir = ROOT / args.dir
        header = f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice tt"
        vdd, temp = 1.8, 27
        cells = {}
        for block in BLOCKS:
            if block not in standins:
                cells.update(split_subckts((ROOT / "circuits" / f"{block}.spice").read_text())[0])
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
    band, _, _ = fit.ring_model_lock(params, DIVIDE)

    # vctrl from the ring at its loads, then one correction through Kvco from the whole loop held open
    predicted, kvco = loop.predict_vctrl(band)
    first = LoopDeck(loop, band, predicted, 16, 16, filter_text).preroll("preroll1")
    vctrl = predicted - (first["freq"] - RING_TARGET) / kvco
    null = params["inject_null_s"]
    coarse, fine, steps, target, achieved = loop.pick_codes(null - first["offset"], 1 / RING_TARGET, params)
    deck = LoopDeck(loop, band, vctrl, coarse, fine, filter_text)
    library = build_logic(workdir, band, coarse, fine, steps)
    pre = deck.preroll("preroll2", library)
    deck.clear_pfd(pre)

    print(f"preset_band = {band}")
    print(f"preset_kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"predicted_vctrl_v = {predicted:.4f}")
    print(f"predicted_freq_error_mhz = {(first['freq'] - RING_TARGET) / 1e6:.3f}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"preset_freq_error_mhz = {(pre['freq'] - RING_TARGET) / 1e6:.3f}")
    print(f"preroll_vctrl_drift_mv = {pre['vctrl_drift'] * 1e3:.3f}")
    print(f"preroll_clearing_edges = {len(deck.extra)}")
    print(f"icp_up_ua = {params['icp_up_a'] * 1e6:.2f}")
    print(f"icp_dn_ua = {params['icp_dn_a'] * 1e6:.2f}")
    print(f"inject_null_ps = {null * 1e12:.1f}")
    print(f"preset_coarse = {coarse}")
    print(f"preset_fine = {fine}")
    print(f"preset_steps_per_tap = {steps}")
    print(f"preset_code_error_ps = {(achieved - target) * 1e12:.1f}")
    print(f"cpu_min_fit = {params_cpu:.2f}")
    print(f"cpu_min_presets = {sum(bench.cpu.values()) - params_cpu:.2f}")

    # the lock run: 200 ps start error, injection on, then one blanked pulse
    source_shift = pre["ref_delay"] + EDGE / 2
    first_ref = pre["fb"] - PHASE_ERROR
    release = first_ref - 1e-9
    window_start = first_ref + REF_PERIOD * np.ceil(SETTLE / REF_PERIOD)
    blank = window_start + CYCLES * REF_PERIOD + REF_PERIOD
    pulse = blank + achieved
    lock_stop = pulse + REF_PERIOD / 2
    edges = first_ref + REF_PERIOD * np.arange(int(round((lock_stop - first_ref) / REF_PERIOD)) + 1)
    lock_body = deck.body(edges - source_shift, [release], [pulse - REF_PERIOD / 3, pulse + REF_PERIOD / 3],
                          library)
    lock_probes = ["v(ref)", "v(fb)", "v(out)", "v(xpll.a)", "v(xpll.b)", "v(xpll.xpulse.raw)",
                   "v(xpll.sample)", "v(late)", "v(vctrl)", "i(vdda)", "v(coarse_code)", "v(fine_code)",
                   "v(l_locked)", "v(l_state2)", "v(l_state1)", "v(l_state0)"]

    # the step run: aligned, injection off, the reference 200 ps early from the step on
    step_first = pre["fb"]
    step_edges = step_first + REF_PERIOD * np.arange(STEP_AFTER + STEP_CYCLES + 1)
    step_edges[STEP_AFTER:] -= STEP
    step_stop = step_edges[-1] + REF_PERIOD / 2
    step_body = deck.body(step_edges - source_shift, [step_first - 1e-9], [0.1e-9], library)

    # side by side as two single-thread processes
    runs = [("lock", lock_body, lock_probes, lock_stop),
            ("step", step_body, ["v(ref)", "v(fb)", "v(vctrl)"], step_stop)]
    if jobs == 1:
        data, step = [bench.finish(bench.start(*run, ics=deck.ics)) for run in runs]
    else:
        started = [bench.start(*run, ics=deck.ics) for run in runs]
        data, step = [bench.finish(run) for run in started]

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
    timing = measure.timing_error_ps(time, data["v(xpll.xpulse.raw)"], data["v(xpll.a)"],
                                     data["v(xpll.b)"], blank - REF_PERIOD / 4, blank + REF_PERIOD / 2, vdd)
    power = measure.mean_power_mw(time, -data["i(vdda)"], vdd, window[0], window[CYCLES])
    initial = errors[0]

    sample = measure.crossings(time, data["v(xpll.sample)"], vdd / 2, "rise")
    sample = sample[(sample > release) & (sample < time[-1] - 1e-9)]
    decisions = "".join("1" if np.interp(t + 0.6e-9, time, data["v(late)"]) > vdd / 2 else "0"
                        for t in sample)
    print("run lock: whole loop on transistors, 200 ps start error, injection on, "
          f"window from {window[0] * 1e6:.3f} us")
    print(f"initial_error_ps = {initial * 1e12:.1f}")
    print(f"lock_error_ps = {lock_error:.2f}")
    print(f"lock_drift_ps = {drift:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"timing_error_ps = {timing:.2f}")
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


if __name__ == "__main__":
    main()
