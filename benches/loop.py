#!/usr/bin/env python3
"""Closed-loop bench of lowland-clock on transistors.

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR and
prints its figures as "name = number". By hand, --standin swaps named blocks
for the behavioural ones in benches/standins.spice (design runs only).
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lowland import measure  # noqa: E402

BLOCKS = ["bias", "pfd", "chargepump", "loopfilter", "ring", "pulsegen",
          "delayline", "bbpd", "divider", "outbuf"]
PLL_PORTS = (["ref", "out", "fb", "vctrl", "near", "miss", "late"]
             + [f"band{i}" for i in (3, 2, 1, 0)]
             + [f"n{i}" for i in (4, 3, 2, 1, 0)]
             + [f"coarse{i}" for i in (4, 3, 2, 1, 0)]
             + [f"fine{i}" for i in range(31, -1, -1)]
             + ["en", "preset", "inj_en", "pd", "vdda", "0"])

REF_PERIOD = 16e-9
RING_TARGET = 1.0e9
DIVIDE = 16
PHASE_ERROR = 200e-12
VCTRL_LOW = 0.4
SETTLE = 0.45e-6
CYCLES = 16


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

    def run(self, name, body, probes, stop, step=20e-12, ics="", variants=None):
        """One ngspice session; each variant is a list of alter commands run in turn.

        Returns one table for a plain run, else a list with one table a variant.
        """
        # xspice stand-ins keep their digital state across analyses, so they get a session a run
        if self.split and variants and len(variants) > 1:
            return [self.run(f"{name}{index}", body, probes, stop, step, ics, [alters])[0]
                    for index, alters in enumerate(variants)]
        deck = self.workdir / f"{name}.sp"
        log = self.workdir / f"{name}.log"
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
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.workdir,
                                    stdout=output, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if result.returncode != 0 or not all(data.exists() for data in files) or re.search(
                r"^\s*(Error|.*simulation\(s\) aborted)", text, re.M | re.I):
            raise RuntimeError(f"ngspice failed in {name}; see {log}")
        tables = [measure.read_wrdata(data) for data in files]
        return tables[0] if variants is None else tables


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
    return ties(values, vdd)


def reference(vdd, delay, stop_edges=None):
    """Reference from a 50 ohm source with 100 ps edges and two inverters."""
    lines = [
        f"vbench vbench 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {vdd} {delay:.5e} 100p 100p {REF_PERIOD/2 - 100e-12:.5e} {REF_PERIOD:.5e})"
        if stop_edges is None else f"vrefsrc refsrc 0 0",
        "rrefsrc refsrc refin 50",
        "xref1p refmid refin vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=0.15",
        "xref1n refmid refin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "xref2p ref refmid vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=0.15",
        "xref2n ref refmid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15",
    ]
    return "\n".join(lines)


def pll_instance():
    return "xpll " + " ".join(PLL_PORTS) + " pll\n"


class Loop:
    def __init__(self, bench):
        self.bench = bench
        self.vdd = bench.vdd

    def supply(self):
        return f"vdda vdda 0 {self.vdd}\n"

    # ring, buffer, divider and their loads at fixed vctrl, without the delay line
    def ring_runs(self, name, band, points, stop=40e-9):
        body = "\n".join([
            self.supply(), reference(self.vdd, 0, stop_edges=True),
            "xbias vdda 0 pd nbias pbias bias",
            "xring vctrl nbias band3 band2 band1 band0 inj tap a b vdda 0 ring",
            "xbuf tap out vdda 0 outbuf",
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
            results.append(((len(edges) - 1) / (edges[-1] - edges[0]), data))
        return results

    def pick_band(self):
        band = 0
        for bit in (3, 2, 1, 0):
            trial = band | (1 << bit)
            [(freq, _)] = self.ring_runs(f"band{trial:02d}", trial, [0.5 * self.vdd])
            if freq > RING_TARGET:
                band = trial
        return band

    def preset_vctrl(self, band):
        """Three vctrl points in the band, and the fb offset from the middle one."""
        points = [0.5 * self.vdd - 0.2, 0.5 * self.vdd, 0.5 * self.vdd + 0.2]
        results = self.ring_runs("vctrl", band, points, stop=64e-9)
        freqs = [freq for freq, _ in results]
        fit = np.polyfit(points, freqs, 2)
        roots = [r.real for r in np.roots(fit - np.array([0, 0, RING_TARGET]))
                 if abs(r.imag) < 1e-9 and VCTRL_LOW <= r.real <= self.vdd - 0.4]
        if not roots:
            raise RuntimeError(f"band {band} cannot reach 1 GHz: {freqs}")
        vctrl = min(roots, key=lambda r: abs(r - 0.5 * self.vdd))
        kvco = np.polyval(np.polyder(fit), vctrl)
        return vctrl, kvco, self.crossing_offset(results[1][1])

    def crossing_offset(self, data):
        """Time from the last crossing where a falls through b to the following fb edge.

        Only that crossing is a stable point for the injection: around the other
        one an early and a late pulse move the ring the same way.
        """
        time = data["time"]
        crossings = measure.crossings(time, data["v(a)"] - data["v(b)"], 0.0, "fall")
        fb = measure.crossings(time, data["v(fb)"], self.vdd / 2, "rise")
        fb = fb[fb > 30e-9]
        if len(fb) < 2 or len(crossings) < 4:
            raise RuntimeError("no fb edge or a/b crossing in the vctrl runs")
        return float(np.mean([edge - crossings[crossings < edge][-1] for edge in fb]))

    def pump_current(self, vctrl):
        body = "\n".join([
            self.supply(),
            "xbias vdda 0 pd nbias pbias bias",
            "xcp up upb dn dnb en preset nbias pbias vctrl vdda 0 chargepump",
            ties({"pd": 0, "preset": 0, "en": 1}, self.vdd),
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

    def pick_codes(self, offset, period):
        """Delay line code that puts the pulse centre on the crossing where a falls.

        The four corner codes of the line are simulated and the code is read off a
        bilinear fit, so the achieved delay is a prediction.
        """
        first_low, first_high, last_low, last_high = self.pulse_delays([(0, 0), (0, 32), (31, 0), (31, 32)])
        middle = 0.25 * (first_low + first_high + last_low + last_high)
        target = -offset + period * np.round((middle + offset) / period)

        def delay(coarse, fine):
            low = first_low + coarse * (last_low - first_low) / 31
            high = first_high + coarse * (last_high - first_high) / 31
            return low + fine * (high - low) / 32

        # among codes within half a fine step, keep the fine code nearest mid range
        step = abs(first_high - first_low) / 32
        codes = [(coarse, fine) for coarse in range(32) for fine in range(33)]
        close = [code for code in codes if abs(delay(*code) - target) <= 0.5 * step]
        coarse, fine = min(close, key=lambda code: abs(code[1] - 16)) if close else \
            min(codes, key=lambda code: abs(delay(*code) - target))
        return coarse, fine, target, delay(coarse, fine)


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

    bench = Bench(workdir, header, cell_text, vdd, temp, split=bool(standins))
    loop = Loop(bench)

    # presets
    band = loop.pick_band()
    vctrl, kvco, offset = loop.preset_vctrl(band)
    up, down = loop.pump_current(vctrl)
    coarse, fine, target, achieved = loop.pick_codes(offset, 1 / RING_TARGET)
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"preset_kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"icp_up_ua = {up * 1e6:.2f}")
    print(f"icp_dn_ua = {down * 1e6:.2f}")
    print(f"preset_coarse = {coarse}")
    print(f"preset_fine = {fine}")
    print(f"preset_code_error_ps = {(achieved - target) * 1e12:.1f}")

    # find the fb edge the first reference edge is set against
    filter_text = cells.get("loopfilter") or split_subckts(
        (ROOT / "benches" / "standins.spice").read_text())[0]["loopfilter"]
    filter_ics = " ".join(f"v(xpll.xfilter.{n})={vctrl:.4f}" for n in filter_nodes(filter_text))
    ics = f".ic v(xpll.a)=0 v(xpll.b)={vdd} v(vctrl)={vctrl:.4f} {filter_ics}"
    preroll_body = "\n".join([
        loop.supply(), reference(vdd, 0, stop_edges=True), pll_instance(),
        code_ties(band, coarse, fine, DIVIDE, vdd), ties({"en": 0, "inj_en": 0}, vdd),
    ])
    pre = bench.run("preroll", preroll_body, ["v(fb)"], 56e-9, ics=ics)
    fb = measure.crossings(pre["time"], pre["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > 36e-9]
    if len(fb) == 0:
        raise RuntimeError("no fb edge in the pre-roll")
    first_ref = fb[0] - PHASE_ERROR
    release = first_ref - 1e-9

    # whole loop
    measure_end = release + SETTLE + CYCLES * REF_PERIOD
    blank = first_ref + REF_PERIOD * np.ceil((measure_end - first_ref) / REF_PERIOD + 1)
    stop = blank + 2 * REF_PERIOD
    inj = (f"vinj inj_en 0 pwl(0 0 {release:.5e} 0 {release + 50e-12:.5e} {vdd} "
           f"{blank - 4e-9:.5e} {vdd} {blank - 3.95e-9:.5e} 0 "
           f"{blank + 4e-9:.5e} 0 {blank + 4.05e-9:.5e} {vdd})")
    delay = first_ref - REF_PERIOD * np.floor(first_ref / REF_PERIOD) - 0.15e-9
    body = "\n".join([
        loop.supply(), reference(vdd, delay), pll_instance(),
        code_ties(band, coarse, fine, DIVIDE, vdd),
        f"ven en 0 pwl(0 0 {release:.5e} 0 {release + 50e-12:.5e} {vdd})",
        inj,
    ])
    probes = ["v(ref)", "v(fb)", "v(out)", "v(xpll.a)", "v(xpll.b)", "v(xpll.xpulse.raw)",
              "v(xpll.sample)", "v(late)", "v(vctrl)", "i(vdda)"]
    data = bench.run("loop", body, probes, stop, ics=ics)
    time = data["time"]

    ref = measure.crossings(time, data["v(ref)"], vdd / 2, "rise")
    fbe = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    out = measure.crossings(time, data["v(out)"], vdd / 2, "rise")
    window = ref[(ref > release + SETTLE) & (ref < blank - REF_PERIOD / 2)][:CYCLES + 1]
    if len(window) < CYCLES + 1:
        raise RuntimeError("the run is too short for the measuring window")
    lock_error, drift = measure.lock_error(ref[ref <= window[CYCLES - 1] + 1e-12], fbe, CYCLES)
    spur = measure.spur_dbc(out[out < window[-1]], ref[ref <= window[-1] + 1e-12], DIVIDE, CYCLES)
    timing = measure.timing_error_ps(time, data["v(xpll.xpulse.raw)"], data["v(xpll.a)"],
                                     data["v(xpll.b)"], blank - REF_PERIOD / 4, blank + REF_PERIOD / 2, vdd)
    power = measure.mean_power_mw(time, -data["i(vdda)"], vdd, window[0], window[CYCLES])
    first = ref[ref > release][0]
    initial = fbe[np.argmin(abs(fbe - first))] - first

    sample = measure.crossings(time, data["v(xpll.sample)"], vdd / 2, "rise")
    sample = sample[(sample > release) & (sample < time[-1] - 1e-9)]
    decisions = "".join("1" if np.interp(t + 0.6e-9, time, data["v(late)"]) > vdd / 2 else "0"
                        for t in sample)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"initial_error_ps = {initial * 1e12:.1f}")
    print(f"lock_error_ps = {lock_error:.2f}")
    print(f"lock_drift_ps = {drift:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"timing_error_ps = {timing:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"vctrl_final_v = {np.interp(window[-1], time, data['v(vctrl)']):.4f}")
    print(f"late_count = {decisions.count('1')}")
    print(f"decision_count = {len(decisions)}")
    print("decisions: " + decisions)
    print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    main()
