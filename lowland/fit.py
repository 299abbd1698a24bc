"""Block measurements behind the real-number model, one function a block.

Each function takes a presets.Loop (its Bench holds the corner's header and
cells) and returns a dict of parameters in SI units. fit_all runs them all.
"""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from lowland import injection as inject_measure
from lowland import measure, model
from lowland.deck import EDGE, FET, KIT, logical_lines, reference_buffer, ties
from lowland.ngspice import split_subckts

REF_PERIOD = 16e-9
BAND_BITS = (0, 1, 2, 3)
SHAPE_BANDS = (0, 8, 15)
SHAPE_SWING = 0.25
SHAPE_END = 0.4
START = 16e-9
SETTLE = 24e-9
LONG_SETTLE = 32e-9
SEGMENT = 8e-9
WINDOW = 5.5e-9
SLOW_PERIOD = 1.2e-9
SERIALIZER = "xser out 0 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93 $ 100 fF serializer input at tt"


def preset_voltage(vdd):
    return 0.5 * vdd


# ring, divider and detector nodes

def ring_segments(vdd):
    """(band, vctrl, length) of each segment of the ring sweep.

    Bands switch in well under a cycle, but a vctrl step settles with a time
    constant of a few ns inside the ring, so vctrl changes only four times and
    the segment after each change is long.
    """
    preset = preset_voltage(vdd)
    bands = sorted({0, *(1 << bit for bit in BAND_BITS), *SHAPE_BANDS})
    segments = [(band, preset, START if index == 0 else SEGMENT) for index, band in enumerate(bands)]
    levels = [preset - SHAPE_SWING, SHAPE_END, preset + SHAPE_SWING, vdd - SHAPE_END]
    for step, vctrl in enumerate(levels):
        order = SHAPE_BANDS if step % 2 == 0 else SHAPE_BANDS[::-1]
        # the climb from the bottom point to the upper inner point is the largest step, so it settles longer
        settle = SETTLE if abs(vctrl - segments[-1][1]) < 2 * SHAPE_SWING else LONG_SETTLE
        segments += [(band, vctrl, settle if index == 0 else SEGMENT) for index, band in enumerate(order)]
    return segments


def pwl(times_levels):
    return "pwl(" + " ".join(f"{t:.5e} {v:.5g}" for t, v in times_levels) + ")"


def stepped(values, ends, edge=20e-12):
    """PWL points holding values[k] until ends[k]."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        points += [(ends[index - 1], values[index - 1]), (ends[index - 1] + edge, values[index])]
    return pwl(points)


def ring(loop, divide=16):
    """Ring frequency at each segment, its control pole, divider delay, and the a/b null and its slope.

    One transient walks the segments, so the ring starts once. Frequencies are
    taken over the last WINDOW of every segment.
    """
    vdd = loop.vdd
    segments = ring_segments(vdd)
    ends = list(np.cumsum([length for _, _, length in segments]))
    band_lines = [f"vband{bit} band{bit} 0 " + stepped([vdd * ((band >> bit) & 1) for band, _, _ in segments], ends)
                  for bit in BAND_BITS]
    fixed = {f"n{bit}": (divide >> bit) & 1 for bit in range(5)}
    fixed.update({"inj": 0, "sample": 0, "ref": 0})
    body = "\n".join([
        loop.supply(),
        "xbias vdda 0 pd nbias pbias bias",
        "xring vctrl nbias band3 band2 band1 band0 inj tap a b vdda 0 ring",
        "xbuf tap out vdda 0 outbuf",
        "xdiv out n4 n3 n2 n1 n0 fb vdda 0 divider",
        "xpfd ref fb up upb dn dnb near miss vdda 0 pfd",
        "xdet sample a b late vdda 0 bbpd",
        SERIALIZER,
        ties(dict(fixed, pd=0), vdd),
        *band_lines,
        "vforce vctrl 0 " + stepped([vctrl for _, vctrl, _ in segments], ends),
    ])
    data = loop.bench.run("ringsweep", body, ["v(out)", "v(fb)", "v(a)", "v(b)"], ends[-1],
                          ics=f".ic v(a)=0 v(b)={vdd}")
    return ring_from_table(data, segments, vdd)


def ring_from_table(data, segments, vdd):
    time = data["time"]
    out = measure.crossings(time, data["v(out)"], vdd / 2, "rise")
    fb = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    falls = measure.crossings(time, data["v(a)"] - data["v(b)"], 0.0, "fall")
    ends = list(np.cumsum([length for _, _, length in segments]))
    params = {}
    for (band, vctrl, _), end in zip(segments, ends):
        edges = out[(out > end - WINDOW) & (out <= end)]
        if len(edges) < 2:
            raise RuntimeError(f"ring does not run at band {band}, vctrl {vctrl:.3f}")
        params[segment_name(band, vctrl, vdd)] = (len(edges) - 1) / (edges[-1] - edges[0])

    # control pole: the period settling after the first vctrl step
    index = next(k for k, (_, vctrl, _) in enumerate(segments) if vctrl != segments[0][1])
    params["ring_pole_s"] = settling_time(out, ends[index - 1], ends[index])
    params["ring_mid_v"] = preset_voltage(vdd)
    params["ring_shape_swing_v"] = SHAPE_SWING
    params["ring_bottom_v"] = SHAPE_END
    params["ring_top_v"] = vdd - SHAPE_END

    # the a/b null and its slope, from the preset segment of band 8
    index = [(band, vctrl) for band, vctrl, _ in segments].index((8, preset_voltage(vdd)))
    start, end = ends[index] - WINDOW, ends[index]
    period = 1 / params[segment_name(8, preset_voltage(vdd), vdd)]
    # the divider delay is taken at every fb edge where the ring is slow enough that the out edge
    # before fb is the one that clocked it
    delays = []
    for edge in fb[fb > ends[0] - WINDOW]:
        before = out[out < edge]
        if len(before) >= 2 and before[-1] - before[-2] > SLOW_PERIOD:
            delays.append(edge - before[-1])
    if not delays:
        raise RuntimeError("no fb edge in the divider window")
    window = (out > start) & (out <= end)
    nulls = [edge - falls[falls < edge][-1] for edge in out[window] if np.any(falls < edge)]
    if len(nulls) < 2:
        raise RuntimeError("a does not fall through b in the null window")
    # two samples either side of each crossing, which a 20 ps step gives at every corner, as long
    # as they lie within a tenth of a period
    slopes = []
    for crossing in falls[(falls > start) & (falls < end)]:
        after = np.searchsorted(time, crossing)
        near = slice(after - 2, after + 2)
        if 2 <= after <= len(time) - 2 and np.ptp(time[near]) < 0.1 * period:
            slopes.append(-np.polyfit(time[near], (data["v(a)"] - data["v(b)"])[near], 1)[0])
    if not slopes:
        raise RuntimeError("no a/b slope at the null")
    params["divider_delay_s"] = float(np.median(delays))
    params["null_to_out_s"] = float(np.median(nulls))
    params["null_period_s"] = period
    params["null_slope_v_per_s"] = float(np.median(slopes))
    return params


def settling_time(edges, start, end):
    """Time constant of the cycle frequency after a step at start, from a log-linear fit."""
    edges = edges[(edges > start) & (edges <= end)]
    if len(edges) < 12:
        raise RuntimeError("too few ring edges after the vctrl step")
    middle = 0.5 * (edges[1:] + edges[:-1])
    frequency = 1 / np.diff(edges)
    final = np.mean(frequency[-4:])
    gap = np.abs(frequency - final)
    used = (gap > 0.1 * gap[0]) & (middle < middle[-4])
    if used.sum() < 4 or gap[0] < 0.02 * final:
        raise RuntimeError("the vctrl step does not move the ring enough to time its settling")
    slope = np.polyfit(middle[used] - start, np.log(gap[used]), 1)[0]
    if not slope < 0:
        raise RuntimeError("the ring frequency does not settle after the vctrl step")
    return float(-1 / slope)


def segment_name(band, vctrl, vdd):
    preset = preset_voltage(vdd)
    places = {"bottom": SHAPE_END, "low": preset - SHAPE_SWING, "mid": preset, "high": preset + SHAPE_SWING,
              "top": vdd - SHAPE_END}
    where = [name for name, level in places.items() if abs(vctrl - level) < 1e-6]
    if len(where) != 1:
        raise ValueError(f"{vctrl:.4f} V is not one of the ring's fit points at {vdd:g} V")
    return f"ring_f_b{band:02d}_{where[0]}_hz"


# charge pump

# (name, start, stop) of each pump state; up and down are taken against the idle window before them
PUMP_WINDOWS = [("idle", 5e-9, 9e-9), ("up", 25e-9, 29e-9), ("down", 45e-9, 49e-9),
                ("low_idle", 85e-9, 89e-9), ("low_up", 105e-9, 109e-9), ("low_down", 125e-9, 129e-9)]

# output range: after the windows, UP and then DN is held with vctrl forced at each offset from its rail.
# pump_low stays high, which scales the current but not where it stops.
RANGE_START = 132e-9
RANGE_OFFSETS = (0.2, 0.05, 0.0)
RANGE_RAMP = 2e-9
RANGE_STEP = 50e-12
RANGE_DWELL = 2.5e-9
RANGE_AVERAGED = 0.5e-9
RANGE_STOPPED = 1e-9


def range_levels(vdd):
    """(side, vctrl, end) of every forced level of the range segment, UP held first."""
    levels, at = [], RANGE_START
    for side in ("up", "down"):
        at += RANGE_RAMP
        for offset in RANGE_OFFSETS:
            at += RANGE_STEP + RANGE_DWELL
            levels.append((side, vdd - offset if side == "up" else offset, at))
    return levels


PUMP_STOP = range_levels(1.0)[-1][2]


def pump(loop):
    """The share of the pump current left with pump_low high, the pump's output range, and the preset
    divider's Thevenin equivalent."""
    vdd = loop.vdd
    low, high = 0.4, vdd - 0.4
    levels = range_levels(vdd)
    turn = levels[len(RANGE_OFFSETS) - 1][2]

    # up from 10 to 30 ns and dn from 30 to 50 ns, then both again from 90 ns with pump_low high,
    # then up and dn held in turn for the range
    def pulses(level, spans):
        points = [(0.0, level)]
        for start, stop in spans:
            points += [(start, level), (start + 50e-12, vdd - level), (stop, vdd - level), (stop + 50e-12, level)]
        return pwl(points)

    ups = [(10e-9, 30e-9), (90e-9, 110e-9), (RANGE_START, turn)]
    downs = [(30e-9, 50e-9), (110e-9, 130e-9), (turn + 50e-12, PUMP_STOP)]
    force = [(0.0, preset_voltage(vdd)), (RANGE_START, preset_voltage(vdd))]
    for _, level, end in levels:
        force += [(end - RANGE_DWELL, level), (end, level)]
    body = "\n".join([
        loop.supply(),
        "xbias vdda 0 pd nbias pbias bias",
        "xcp up upb dn dnb en preset pump_low nbias pbias vctrl vdda 0 chargepump",
        ties({"pd": 0, "preset": 0, "en": 1}, vdd),
        f"vup up 0 {pulses(0.0, ups)}",
        f"vupb upb 0 {pulses(vdd, ups)}",
        f"vdn dn 0 {pulses(0.0, downs)}",
        f"vdnb dnb 0 {pulses(vdd, downs)}",
        f"vlow pump_low 0 pwl(0 0 60n 0 60.05n {vdd})",
        f"vforce vctrl 0 {pwl(force)}",
    ])
    data = loop.bench.run("pump", body, ["i(vforce)"], PUMP_STOP, step=50e-12)
    # up and down currents come from the pfd's run, which drives the pump with a loop's short pulses
    currents = {"icp_low_ratio": pump_from_table(data)["icp_low_ratio"], **pump_range_from_table(data, vdd)}

    body = "\n".join([
        loop.supply(),
        "xbias vdda 0 pd nbias pbias bias",
        "xcp up upb dn dnb en preset pump_low nbias pbias vctrl vdda 0 chargepump",
        ties({"pd": 0, "preset": 1, "en": 0, "up": 0, "dn": 0, "upb": 1, "dnb": 1, "pump_low": 0}, vdd),
        f"vforce vctrl 0 pwl(0 {low} 20n {low} 20.05n {high})",
    ])
    data = loop.bench.run("preset", body, ["i(vforce)"], 40e-9, step=50e-12)
    time, current = data["time"], data["i(vforce)"]
    i_low = np.mean(current[(time > 15e-9) & (time < 19e-9)])
    i_high = np.mean(current[(time > 35e-9) & (time < 39e-9)])
    # current flows into vforce where the preset pulls vctrl up
    if not i_low > 0 > i_high:
        raise RuntimeError(f"the preset does not pull vctrl back: {i_low:.3g} A at {low} V, {i_high:.3g} A at {high} V")
    resistance = (high - low) / (i_low - i_high)
    preset_v = float(low + i_low * resistance)
    if not currents["vctrl_min_v"] < preset_v < currents["vctrl_max_v"]:
        raise RuntimeError(f"the preset voltage {preset_v:.3f} V lies outside the pump's range")
    return dict(currents, preset_v=preset_v, preset_r_ohm=float(resistance))


def pump_range_from_table(data, vdd):
    """How far the pump drives vctrl with UP held and with DN held: where its current falls to zero.

    The current at each forced level is averaged over the end of its dwell, and the limit is
    interpolated between the last level where the pump still drives and the first where it has
    stopped (1 nA or less). Each side's levels must bracket its limit.
    """
    time, current = data["time"], data["i(vforce)"]
    sides = {"up": [], "down": []}
    for side, level, end in range_levels(vdd):
        inside = (time > end - RANGE_AVERAGED) & (time <= end)
        if inside.sum() < 4:
            raise RuntimeError(f"the pump run holds no range window at {level:.3f} V, ending {end * 1e9:.2f} ns")
        # drive towards the rail is positive on both sides
        push = float(np.mean(current[inside]))
        sides[side].append((level, push if side == "up" else -push))
    limits = {}
    for side, points in sides.items():
        pushes = [push for _, push in points]
        if not pushes[0] > RANGE_STOPPED:
            raise RuntimeError(f"the pump does not drive vctrl {side} at {points[0][0]:.3f} V "
                               f"({pushes[0]:.3g} A), so its limit lies outside the measured levels")
        stopped = next((index for index, push in enumerate(pushes) if push <= RANGE_STOPPED), None)
        if stopped is None:
            raise RuntimeError(f"the pump still drives vctrl {side} at the rail ({pushes[-1]:.3g} A)")
        (v1, p1), (v2, p2) = points[stopped - 1], points[stopped]
        limits[side] = v1 + (v2 - v1) * p1 / (p1 - p2) if p2 < 0 else v2
    if not 0 <= limits["down"] < limits["up"] <= vdd:
        raise RuntimeError(f"the pump's range {limits['down']:.3f} to {limits['up']:.3f} V is not inside the supply")
    return {"vctrl_min_v": float(limits["down"]), "vctrl_max_v": float(limits["up"])}


def pump_from_table(data):
    """Up and down currents with pump_low low, and the share of them left with pump_low high.

    Current that the pump pushes into vctrl flows into vforce, so up raises i(vforce) and down lowers it.
    """
    time, current = data["time"], data["i(vforce)"]
    means = {}
    for name, start, stop in PUMP_WINDOWS:
        inside = (time > start) & (time < stop)
        if inside.sum() < 4:
            raise RuntimeError(f"the pump run holds no {name} window from {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
        means[name] = float(np.mean(current[inside]))
    up, down = means["up"] - means["idle"], means["idle"] - means["down"]
    low_up, low_down = means["low_up"] - means["low_idle"], means["low_idle"] - means["low_down"]
    if not min(up, down, low_up, low_down) > 0:
        raise RuntimeError(f"pump currents up {up:.3g}, down {down:.3g}, reduced up {low_up:.3g}, "
                           f"reduced down {low_down:.3g} A are not all positive")
    ratio = (low_up + low_down) / (up + down)
    if not ratio < 1:
        raise RuntimeError(f"pump_low leaves {ratio:.3f} of the current, so it cuts nothing")
    return {"icp_up_a": up, "icp_dn_a": down, "icp_low_ratio": ratio}


# loop filter

def filter_elements(loop):
    """R, C1 and C2 of the loopfilter cell from a short .op and .ac at the corner."""
    bench = loop.bench
    deck = bench.workdir / "filter.sp"
    deck.write_text("\n".join([
        "lowland-clock model fit: loop filter",
        bench.header,
        f".param vdd={bench.vdd}",
        f".temp {bench.temp}",
        bench.cells,
        f"vdrive drive 0 dc {bench.vdd / 2} ac 1",
        "vsense drive vctrl 0",
        "xfilter vctrl 0 loopfilter",
        ".control",
        "set num_threads=1",
        "op",
        "let dc_current = abs(i(vsense))",
        'echo "dc_current_a = $&dc_current"',
        "ac lin 1 1k 1k",
        "let ctotal = imag(i(vsense))/(2*pi*1k)",
        "set ctotal = $&ctotal",
        "ac lin 1 10g 10g",
        "let c2 = imag(i(vsense))/(2*pi*10g)",
        "set c2 = $&c2",
        "ac lin 1 400k 400k",
        "let ctotal = $ctotal",
        "let c2 = $c2",
        "let w = 2*pi*400k",
        "let z1 = 1/(i(vsense) - j(w*c2))",
        "let r = real(z1)",
        "let c1 = -1/(w*imag(z1))",
        'echo "filter_r_ohm = $&r"',
        'echo "filter_c1_f = $&c1"',
        'echo "filter_c2_f = $&c2"',
        'echo "filter_ctotal_f = $&ctotal"',
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=bench.workdir,
                            capture_output=True, text=True)
    (bench.workdir / "filter.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on the loop filter; see {bench.workdir / 'filter.log'}")
    return filter_from_log(result.stdout)


def filter_from_log(text):
    values = read_figures(text, ["dc_current_a", "filter_r_ohm", "filter_c1_f", "filter_c2_f", "filter_ctotal_f"])
    if values["dc_current_a"] > 1e-9:
        raise RuntimeError(f"the loop filter conducts {values['dc_current_a']:.3g} A at dc")
    for name in ("filter_r_ohm", "filter_c1_f", "filter_c2_f"):
        if not values[name] > 0:
            raise RuntimeError(f"{name} is {values[name]}, not a positive element")
    total = values["filter_c1_f"] + values["filter_c2_f"]
    if abs(total - values["filter_ctotal_f"]) > 0.05 * total:
        raise RuntimeError(f"C1 + C2 = {total:.4g} F disagrees with {values['filter_ctotal_f']:.4g} F at 1 kHz")
    return {name: values[name] for name in ("filter_r_ohm", "filter_c1_f", "filter_c2_f")}


def read_figures(text, names):
    """Values of "name = number" lines; a missing or unreadable one is an error."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise RuntimeError(f"no line '{name} = number' in the output")
        try:
            value = float(found[-1])
        except ValueError:
            raise RuntimeError(f"{name} = {found[-1]} is not a number") from None
        if not np.isfinite(value):
            raise RuntimeError(f"{name} is not finite")
        values[name] = value
    return values


# phase-frequency detector

PFD_PERIOD = 5e-9
GAIN_RANGE = 250e-12
PFD_OFFSETS = [0.0, 0.0] + [sign * step * 1e-12 for sign in (-1, 1) for step in range(100, 341, 30)]
# the divider's output stage from m2 on, driven at its y node with the a1 clock held high
FB_STAGE = ("xm2p6", "xm2n6", "xm2n7", "xj2p1", "xj2n1", "xf1p1", "xf1n1", "cwm2", "cwmb2", "cwfb")
FB_NODES = {"my2": "fby", "a1": "vdda", "m2": "fbm", "mb2": "fbmb", "fb": "fb", "vdd": "vdda", "vss": "0"}
Y_EDGE = 100e-12
RAILS = {"vdd": "vdda", "vss": "0"}


def cell_devices(cells, name):
    """The instance lines of one subcircuit in the bench's cells, as word lists by instance name."""
    blocks, _ = split_subckts(cells)
    if name not in blocks:
        raise RuntimeError(f"no subcircuit {name} in the bench's cells")
    return {words[0].lower(): words for words in map(str.split, logical_lines(blocks[name]))
            if not words[0].startswith(".")}


def terminals(words):
    """How many nodes an instance line names: those before the kit model, or two for an element."""
    if words[0][0].lower() == "x":
        model_at = next((index for index, word in enumerate(words) if KIT.match(word)), None)
        if model_at is None:
            raise RuntimeError(f"instance {words[0]} is not a kit device")
        return model_at - 1
    if words[0][0].lower() in "rc" and len(words) >= 4:
        return 2
    raise RuntimeError(f"cannot copy the line {' '.join(words)!r}")


def renamed(words, prefix):
    return words[0][0] + prefix + words[0][1:]


def copy_devices(devices, names, nodes, prefix):
    """The named devices with their nodes mapped through nodes, and every other node made private."""
    lines = []
    for name in names:
        if name not in devices:
            raise RuntimeError(f"the cell has no device {name}")
        words = devices[name]
        count = terminals(words)
        mapped = [nodes.get(node, prefix + node) for node in words[1:1 + count]]
        lines.append(" ".join([renamed(words, prefix), *mapped, *words[1 + count:]]))
    return lines


def net_loads(devices, net, node, prefix, skip=()):
    """The load that net carries in the cell, moved onto node: each transistor gated by net as a
    twin with its channel on its bulk's rail, and each capacitor on net."""
    lines = []
    for name, words in devices.items():
        if name in skip:
            continue
        count = terminals(words)
        nodes = words[1:1 + count]
        if net not in nodes:
            continue
        if words[0][0].lower() == "x" and FET.match(words[1 + count]) and count == 4:
            if net in (words[1], words[3]):
                raise RuntimeError(f"{words[0]} has {net} on its channel, not only on its gate")
            if words[4] not in RAILS:
                raise RuntimeError(f"{words[0]} has its bulk on {words[4]}, not a rail")
            rail = RAILS[words[4]]
            lines.append(" ".join([renamed(words, prefix), rail, node, rail, rail, *words[5:]]))
        elif words[0][0].lower() == "c":
            other = words[2] if words[1] == net else words[1]
            if other not in RAILS:
                raise RuntimeError(f"{words[0]} couples {net} to {other}, not to a rail")
            lines.append(" ".join([renamed(words, prefix), node, RAILS[other], *words[3:]]))
        else:
            raise RuntimeError(f"{words[0]} on {net} is neither a transistor's gate nor a capacitor")
    if not lines:
        raise RuntimeError(f"nothing in the cell loads {net}")
    return lines


def pfd_inputs(cells, vdd, ref_points, fb_points):
    """ref and fb as the loop presents them to the pfd.

    ref passes the loop's reference receiver and carries the delay line's load as well, and fb
    leaves a copy of the divider's output stage, whose y node is driven from fb_points inverted.
    """
    line, divider = cell_devices(cells, "delayline"), cell_devices(cells, "divider")
    y_points = [(at, vdd - level) for at, level in fb_points]
    return "\n".join([
        reference_buffer(vdd, pwl(ref_points)),
        *net_loads(line, "ref", "ref", "line_"),
        f"vfby fby 0 {pwl(y_points)}",
        *copy_devices(divider, FB_STAGE, FB_NODES, "div_"),
        *net_loads(divider, "m2", "fbm", "div_", skip=FB_STAGE),
    ])


def pfd(loop):
    """Reset width (the up pulse at zero error), the near window on each side, and the pump's
    charge for each error.

    The pfd drives the real charge pump into a held vctrl, so the currents are those of the
    short pulses a loop makes, switching charge included. Its inputs come through the loop's own
    paths, because the error at which the pump nets nothing moves by tens of ps with the edges'
    shape. A short first run times the two paths, so that the sweep's errors sit where they are
    meant to at the pfd.
    """
    vdd = loop.vdd
    start = 2e-9

    def edges(offsets, skew):
        ref_points, fb_points = [(0.0, 0.0)], [(0.0, 0.0)]
        for index, offset in enumerate(offsets):
            ref_at = start + index * PFD_PERIOD
            fb_at = ref_at + offset - skew
            for points, at, edge in ((ref_points, ref_at, EDGE), (fb_points, fb_at, Y_EDGE)):
                points += [(at, 0.0), (at + edge, vdd), (at + PFD_PERIOD / 2, vdd),
                           (at + PFD_PERIOD / 2 + edge, 0.0)]
        return ref_points, fb_points

    def body(offsets, skew):
        return "\n".join([
            loop.supply(), pfd_inputs(loop.bench.cells, vdd, *edges(offsets, skew)),
            "xpfd ref fb up upb dn dnb near miss vdda 0 pfd",
            "xbias vdda 0 pd nbias pbias bias",
            "xcp up upb dn dnb en preset pump_low nbias pbias vctrl vdda 0 chargepump",
            f"vforce vctrl 0 {preset_voltage(vdd)}",
            ties({"pd": 0, "preset": 0, "en": 1, "pump_low": 0}, vdd),
        ])

    data = loop.bench.run("pfdpaths", body([0.0], 0.0), ["v(ref)", "v(fb)"], start + PFD_PERIOD / 2)
    skew = path_skew(data, vdd)
    stop = start + len(PFD_OFFSETS) * PFD_PERIOD
    data = loop.bench.run("pfd", body(PFD_OFFSETS, skew), ["v(ref)", "v(fb)", "v(up)", "v(near)", "i(vforce)"],
                          stop)
    return pfd_from_table(data, vdd)


def path_skew(data, vdd):
    """How much later fb crosses than ref, from a run with one edge of each from the same instant."""
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    if len(ref) != 1 or len(fb) != 1:
        raise RuntimeError(f"the path run holds {len(ref)} ref and {len(fb)} fb edges, expected one each")
    return float(fb[0] - ref[0])


def pfd_from_table(data, vdd):
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    up_rise = measure.crossings(time, data["v(up)"], vdd / 2, "rise")
    up_fall = measure.crossings(time, data["v(up)"], vdd / 2, "fall")
    if len(ref) != len(PFD_OFFSETS) or len(fb) != len(PFD_OFFSETS):
        raise RuntimeError(f"{len(ref)} ref and {len(fb)} fb edges, expected {len(PFD_OFFSETS)}")

    # zero error: the second comparison, after the pfd has left its start state. A late fb
    # lengthens up by its error
    rises = up_rise[(up_rise > ref[1] - 0.5e-9) & (up_rise < ref[1] + 2e-9)]
    falls = up_fall[(up_fall > ref[1]) & (up_fall < ref[1] + 3e-9)]
    if len(rises) != 1 or len(falls) != 1:
        raise RuntimeError("no single up pulse at zero error")
    reset = falls[0] - rises[0] - max(fb[1] - ref[1], 0.0)

    errors, nears = [], []
    for index in range(2, len(PFD_OFFSETS)):
        later = max(ref[index], fb[index])
        errors.append(fb[index] - ref[index])
        nears.append(np.interp(later + 0.45 * PFD_PERIOD, time, data["v(near)"]) > vdd / 2)
    errors, nears = np.array(errors), np.array(nears)
    early = near_edge(-errors[errors < 0], nears[errors < 0])
    late = near_edge(errors[errors > 0], nears[errors > 0])
    return {"pfd_reset_s": float(reset), "near_early_s": early, "near_late_s": late,
            **pump_gain(time, data["i(vforce)"], ref, fb)}


def pump_gain(time, current, ref, fb):
    """Pump currents as the pfd drives them, and the error at which a locked loop's pump nets nothing.

    Each comparison's charge is taken from 1 ns before its reference edge over one period. Up
    and down are the slopes of that charge against fb - ref on either side; the leakage, from
    the end of each period, is counted over a whole reference period for the offset. The pump's
    output rings for about 2 ns after its pulses, so the leakage is read only after 3 ns.
    """
    charges, leaks = [], []
    for ref_at in ref:
        window = (time >= ref_at - 1e-9) & (time < ref_at + PFD_PERIOD - 1e-9)
        quiet = (time >= ref_at + 3e-9) & (time < ref_at + PFD_PERIOD - 1.05e-9)
        if window.sum() < 10 or quiet.sum() < 4:
            raise RuntimeError("the pfd run is too coarse to take the pump's charge")
        charges.append(float(np.trapezoid(current[window], time[window])))
        leaks.append(float(np.mean(current[quiet])))
    # a locked loop and a 200 ps step work within a quarter ns, where the switching charge makes
    # the pump steeper than at larger errors, so the slopes run from the zero-error point
    charges, errors = np.array(charges), np.array(fb) - np.array(ref)
    zero = np.arange(len(errors)) == 1
    later = zero | ((errors > 50e-12) & (errors < GAIN_RANGE))
    earlier = zero | ((errors < -50e-12) & (errors > -GAIN_RANGE))
    if later.sum() < 4 or earlier.sum() < 4:
        raise RuntimeError("the pfd run needs three errors or more on each side for the pump's gain")
    up = float(np.polyfit(errors[later], charges[later], 1)[0])
    down = float(np.polyfit(errors[earlier], charges[earlier], 1)[0])
    if not (up > 0 and down > 0):
        raise RuntimeError(f"the pump's charge does not rise with the error ({up:.3g} and {down:.3g} A)")
    # the second comparison is meant to be at zero error, after the pfd has left its start state;
    # the little error it has is taken back along the slope of its own side
    pulses = charges[1] - leaks[1] * PFD_PERIOD - errors[1] * (up if errors[1] > 0 else down)
    net = pulses + float(np.median(leaks)) * REF_PERIOD
    offset = -net / (down if net > 0 else up)
    return {"icp_up_a": up, "icp_dn_a": down, "pfd_offset_s": float(offset)}


def near_edge(distance, nears):
    """Midpoint between the farthest error that keeps near high and the nearest that drops it."""
    order = np.argsort(distance)
    distance, nears = distance[order], nears[order]
    if not nears[0] or nears[-1]:
        raise RuntimeError("the near window is not inside the swept errors")
    last_high = distance[np.flatnonzero(nears)[-1]]
    first_low = distance[np.flatnonzero(~nears)[0]]
    if first_low < last_high:
        raise RuntimeError("near is not monotonic in the phase error")
    return float(0.5 * (last_high + first_low))


# delay line

LINE_CODES = [(0, 0), (15, 0), (0, 63)]


def delay_line(loop):
    """Reference edge to the ungated pulse centre at three corner codes.

    The line is taken as a delay per tap plus a delay per fine step.
    """
    delays = loop.pulse_delays(LINE_CODES)
    names = ["line_c00_f00_s", "line_c15_f00_s", "line_c00_f63_s"]
    params = dict(zip(names, map(float, delays)))
    if not params["line_c15_f00_s"] > params["line_c00_f00_s"] or not params["line_c00_f63_s"] > params["line_c00_f00_s"]:
        raise RuntimeError(f"the delay line does not grow with its codes: {params}")
    return params


# detector

# dref from refsrc through two inverters, a sharper edge than the loop's receiver gives
DREF_DRIVER = [
    "rrefsrc refsrc refin 50",
    "xref1p refmid refin vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=0.15",
    "xref1n refmid refin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "xref2p dref refmid vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=0.15",
    "xref2n dref refmid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15",
]

DETECTOR_STEPS = [step * 1e-3 for step in range(-40, 41, 5)]


def detector(loop):
    """Input offset of the detector: the a - b at which `late` changes, sampled by the pulse generator."""
    vdd = loop.vdd
    period = 4e-9
    start = 2e-9
    a_points, b_points = [(0.0, vdd / 2 + DETECTOR_STEPS[0] / 2)], [(0.0, vdd / 2 - DETECTOR_STEPS[0] / 2)]
    for index, step in enumerate(DETECTOR_STEPS):
        at = start + index * period - 1.5e-9
        a_points += [(at, a_points[-1][1]), (at + 50e-12, vdd / 2 + step / 2)]
        b_points += [(at, b_points[-1][1]), (at + 50e-12, vdd / 2 - step / 2)]
    ref_points = [(0.0, 0.0)]
    for index in range(len(DETECTOR_STEPS)):
        at = start + index * period
        ref_points += [(at, 0.0), (at + 100e-12, vdd), (at + period / 2, vdd), (at + period / 2 + 100e-12, 0.0)]
    stop = start + len(DETECTOR_STEPS) * period
    body = "\n".join([
        loop.supply(), f"vbench vbench 0 {vdd}",
        f"vrefsrc refsrc 0 {pwl(ref_points)}",
        *DREF_DRIVER,
        "xpulse dref inj_en inj sample vdda 0 pulsegen",
        f"vasrc asrc 0 {pwl(a_points)}",
        f"vbsrc bsrc 0 {pwl(b_points)}",
        "ra asrc a 1k",
        "rb bsrc b 1k",
        "ca a 0 20f",
        "cb b 0 20f",
        "xdet sample a b late vdda 0 bbpd",
        ties({"inj_en": 0}, vdd),
    ])
    data = loop.bench.run("detector", body, ["v(sample)", "v(late)"], stop, step=10e-12)
    return detector_from_table(data, vdd, start, period)


def detector_from_table(data, vdd, start, period):
    time = data["time"]
    lates = np.array([np.interp(start + index * period + 0.45 * period, time, data["v(late)"]) > vdd / 2
                      for index in range(len(DETECTOR_STEPS))])
    steps = np.array(DETECTOR_STEPS)
    if lates[0] or not lates[-1]:
        raise RuntimeError(f"the detector does not change over a - b from {steps[0]} to {steps[-1]} V")
    flip = np.flatnonzero(lates)[0]
    if not lates[flip:].all():
        raise RuntimeError("the detector's decision is not monotonic in a - b")
    return {"detector_offset_v": float(0.5 * (steps[flip - 1] + steps[flip]))}


# injection

INJECT_ERRORS = [-200e-12, -100e-12, -60e-12, -30e-12, 0.0, 30e-12, 60e-12, 100e-12, 200e-12]
BLANKED_ERRORS = [-100e-12, 0.0, 100e-12]
# the loop bench needs the null alone. The nulls lie 5 to 32 ps late at the three corners, and these
# points give the same bracket, kick and slope there as the full sweep
NULL_ERRORS = [-30e-12, 0.0, 30e-12, 60e-12]
INJECT_FIRE = 20e-9
INJECT_SETTLED = 2
INJECT_AVERAGED = 3
NULL_SPAN = 100e-12
GAIN_SPAN = 35e-12


def injection(loop, ring_params, divide=16, errors=INJECT_ERRORS):
    """Correction of one pulse against its timing error, with the injection's null and delta.

    Measured as the inject bench does: the error is the ungated pulse's centre
    less the instant a falls through b on the quiet ring, the correction is the
    lag of the later crossings, and the lag that a blanked pulse leaves (the
    detector's kick) is taken out. Each variant restarts the same ring, so the
    quiet run holds for all.
    """
    vdd = loop.vdd
    band, vctrl, _ = ring_model_lock(ring_params, divide)
    period = 1 / ring_model_frequency(ring_params, band, vctrl)
    body = "\n".join([
        loop.supply(), f"vbench vbench 0 {vdd}",
        "vrefsrc refsrc 0 0",
        *DREF_DRIVER,
        "xbias vdda 0 pd nbias pbias bias",
        "xring vctrl nbias band3 band2 band1 band0 inj tap a b vdda 0 ring",
        "xbuf tap out vdda 0 outbuf",
        "xpulse dref inj_en inj sample vdda 0 pulsegen",
        "xdet sample a b late vdda 0 bbpd",
        SERIALIZER,
        ties({f"band{bit}": (band >> bit) & 1 for bit in BAND_BITS}, vdd),
        ties({"pd": 0}, vdd),
        f"vforce vctrl 0 {vctrl:.5f}",
        "vinjen inj_en 0 0",
    ])
    probes = ["v(a)", "v(b)", "v(xpulse.raw)"]
    ics = f".ic v(a)=0 v(b)={vdd}"

    # quiet ring, then one blanked pulse to find the line's delay to the pulse centre
    stop = INJECT_FIRE + period * (INJECT_SETTLED + INJECT_AVERAGED + 2) + 1.5e-9
    quiet_run, probe_run = loop.bench.run("injectquiet", body, probes, stop, ics=ics, variants=[
        [], [f"vrefsrc pulse = [ 0 {vdd} {INJECT_FIRE:.5e} 100p 100p 1u 2u ]"]])
    quiet = inject_measure.falling_crossings(quiet_run["time"], quiet_run["v(a)"], quiet_run["v(b)"])
    centre, _ = inject_measure.pulse_centre(probe_run["time"], probe_run["v(xpulse.raw)"], vdd)
    delay = centre - INJECT_FIRE
    target = quiet[np.argmin(np.abs(quiet - centre - 0.5 * period))]
    index = int(np.flatnonzero(quiet == target)[0])
    if index + INJECT_SETTLED + INJECT_AVERAGED > len(quiet):
        raise RuntimeError("the quiet run is too short for the crossings after the pulse")

    cases = [(error, True) for error in errors] + [(error, False) for error in BLANKED_ERRORS]
    variants = [[f"vinjen dc={vdd if on else 0}",
                 f"vrefsrc pulse = [ 0 {vdd} {target + error - delay:.5e} 100p 100p 1u 2u ]"]
                for error, on in cases]
    tables = loop.bench.run("inject", body, probes, stop, ics=ics, variants=variants)
    points = {True: [], False: []}
    for (_, on), data in zip(cases, tables):
        centre, _ = inject_measure.pulse_centre(data["time"], data["v(xpulse.raw)"], vdd)
        actual, nearest = inject_measure.timing_error(centre, quiet)
        if nearest != index:
            raise RuntimeError("a pulse fell nearer another crossing than the one aimed at")
        falls = inject_measure.falling_crossings(data["time"], data["v(a)"], data["v(b)"])
        lag = inject_measure.phase_shift(quiet, falls, index + INJECT_SETTLED, INJECT_AVERAGED)
        points[on].append((actual, lag))
    blanked = sorted(points[False])
    errors = [error for error, _ in points[True]]
    corrections = [lag - np.interp(error, [e for e, _ in blanked], [l for _, l in blanked])
                   for error, lag in points[True]]
    return injection_from_points(errors, corrections)


def injection_from_points(errors, corrections):
    """The correction table, the injection's null and delta, the slope of the correction there.

    A late pulse (positive error) delays the ring (positive correction). The
    null is the one rising zero within NULL_SPAN of the detector's null.
    """
    errors, corrections = np.asarray(errors, dtype=float), np.asarray(corrections, dtype=float)
    if errors.shape != corrections.shape or errors.ndim != 1 or len(errors) < 4:
        raise RuntimeError("injection points need four or more errors, one correction each")
    if not (np.isfinite(errors).all() and np.isfinite(corrections).all()):
        raise RuntimeError("injection points must be finite")
    order = np.argsort(errors)
    errors, corrections = errors[order], corrections[order]
    if np.any(np.diff(errors) <= 0):
        raise RuntimeError("injection errors repeat")
    inner = np.abs(errors) <= NULL_SPAN + 1e-15
    try:
        null = inject_measure.rising_zero(errors[inner], corrections[inner])
        delta = inject_measure.gain(errors, corrections, null, GAIN_SPAN)
    except ValueError as error:
        raise RuntimeError(f"the injection has no single null: {error}") from None
    if not 0 < delta < 1.5:
        raise RuntimeError(f"the injection share {delta:.3f} at its null is out of range")
    params = {"inject_null_s": float(null), "inject_delta": float(delta), "inject_points": float(len(errors))}
    for index, (error, correction) in enumerate(zip(errors, corrections)):
        params[f"inject_e{index}_s"] = float(error)
        params[f"inject_c{index}_s"] = float(correction)
    return params


def ring_model_lock(ring_params, divide):
    return model.lock_point(model.Ring(ring_params), divide)


def ring_model_frequency(ring_params, band, vctrl):
    return model.Ring(ring_params).frequency(band, vctrl)


# all blocks

def fit_all(loop, workers=2, inject_errors=INJECT_ERRORS):
    """Every block's parameters, with up to workers ngspice sessions at a time."""
    params = {"vdd": float(loop.vdd)}
    with ThreadPoolExecutor(workers) as pool:
        ring_part = pool.submit(ring, loop)
        others = pool.submit(lambda: [step(loop) for step in (filter_elements, pump, pfd, detector, delay_line)])
        for part in [ring_part.result()] + others.result():
            params.update(part)
    params.update(injection(loop, params, errors=inject_errors))
    return params
