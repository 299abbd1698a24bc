import re
import subprocess
from pathlib import Path

import numpy as np

from lowland import ROOT, injection, measure
from lowland.deck import (COARSE_BITS, DIVIDE, EDGE, FINE_BITS, FINE_MID, FINE_STEPS, LINE_DRIVER, LOGIC_INPUTS,
                          LOGIC_LINES, LOGIC_PORTS, LOGIC_WATCH, HOLD_LINES, REF_PERIOD, RING_TARGET, TAPS,
                          code_levels, code_lines, code_ties, filter_nodes, free_nodes, line_instance, pll_instance,
                          reference, reference_edges, serializer_load, smooth_step_source, step_source, tie, ties,
                          voltage_lines)
from lowland.ngspice import snapshot_voltages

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
# the line's first edge after the operating point, and how long its pulse may take at code zero
MEMORY_EDGE = 0.5e-9
MEMORY_TAIL = 3e-9

LOGIC_SOURCES = ["benches/ctrl_cosim.sv", "rtl/lowland_ctrl.sv", "rtl/lowland_fbcount.sv",
                 "rtl/lowland_reset_sync.sv"]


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
            line_instance(),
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
            levels = code_levels(0, coarse, fine, DIVIDE)
            variants.append([f"vtie_{line} dc={self.vdd * levels[line]}" for line in code_lines()])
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

    def line_memory(self):
        """How much later the ungated pulse comes on the next edge, a reference period on, than on
        the first edge after the operating point, at code zero.

        The line's nfet mux tree sits near vdd - vt at the operating point and is left lower after
        every edge, so only the first edge finds it full. A preroll's pulse is such a first edge.
        """
        half = 0.5 * self.vdd
        body = "\n".join([
            self.supply(), reference(self.vdd, MEMORY_EDGE), line_instance(),
            "xpulse dref inj_en inj sample vdda 0 pulsegen",
            "xdet sample a b late vdda 0 bbpd",
            ties({**{line: 0 for line in code_lines()}, "inj_en": 0}, self.vdd),
            f"va a 0 {half + 0.1:.4f}",
            f"vb b 0 {half - 0.1:.4f}",
        ])
        data = self.bench.run("linememory", body, ["v(ref)", "v(xpulse.raw)"],
                              MEMORY_EDGE + REF_PERIOD + MEMORY_TAIL)
        return line_memory_from_table(data, self.vdd)

    def pick_codes(self, target_after, period, line):
        """Delay line code that puts the pulse centre target_after the reference edge, give or take
        whole ring periods, from the line's delay at three corner codes."""
        base, tap, step = line_steps(line)
        middle = base + (TAPS - 1) / 2 * tap + FINE_MID * step
        target = target_after + period * np.round((middle - target_after) / period)
        coarse, fine, steps, achieved = Loop.codes_for(target, line)
        return coarse, fine, steps, target, achieved

    @staticmethod
    def codes_for(target, line):
        """The code nearest a delay: among codes within half a fine step, the fine code nearest mid range."""
        base, tap, step = line_steps(line)

        def delay(coarse, fine):
            return base + coarse * tap + fine * step

        codes = [(coarse, fine) for coarse in range(TAPS) for fine in range(FINE_STEPS + 1)]
        close = [code for code in codes if abs(delay(*code) - target) <= 0.5 * step]
        coarse, fine = min(close, key=lambda code: abs(code[1] - FINE_MID)) if close else \
            min(codes, key=lambda code: abs(delay(*code) - target))
        return coarse, fine, int(round(tap / step)), delay(coarse, fine)


def line_memory_from_table(data, vdd):
    """The second edge's reference-to-pulse delay less the first's."""
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], vdd / 2, "rise")
    rise = measure.crossings(time, data["v(xpulse.raw)"], vdd / 2, "rise")
    fall = measure.crossings(time, data["v(xpulse.raw)"], vdd / 2, "fall")
    if len(ref) != 2 or len(rise) != 2 or len(fall) != 2:
        raise RuntimeError(f"the line's memory run holds {len(ref)} reference edges and {len(rise)} "
                           f"pulse starts and {len(fall)} ends, expected two each")
    centres = 0.5 * (rise + fall)
    if not (ref[0] < rise[0] < fall[0] < ref[1] < rise[1] < fall[1]):
        raise RuntimeError("the pulses of the line's memory run do not follow their reference edges")
    return float((centres[1] - ref[1]) - (centres[0] - ref[0]))


def line_steps(line):
    """Delay at code zero, a coarse tap and a fine step, from the line's fitted corner codes."""
    base = line["line_c00_f00_s"]
    return (base, (line[f"line_c{TAPS - 1}_f00_s"] - base) / (TAPS - 1),
            (line[f"line_c00_f{FINE_STEPS}_s"] - base) / FINE_STEPS)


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
            # at ss ngspice stopped with a time step too small at the end of a 50 ps pwl edge on
            # blank, and at the end of a 250 ps edge and of a 50 ps edge 1 ns earlier, so blank
            # rises on a tanh, which has no corner
            smooth_step_source("blank", "blank", blank, self.vdd),
            "alogic_in [" + " ".join(LOGIC_INPUTS) + "] [" + " ".join(f"d_{x}" for x in LOGIC_INPUTS)
            + "] logic_adc",
            f".model logic_adc adc_bridge(in_low={half - 0.1:.3f} in_high={half + 0.1:.3f} "
            "rise_delay=1p fall_delay=1p)",
            "alogic [" + " ".join(f"d_{x}" for x in LOGIC_INPUTS) + "] ["
            + " ".join(f"d_{x}" for x in outputs) + "] logic",
            # clock to output of a standard-cell flop, about 0.3 ns
            f'.model logic d_cosim(simulation="{library}" delay=300p)',
            *bridges,
            "bcoarse coarse_code 0 v=" + "+".join(f"{1 << i}*(v(coarse{i})>{half:.3f})" for i in range(COARSE_BITS)),
            "bfine fine_code 0 v=" + "+".join(f"{1 << i}*(v(fine{i})>{half:.3f})" for i in range(FINE_BITS)),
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
    deck = LoopDeck(loop, band, vctrl, TAPS // 2, FINE_MID, filter_text)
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
    # In lock fb settles where the pump nets nothing, which the fit gives as the pfd's offset, and
    # every edge after the first finds the line as a running loop leaves it
    pre["line_memory"] = loop.line_memory()
    pre["timing_in_lock"] += pre["line_memory"] - params["pfd_offset_s"]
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


