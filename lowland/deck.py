"""Pieces of the loop's decks, and the counts of a deck and of the sessions that ran it."""

import re

FET = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+$", re.I)
KIT = re.compile(r"sky130_fd_pr__\w+$", re.I)
RUSAGE = {
    "iterations": re.compile(r"^Total iterations = (\d+)\s*$", re.M),
    "tran_iterations": re.compile(r"^Transient iterations = (\d+)\s*$", re.M),
    "timepoints": re.compile(r"^Transient timepoints = (\d+)\s*$", re.M),
}


def logical_lines(text):
    """Deck lines with continuations joined, comments and control blocks dropped."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].split("\t$ ")[0].rstrip()
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            control = True
            continue
        if word == ".endc":
            control = False
            continue
        if control or not word or word.startswith("*"):
            continue
        if word.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def transistor_count(text):
    """MOS transistors in the deck's top level, with every subcircuit expanded.

    A kit device that is not a transistor (capacitor, resistor, diode) counts
    nothing; an instance of a subcircuit that the deck does not define is an error.
    """
    subckts, top, name = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {name}")
            name = words[1].lower()
            subckts[name] = []
        elif head == ".ends":
            if name is None:
                raise ValueError(".ends without .subckt")
            name = None
        elif name is not None:
            subckts[name].append(words)
        else:
            top.append(words)
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")

    counted = {}

    def count(lines, path):
        total = 0
        for words in lines:
            kind = words[0][0].lower()
            if kind == "m":
                total += 1
            elif kind == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                if not nodes:
                    raise ValueError(f"instance {words[0]} names no subcircuit")
                cell = nodes[-1].lower()
                if FET.match(cell):
                    total += 1
                elif KIT.match(cell):
                    continue
                elif cell in subckts:
                    if cell in path:
                        raise ValueError(f"subcircuit {cell} instantiates itself")
                    if cell not in counted:
                        counted[cell] = count(subckts[cell], path | {cell})
                    total += counted[cell]
                else:
                    raise ValueError(f"instance {words[0]} of unknown subcircuit {cell}")
        return total

    return count(top, frozenset())


def session_counts(log_text):
    """Newton iterations (operating points included), transient iterations and time
    points of one ngspice session, from the last `rusage all` in its output."""
    counts = {}
    for key, pattern in RUSAGE.items():
        found = pattern.findall(log_text)
        label = pattern.pattern.split(" = ")[0]
        if not found or len(found) != len(re.findall(label + " =", log_text, re.M)):
            raise ValueError(f"no readable '{label[1:]}' in the session's output")
        counts[key] = int(found[-1])
    if counts["tran_iterations"] > counts["iterations"]:
        raise ValueError("more transient iterations than iterations in all")
    return counts


BLOCKS = ["bias", "pfd", "chargepump", "loopfilter", "ring", "pulsegen",
          "delayline", "bbpd", "divider", "outbuf"]
COARSE_BITS = 4
FINE_BITS = 6
TAPS = 1 << COARSE_BITS
FINE_STEPS = (1 << FINE_BITS) - 1
FINE_MID = 1 << (FINE_BITS - 1)

PLL_PORTS = (["ref", "out", "fb", "vctrl", "near", "miss", "late"]
             + [f"band{i}" for i in (3, 2, 1, 0)]
             + [f"n{i}" for i in (4, 3, 2, 1, 0)]
             + [f"coarse{i}" for i in range(COARSE_BITS - 1, -1, -1)]
             + [f"fine{i}" for i in range(FINE_BITS - 1, -1, -1)]
             + ["en", "preset", "pump_low", "inj_en", "pd", "vdda", "0"])

REF_PERIOD = 16e-9
RING_TARGET = 1.0e9
DIVIDE = 16
EDGE = 100e-12
VCTRL_LOW = 0.4

# logic outputs by wrapper port, most significant bit first
LOGIC_PORTS = {
    "fine_out": [f"fine{i}" for i in range(FINE_BITS - 1, -1, -1)],
    "control_out": ([f"band{i}" for i in (3, 2, 1, 0)] + [f"n{i}" for i in (4, 3, 2, 1, 0)]
                    + [f"coarse{i}" for i in range(COARSE_BITS - 1, -1, -1)] + ["en", "pump_low", "preset", "inj_en", "pd"]
                    + ["locked", "state2", "state1", "state0"]),
}
LOGIC_WATCH = ["locked", "state2", "state1", "state0"]
LOGIC_LINES = [line for port in LOGIC_PORTS.values() for line in port if line not in LOGIC_WATCH]
LOGIC_INPUTS = ["ref", "fb", "near", "miss", "late", "run", "blank"]
# the logic's reset starts at 0.2 ns and its levels are out 0.3 ns later
HOLD_LINES = 1e-9

LINE_DRIVER = """.subckt linedriver in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the route and up to 24 switch gates
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nfet for mobility
cw out vss 10f $ about 100 um of route from the logic
.ends linedriver
"""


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
    for bit in range(COARSE_BITS):
        values[f"coarse{bit}"] = (coarse >> bit) & 1
    for bit in range(FINE_BITS):
        values[f"fine{bit}"] = (fine >> bit) & 1
    values["pd"] = 0
    values["preset"] = 0
    values["pump_low"] = int(divide <= 14)
    return values


def code_ties(band, coarse, fine, divide, vdd):
    return ties(code_levels(band, coarse, fine, divide), vdd)


def code_lines():
    """The delay line's code lines, most significant first."""
    return ([f"coarse{i}" for i in range(COARSE_BITS - 1, -1, -1)]
            + [f"fine{i}" for i in range(FINE_BITS - 1, -1, -1)])


def line_instance(name="xline"):
    return f"{name} ref " + " ".join(code_lines()) + " dref vdda 0 delayline"


def reference(vdd, delay):
    """Reference from a 50 ohm source with 100 ps edges and one inverter."""
    source = f"pulse(0 {vdd} {delay:.5e} 100p 100p {REF_PERIOD/2 - 100e-12:.5e} {REF_PERIOD:.5e})"
    return reference_buffer(vdd, source)


def reference_edges(vdd, edges):
    """The same reference with a rising source edge at each of edges."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.5e} 0", f"{edge + EDGE:.5e} {vdd}",
                   f"{edge + REF_PERIOD / 2:.5e} {vdd}", f"{edge + REF_PERIOD / 2 + EDGE:.5e} 0"]
    return reference_buffer(vdd, "pwl(" + "\n+ ".join(points) + ")")


def reference_buffer(vdd, source, net="ref"):
    """The reference pad's receiver: one kit inverter from a 50 ohm source, driving net. The
    source is written between the bench supply and the inverter's input, so that the input is
    the complement of source and net follows source's edges."""
    return "\n".join([
        f"vbench vbench 0 {vdd}",
        f"v{net}src vbench {net}src {source}",
        f"r{net}src {net}src {net}in 50",
        f"x{net}1p {net} {net}in vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=0.15 $ the second stage of the old two",
        f"x{net}1n {net} {net}in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ half the pfet, for mobility",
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


def smooth_step_source(name, net, times, vdd, width=20e-12):
    """A control line that starts low and toggles at each of times, on tanh edges of about
    2.2 widths from 10 to 90%, which give the solver no breakpoint."""
    terms = [f"{(-1) ** index}*(0.5+0.5*tanh((time-{moment:.5e})/{width:.3e}))"
             for index, moment in enumerate(times)]
    return f"b{name} {net} 0 v={vdd}*(" + ("+".join(terms) or "0") + ")"


def pll_instance():
    return "xpll " + " ".join(PLL_PORTS) + " pll\n"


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

