import numpy as np

from lowland.deck import code_ties, serializer_load
from lowland.openloop import divider_input

NODES = ("tap", "a", "b")
STEP = 5e-12
CHARGE = 1e-15
KICK_WIDTH = 10e-12
PHASES = 16
SPACING = 4
SETTLE = 15e-9
FIT_BEFORE = 3
READ_AFTER = (2, 3)


def loads(vdd, held=False):
    """The ring with its loads in the loop, the injection switch held off and the detector idle.

    The ring draws its supply through vringsup, for its power. With held, the ring's bias
    nets (psum, nsum and nbias) are ports for the deck to hold, and the bias cell is left out.
    """
    ring = ("xring vctrl nbias band3 band2 band1 band0 inj tap a b vring 0 psum nsum ring" if held
            else "xring vctrl nbias band3 band2 band1 band0 inj tap a b vring 0 ring")
    return "\n".join([
        f"vdda vdda 0 {vdd}",
        "vringsup vdda vring 0",
        "" if held else "xbias vdda 0 pd nbias pbias bias",
        ring,
        "xbuf tap out vdda 0 outbuf",
        serializer_load("out"),
        divider_input("out", "vdda"),
        "xdet sample a b late vdda 0 bbpd",
        "vsample sample 0 0",
        "xinjoff inj vdda 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulse generator's idle driver",
    ])


def schedule(period, phases=PHASES, spacing=SPACING, settle=SETTLE, nodes=NODES):
    """Kick times and nodes: every node at phases points of the cycle, staggered between nodes.

    The phase is given against the first rising crossing of tap after the settle, which the
    caller finds in the run; here the times are laid out from the settle on.
    """
    kicks = []
    count = phases * len(nodes)
    for index in range(count):
        node = nodes[index % len(nodes)]
        fraction = (index * 1.0 / count + 0.5 / count) % 1.0
        kicks.append((settle + (index * spacing + fraction) * period, node))
    return kicks


def kick_sources(kicks, charge=CHARGE, width=KICK_WIDTH, nodes=NODES):
    """One pwl current source a node, with a triangle of the given charge at each of its kicks."""
    peak = 2 * charge / width
    lines = []
    for node in nodes:
        points = ["0 0"]
        for time, target in kicks:
            if target == node:
                points += [f"{time:.6e} 0", f"{time + width / 2:.6e} {peak:.6e}", f"{time + width:.6e} 0"]
        if len(points) > 1:
            lines.append(f"ikick_{node} 0 {node} pwl({' '.join(points)})")
    return "\n".join(lines)


def body(vdd, band, vctrl, divide, kicks, charge=CHARGE):
    return "\n".join([
        loads(vdd),
        code_ties(band, 0, 0, divide, vdd),
        f"vforce vctrl 0 {vctrl}",
        kick_sources(kicks, charge),
    ])


def shifts(edges, kicks, fit_before=FIT_BEFORE, read_after=READ_AFTER):
    """Timing shift each kick gives the traced edge, against a line through the edges before it.

    A positive shift is a delay. The line takes the fit_before edges ahead of the kick; the
    shift is the mean lead of the read_after edges after it (1 is the first edge after the
    kick) over that line. Returns the shifts and each kick's phase, a fraction of the period
    after the last edge before it.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < fit_before + max(read_after) or np.any(np.diff(edges) <= 0):
        raise ValueError("need an increasing list of edges around every kick")
    values, phases = [], []
    for time, _ in kicks:
        last = int(np.searchsorted(edges, time)) - 1
        if last - fit_before + 1 < 0 or last + max(read_after) >= len(edges):
            raise ValueError(f"the record has too few edges around the kick at {time:.4e} s")
        index = np.arange(last - fit_before + 1, last + 1)
        slope, offset = np.polyfit(index, edges[index], 1)
        after = np.array([last + n for n in read_after])
        values.append(float(np.mean(edges[after] - (offset + slope * after))))
        phases.append(float((time - edges[last]) / slope))
    return np.array(values), np.array(phases)


def periodic_interpolate(phases, values, at):
    """Linear interpolation of a periodic function of phase (period 1) between samples."""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    phases, values = phases[order], np.asarray(values, dtype=float)[order]
    if len(phases) < 2 or np.any(np.diff(phases) <= 0):
        raise ValueError("need two or more distinct phases")
    wrapped = np.concatenate([phases[-1:] - 1, phases, phases[:1] + 1])
    extended = np.concatenate([values[-1:], values, values[:1]])
    return np.interp(np.asarray(at, dtype=float) % 1.0, wrapped, extended)
