#!/usr/bin/env python3
"""Jitter estimate by source at 1.0 GHz, from .noise and the ring's impulse sensitivity.

Run by the model bench at tt. Standalone: jitter.py HEADER NETLIST PARAMS WORKDIR [TEMP].
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from lowland import edges, isf, model, phasenoise
from lowland.deck import code_ties, line_instance, reference_buffer, serializer_load, ties
from lowland.measure import cubic_crossings
from lowland.ngspice import Bench, split_subckts
from lowland.noise import NoiseSession, device_parts, expose
from lowland.params import read_params

BOLTZMANN = 1.380649e-23
CARRIER = 1.0e9
DIVIDE = 16
REF_PERIOD = 16e-9
LOW, HIGH = 1e4, 31.25e6
OFFSETS = np.logspace(3, 8, 201)
REFERENCE_FLOOR_DBC = -150.0
BIAS_POINTS = 24
FREQUENCY_RUN = 12e-9
BIAS_STEP = 4e-3
BIAS_RUN = 10e-9
LINE_CODE = (8, 32)
NOISE_START, NOISE_STOP = 1e3, 1e10
LINES = ("ring devices", "bias and mirrors", "charge pump and loop resistor", "delay line and pulse generator",
         "divider and PFD", "reference", "output buffer")


def on_grid(frequency, density):
    """A noise density from a .noise sweep, interpolated log-log onto OFFSETS."""
    density = np.maximum(np.asarray(density, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(OFFSETS), np.log(frequency), np.log(density)))


@dataclass
class EdgeRun:
    bench: Bench
    body: str
    nodes: list
    time: np.ndarray
    voltages: dict
    traced: list
    found: list
    held: set
    level: Callable


class Estimate:
    def __init__(self, workdir, header, cells, vdd, temp, params):
        self.workdir = Path(workdir)
        self.header = header
        self.cells = cells
        self.vdd = vdd
        self.temp = temp
        self.params = params
        self.benches = []
        self.notes = []
        self.held_ring = expose(cells["ring"], ["psum", "nsum"])

    def bench(self, name, blocks, replace=None):
        texts = [(replace or {}).get(block, self.cells[block]) for block in blocks]
        bench = Bench(self.workdir / name, self.header, "\n".join(texts), self.vdd, self.temp)
        self.benches.append(bench)
        return bench

    # ring at 1.0 GHz and its impulse sensitivity

    def ring_run(self):
        ring = model.Ring(self.params)
        self.band, vctrl, self.kvco = model.lock_point(ring, DIVIDE)
        bench = self.bench("ring", ["ring", "bias", "outbuf", "bbpd"])
        data = bench.run("ring_frequency", isf.body(self.vdd, self.band, vctrl, DIVIDE, []), ["v(tap)"],
                         FREQUENCY_RUN, step=isf.STEP, ics=f".ic v(a)=0 v(b)={self.vdd}")
        found = frequency_of(data["time"], data["v(tap)"], self.vdd, FREQUENCY_RUN / 2)
        # the fitted ring interpolates between measured bands, so one correction along Kvco
        self.vctrl = vctrl + (CARRIER - found) / self.kvco
        self.notes.append(f"band {self.band}, vctrl {vctrl:.4f} V from the fitted model gave "
                          f"{found / 1e6:.1f} MHz, so vctrl is set to {self.vctrl:.4f} V")

        self.kicks = isf.schedule(1 / CARRIER)
        stop = self.kicks[-1][0] + 5 / CARRIER
        probes = ["v(tap)", "v(a)", "v(b)", "v(xring.psum)", "v(xring.nsum)", "v(nbias)", "i(vringsup)"]
        data = bench.run("ring_kicks", isf.body(self.vdd, self.band, self.vctrl, DIVIDE, self.kicks), probes,
                         stop, step=isf.STEP, ics=f".ic v(a)=0 v(b)={self.vdd}")
        time = data["time"]
        rising = cubic_crossings(time, data["v(tap)"], self.vdd / 2, "rise")
        shifts, phases = isf.shifts(rising, self.kicks)
        quiet = rising[rising < self.kicks[0][0]][-5:]
        if len(quiet) < 5:
            raise RuntimeError("fewer than five quiet cycles before the first kick")
        self.period = float(np.mean(np.diff(quiet)))
        self.frequency = 1 / self.period
        window = (time >= quiet[0]) & (time <= quiet[-1])
        self.ring_power = float(np.trapezoid(data["i(vringsup)"][window], time[window])
                                 / (time[window][-1] - time[window][0])) * self.vdd
        names = [node for _, node in self.kicks]
        self.isf = {}
        for node in isf.NODES:
            mine = np.array([name == node for name in names])
            self.isf[node] = (phases[mine], shifts[mine] / isf.CHARGE)
        start = quiet[-2]
        self.cycle = {name: (time, data[f"v({probe})"]) for name, probe in
                      (("tap", "tap"), ("a", "a"), ("b", "b"), ("psum", "xring.psum"),
                       ("nsum", "xring.nsum"), ("nbias", "nbias"))}
        self.cycle_start = start
        self.shift_limit = float(np.max(np.abs(shifts)))

    def band_ties(self):
        return ties({f"band{bit}": (self.band >> bit) & 1 for bit in range(4)}, self.vdd)

    def at_phase(self, name, phase):
        time, values = self.cycle[name]
        return float(np.interp(self.cycle_start + phase * self.period, time, values))

    # ring devices: .noise at bias points, weighted by each node's sensitivity

    def ring_line(self):
        bench = self.bench("ring_noise", ["ring"], {"ring": self.held_ring})
        lines = [f"vdda vdda 0 {self.vdd}",
                 "xring vctrl nbias band3 band2 band1 band0 inj tap a b vdda 0 psum nsum ring",
                 self.band_ties(),
                 "vinj inj 0 0", f"vforce vctrl 0 {self.vctrl:.6f}",
                 "vnbias nbias 0 0", "vpsum psum 0 0", "vnsum nsum 0 0"]
        for node in isf.NODES:
            lines += [f"vsense_{node} {node} held_{node} 0",
                      f"vheld_{node} held_{node} 0 dc 0" + (" ac 1" if node == isf.NODES[0] else "")]
        # the sense output adds each node's current weighted by its sensitivity, coherently
        lines += ["hweight_tap sense sense_a vsense_tap 1", "hweight_a sense_a sense_b vsense_a 1",
                  "hweight_b sense_b 0 vsense_b 1"]
        session = NoiseSession(bench, "ring_noise", "\n".join(lines))
        self.bias_phases = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
        for phase in self.bias_phases:
            alters = []
            for node in isf.NODES:
                weight = float(isf.periodic_interpolate(*self.isf[node], phase))
                alters += [f"vheld_{node} dc = {self.at_phase(node, phase):.6f}",
                           f"hweight_{node} gain = {weight:.6e}"]
            alters += [f"v{name} dc = {self.at_phase(name, phase):.6f}" for name in ("psum", "nsum", "nbias")]
            session.add(alters, "v(sense)", f"vheld_{isf.NODES[0]}", NOISE_START, NOISE_STOP)
        runs = session.run()
        frequency = runs[0][0]
        parts = [device_parts(columns) for _, columns, _ in runs]
        names = sorted(parts[0])
        carrier_point = int(np.argmin(np.abs(frequency - CARRIER)))
        # white noise is independent from point to point; flicker moves slowly, so its
        # sensitivity-weighted density averages over the cycle before it is squared
        white = float(np.mean([sum(part[name]["white"][carrier_point] ** 2 for name in names) for part in parts]))
        flicker = sum(np.mean([part[name]["flicker"] for part in parts], axis=0) ** 2 for name in names)
        rate = white + on_grid(frequency, flicker)
        self.ring_free = self.frequency ** 2 * rate / (2 * OFFSETS ** 2)
        by_device = {name: np.mean([part[name]["white"][carrier_point] ** 2 for part in parts]) for name in names}
        self.ring_devices = sorted(by_device.items(), key=lambda item: -item[1])[:3]

    # bias and mirrors: the nets that every stage shares, coherently

    def bias_gains(self):
        bench = self.bench("bias_gain", ["ring", "outbuf", "bbpd"], {"ring": self.held_ring})
        levels = {name: float(np.mean([self.at_phase(name, phase) for phase in self.bias_phases]))
                  for name in ("psum", "nsum", "nbias")}
        body = "\n".join([isf.loads(self.vdd, held=True), code_ties(self.band, 0, 0, DIVIDE, self.vdd),
                          f"vforce vctrl 0 {self.vctrl:.6f}"]
                         + [f"v{name} {name} 0 {level:.6f}" for name, level in levels.items()])
        base = [f"v{name} dc = {level:.6f}" for name, level in levels.items()]
        variants = [base] + [base + [f"v{name} dc = {levels[name] + BIAS_STEP:.6f}"] for name in levels]
        tables = bench.run("bias_gain", body, ["v(tap)"], BIAS_RUN, step=isf.STEP,
                           ics=f".ic v(a)=0 v(b)={self.vdd}", variants=variants)
        found = [frequency_of(table["time"], table["v(tap)"], self.vdd, BIAS_RUN / 2) for table in tables]
        self.gains = {name: (value - found[0]) / BIAS_STEP for name, value in zip(levels, found[1:])}
        self.bias_levels = levels

    def bias_line(self):
        bench = self.bench("bias_noise", ["ring", "bias"], {"ring": self.held_ring})
        phase = self.bias_phases[0]
        lines = [f"vdda vdda 0 {self.vdd}", "xbias vdda 0 pd nbias pbias bias", "vpd pd 0 0",
                 "xring vctrl nbias band3 band2 band1 band0 inj tap a b vdda 0 psum nsum ring",
                 self.band_ties(),
                 "vinj inj 0 0", f"vforce vctrl 0 dc {self.vctrl:.6f} ac 1"]
        lines += [f"vheld_{node} {node} 0 {self.at_phase(node, phase):.6f}" for node in isf.NODES]
        # frequency noise as the sum of each shared net's voltage times its df/dV
        lines += [f"egain_psum sense sense_n psum 0 {self.gains['psum']:.6e}",
                  f"egain_nsum sense_n sense_b nsum 0 {self.gains['nsum']:.6e}",
                  f"egain_nbias sense_b 0 nbias 0 {self.gains['nbias']:.6e}"]
        session = NoiseSession(bench, "bias_noise", "\n".join(lines))
        session.add([], "v(sense)", "vforce", NOISE_START, NOISE_STOP)
        [(frequency, columns, _)] = session.run()
        parts = device_parts(columns)
        total = sum(part["white"] ** 2 + part["flicker"] ** 2 for part in parts.values())
        self.bias_free = on_grid(frequency, total) / (2 * OFFSETS ** 2)
        point = int(np.argmin(np.abs(frequency - 1e6)))
        by_device = {name: part["white"][point] ** 2 + part["flicker"][point] ** 2 for name, part in parts.items()}
        self.bias_devices = sorted(by_device.items(), key=lambda item: -item[1])[:3]

    # charge pump with both switches on for the reset width, and the filter's resistor

    def pump_line(self):
        bench = self.bench("pump_noise", ["chargepump", "bias"])
        lines = [f"vdda vdda 0 {self.vdd}", "xbias vdda 0 pd nbias pbias bias",
                 "xcp up upb dn dnb en preset pump_low nbias pbias vctrl vdda 0 chargepump",
                 ties({"pd": 0, "up": 1, "upb": 0, "dn": 1, "dnb": 0, "en": 1, "preset": 0,
                       "pump_low": int(DIVIDE <= model.PUMP_LOW_MAX_DIVIDE)}, self.vdd),
                 "vsense vctrl held 0", f"vheld held 0 dc {self.vctrl:.6f} ac 1", "hsense sense 0 vsense 1"]
        session = NoiseSession(bench, "pump_noise", "\n".join(lines))
        session.add([], "v(sense)", "vheld", NOISE_START, NOISE_STOP)
        [(frequency, columns, _)] = session.run()
        parts = device_parts(columns)
        duty = model.need(self.params, "pfd_reset_s") / REF_PERIOD
        white = sum(part["white"] ** 2 for part in parts.values())
        flicker = sum(part["flicker"] ** 2 for part in parts.values())
        # white noise passes while the switches are on; slow noise averages with the duty
        self.pump_current = on_grid(frequency, duty * white + duty ** 2 * flicker)
        resistance = model.need(self.params, "filter_r_ohm")
        self.resistor_voltage = 4 * BOLTZMANN * (self.temp + 273.15) * resistance

    # edges: the delay line and pulse generator, the divider, the PFD and the output buffer

    def edge_run(self, name, blocks, body, stop, step):
        bench = self.bench(name, blocks)
        cells = {block: self.cells[block] for block in blocks}
        nodes = edges.switching_nodes(body, cells)
        held = set(edges.driven_nodes(body))
        recorded = nodes + sorted(held - {"0"})
        data = bench.run(name, body, [f"v({node})" for node in recorded], stop, step=step)
        every = {node: data[f"v({node})"] for node in recorded}
        voltages = {node: every[node] for node in nodes}
        time = data["time"]

        def level(net, instant):
            if net == "0":
                return 0.0
            if net in every:
                return float(np.interp(instant, time, every[net]))
            raise RuntimeError(f"{name}: no voltage for {net}")

        return EdgeRun(bench, body, nodes, time, voltages, edges.trace(time, voltages, self.vdd, 0, stop),
                       edges.devices(body, cells), held, level)

    def path_timing(self, name, run, finals, weights_of, own):
        weights = {}
        for final in finals:
            for edge in edges.critical_path(run.traced, final, run.found, run.held, run.level):
                if own(edge[1]):
                    weights.setdefault(edge, []).append(final)
        chosen = sorted(weights)
        frequency, results = edges.edge_noise(run.bench, f"{name}_noise", run.body, run.nodes, run.time,
                                              run.voltages, chosen, self.vdd)
        variance, density = edges.sampled_timing(frequency, results, [weights_of(weights[edge]) for edge in chosen],
                                                 1 / REF_PERIOD)
        return variance, on_grid(frequency, density), len(chosen)

    def line_path(self):
        coarse, fine = LINE_CODE
        source = f"pwl(0 0 0.5n 0 0.6n {self.vdd})"
        body = "\n".join([f"vdda vdda 0 {self.vdd}", reference_buffer(self.vdd, source), line_instance(),
                          "xpulse dref inj_en inj sample vdda 0 pulsegen", f"vinj_en inj_en 0 {self.vdd}",
                          f"vswitch switch 0 {self.vdd / 2}",
                          "xswitch switch inj switch 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 $ the ring's switch",
                          code_ties(self.band, coarse, fine, DIVIDE, self.vdd)])
        run = self.edge_run("line", ["delayline", "pulsegen"], body, 5e-9, isf.STEP)
        rise = first_rise(run.traced, "inj")
        fall = next(edge for edge in run.traced if edge[1] == "inj" and edge[0] > rise[0])
        # the pulse's centre moves by half of what moves one edge alone
        self.line_variance, self.line_timing, self.line_edges = self.path_timing(
            "line", run, [rise, fall], lambda finals: 1.0 if len(finals) == 2 else 0.25,
            lambda node: node.startswith(("xline.", "xpulse.")) or node in ("dref", "inj"))

    def divider_path(self):
        body = "\n".join([f"vdda vdda 0 {self.vdd}",
                          f"vtap tap 0 pulse(0 {self.vdd} 0.2n 150p 150p 350p 1n)",
                          "xbuf tap out vdda 0 outbuf", serializer_load("out"),
                          "xdiv out n4 n3 n2 n1 n0 fb vdda 0 divider",
                          code_ties(self.band, 0, 0, DIVIDE, self.vdd)])
        stop = 2e-9 + (DIVIDE + 3) * 1e-9
        run = self.edge_run("divider", ["outbuf", "divider"], body, stop, 2 * isf.STEP)
        self.divider_variance, self.divider_timing, self.divider_edges = self.path_timing(
            "divider", run, [first_rise(run.traced, "fb", after=2e-9)], lambda finals: 1.0,
            lambda node: node.startswith("xdiv.") or node == "fb")
        # the output buffer's own edge, which reaches the clock output directly
        out = [edge for edge in run.traced if edge[1] == "out" and edge[0] > 2e-9]
        self.buffer_variance, self.buffer_timing, _ = self.path_timing(
            "buffer", run, [out[0]], lambda finals: 1.0, lambda node: node.startswith("xbuf.") or node == "out")

    def pfd_path(self):
        edge = 1e-9
        body = "\n".join([f"vdda vdda 0 {self.vdd}", "xbias vdda 0 pd nbias pbias bias",
                          f"vref ref 0 pwl(0 0 {edge:.4e} 0 {edge + 100e-12:.4e} {self.vdd})",
                          f"vfb fb 0 pwl(0 0 {edge:.4e} 0 {edge + 100e-12:.4e} {self.vdd})",
                          "xpfd ref fb up upb dn dnb near miss vdda 0 pfd",
                          "xcp up upb dn dnb en preset pump_low nbias pbias vctrl vdda 0 chargepump",
                          f"vctrl vctrl 0 {self.vctrl:.6f}",
                          ties({"pd": 0, "en": 1, "preset": 0,
                                "pump_low": int(DIVIDE <= model.PUMP_LOW_MAX_DIVIDE)}, self.vdd)])
        run = self.edge_run("pfd", ["pfd", "chargepump", "bias"], body, 2.5e-9, isf.STEP)
        finals = [first_rise(run.traced, node) for node in ("up", "dn")]
        self.pfd_variance, self.pfd_timing, self.pfd_edges = self.path_timing(
            "pfd", run, finals, lambda finals: 1.0,
            lambda node: node.startswith("xpfd.") or node in ("up", "upb", "dn", "dnb"))

    # the loop and the injection, and the sum

    def combine(self):
        params = self.params
        delta = model.need(params, "inject_delta")
        delta = min(max(delta, 0.0), 1.0)
        gain = model.open_loop(params, DIVIDE, self.kvco, OFFSETS)
        realign = phasenoise.realignment(OFFSETS, delta, REF_PERIOD)
        upconverted = phasenoise.upconversion(OFFSETS, delta, REF_PERIOD)
        transfer = phasenoise.transfers(gain, realign, upconverted)
        s = 2j * np.pi * OFFSETS
        pole = model.need(params, "ring_pole_s")
        oscillator = 2 * np.pi * self.kvco / (s * (1 + s * pole)) * transfer["ring"]
        impedance = model.filter_impedance(params, OFFSETS)
        c1, c2 = model.need(params, "filter_c1_f"), model.need(params, "filter_c2_f")
        resistance = model.need(params, "filter_r_ohm")
        divider = c1 / (c1 + c2) / (1 + s * resistance * c1 * c2 / (c1 + c2))
        radians = 2 * np.pi * CARRIER

        lines = {
            "ring devices": np.abs(transfer["ring"]) ** 2 * self.ring_free,
            "bias and mirrors": np.abs(transfer["ring"]) ** 2 * self.bias_free,
            "charge pump and loop resistor": (np.abs(oscillator * impedance) ** 2 * self.pump_current
                                              + np.abs(oscillator * divider) ** 2 * self.resistor_voltage) / 2,
            "delay line and pulse generator": radians ** 2 * np.abs(transfer["injection"]) ** 2 * self.line_timing / 2,
            "divider and PFD": radians ** 2 * np.abs(transfer["loop"]) ** 2
            * (self.divider_timing + self.pfd_timing) / 2,
            "reference": DIVIDE ** 2 * np.abs(transfer["reference"]) ** 2
            * phasenoise.linear(REFERENCE_FLOOR_DBC) * np.ones_like(OFFSETS),
            # the buffer's white jitter is independent at every output edge, so it spreads to f0 / 2
            "output buffer": radians ** 2 * np.full_like(OFFSETS, 2 * self.buffer_variance / CARRIER) / 2,
        }
        self.lines = lines
        self.total = sum(lines.values())
        self.jitters = {name: phasenoise.integrated_jitter(OFFSETS, phasenoise.dbc(values), CARRIER, LOW, HIGH)
                        for name, values in lines.items()}
        self.jitter = phasenoise.integrated_jitter(OFFSETS, phasenoise.dbc(self.total), CARRIER, LOW, HIGH)
        self.delta = delta
        self.transfer = transfer

    def run(self):
        self.ring_run()
        self.ring_line()
        self.bias_gains()
        self.bias_line()
        self.pump_line()
        self.line_path()
        self.divider_path()
        self.pfd_path()
        self.combine()
        return self

    def write_curves(self, path):
        """Closed-loop phase noise of every line and the total, dBc/Hz, and the free-running ring."""
        names = list(LINES)
        columns = [OFFSETS] + [phasenoise.dbc(self.lines[name]) for name in names]
        columns += [phasenoise.dbc(self.total), phasenoise.dbc(self.ring_free + self.bias_free)]
        header = "offset_hz " + " ".join(name.replace(" ", "_") for name in names) + " total free_running_ring"
        np.savetxt(path, np.column_stack(columns), fmt="%.6g", header=header, comments="")

    def sessions(self):
        lines, total = [], 0
        for bench in self.benches:
            shown, counted = bench.count_lines()
            lines += shown
            total += counted
        return lines, total

    def report(self):
        out = [f"jitter estimate: {note}" for note in self.notes]
        point = int(np.argmin(np.abs(OFFSETS - 1e6)))
        free = self.ring_free[point] + self.bias_free[point]
        figure_of_merit = (phasenoise.dbc(free) - 20 * math.log10(self.frequency / 1e6)
                           + 10 * math.log10(self.ring_power / 1e-3))
        out += [
            f"jitter estimate: free-running ring at {self.frequency / 1e6:.1f} MHz, "
            f"impulse sensitivity from {len(self.kicks)} kicks of {isf.CHARGE * 1e15:.0f} fC "
            f"(largest shift {self.shift_limit * 1e12:.2f} ps), .noise at {BIAS_POINTS} bias points",
            "jitter estimate: stage gains df/dV " + ", ".join(
                f"{name} {value / 1e9:.3f} GHz/V" for name, value in self.gains.items()),
            f"jitter estimate: injection delta {self.delta:.3f} over {REF_PERIOD * 1e9:.0f} ns, "
            f"loop at N = {DIVIDE} with Kvco {self.kvco / 1e6:.1f} MHz/V (fitted model)",
            f"jitter estimate: reference floor assumed {REFERENCE_FLOOR_DBC:.0f} dBc/Hz",
            f"jitter estimate: pulse centre {math.sqrt(self.line_variance) * 1e15:.0f} fs rms a pulse "
            f"({self.line_edges} edges), divider {math.sqrt(self.divider_variance) * 1e15:.0f} fs "
            f"({self.divider_edges} edges), PFD {math.sqrt(self.pfd_variance) * 1e15:.0f} fs "
            f"({self.pfd_edges} edges), output buffer {math.sqrt(self.buffer_variance) * 1e15:.0f} fs an edge",
            "jitter estimate: largest ring device sources " + ", ".join(name for name, _ in self.ring_devices)
            + "; largest bias sources " + ", ".join(name for name, _ in self.bias_devices),
            f"jitter estimate: free-running ring devices {phasenoise.dbc(self.ring_free[point]):.1f} dBc/Hz, "
            f"bias and mirrors {phasenoise.dbc(self.bias_free[point]):.1f} dBc/Hz, both "
            f"{phasenoise.dbc(free):.1f} dBc/Hz at 1 MHz",
            f"jitter estimate: ring power {self.ring_power * 1e3:.3f} mW",
        ]
        shares = phasenoise.shares(self.jitters)
        for name in LINES:
            out.append(f"jitter estimate, {name}: {self.jitters[name] * 1e12:.3f} ps rms, "
                       f"{shares[name]:.1f}% of the total, closed loop "
                       f"{phasenoise.dbc(self.lines[name][point]):.1f} dBc/Hz at 1 MHz")
        lines, total = self.sessions()
        out += [f"jitter estimate {line}" for line in lines]
        out.append(f"jitter estimate: {total / 1e6:.2f} million iteration-transistors in all")
        out += [
            f"ring_pn_1mhz_dbc = {phasenoise.dbc(free):.2f}",
            f"ring_fom_dbc = {figure_of_merit:.2f}",
            f"jitter_iteration_transistors_m = {total / 1e6:.3f}",
            f"jitter_ps = {self.jitter * 1e12:.3f}",
        ]
        return out


def frequency_of(time, values, vdd, after):
    edges_found = cubic_crossings(time, values, vdd / 2, "rise")
    edges_found = edges_found[edges_found > after]
    if len(edges_found) < 4:
        raise RuntimeError("the ring does not run")
    return (len(edges_found) - 1) / (edges_found[-1] - edges_found[0])


def first_rise(traced, node, after=0.0):
    """The first traced rising crossing of node after a time."""
    rises = [edge for edge in traced if edge[1] == node and edge[2] > 0 and edge[0] > after]
    if not rises:
        raise RuntimeError(f"{node} does not rise")
    return rises[0]


def main():
    if len(sys.argv) not in (5, 6):
        sys.exit("usage: jitter.py HEADER NETLIST PARAMS WORKDIR [TEMP]")
    header = Path(sys.argv[1]).read_text()
    cells, _ = split_subckts(Path(sys.argv[2]).read_text())
    params = read_params(sys.argv[3])
    temp = float(sys.argv[5]) if len(sys.argv) == 6 else 27.0
    result = Estimate(sys.argv[4], header, cells, float(params.get("vdd", 1.8)), temp, params).run()
    result.write_curves(Path(sys.argv[4]) / "phase_noise.txt")
    print("\n".join(result.report()))


if __name__ == "__main__":
    main()
