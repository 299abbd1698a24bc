#!/usr/bin/env python3
"""Closed-loop bench of lowland-clock on transistors.

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR and
prints its figures as "name = number".
"""

import argparse
import os
import sys

import numpy as np

from lowland import measure, model
from lowland.corner import corner_setup
from lowland.deck import BLOCKS, DIVIDE, EDGE, REF_PERIOD, RING_TARGET
from lowland.fit import NULL_ERRORS, fit_all, ring_model_lock
from lowland.ngspice import Bench, step_settings
from lowland.presets import Loop, settle_presets

PHASE_ERROR = 200e-12
STEP = 200e-12
SETTLE = 0.128e-6
CYCLES = 16
STEP_AFTER = 1
STEP_CYCLES = 10


def phase_errors(data, vdd, after):
    """Reference edges after a time, and t(fb) - t(ref) at each."""
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    ref = ref[ref > after]
    return ref, measure.phase_errors(ref, fb)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default="build/loop", help="run folder when run by hand")
    args = parser.parse_args()

    # signoff sim --at max_step_ps=10 --at trtol=1 runs every session of the bench finer
    try:
        max_step, trtol = step_settings()
    except ValueError as error:
        sys.exit(f"loop bench: {error}")

    workdir, header, cells, vdd, temp = corner_setup(args.dir, BLOCKS)
    missing = [b for b in BLOCKS if b not in cells]
    if missing:
        sys.exit(f"cells missing from the netlist: {missing}")
    cell_text = "\n".join(cells[b] for b in BLOCKS) + "\n"

    # ngspice runs at once; LOWLAND_LOOP_JOBS=1 runs them in turn on a busy machine
    jobs = 1 if os.environ.get("LOWLAND_LOOP_JOBS", "2") == "1" else 2
    bench = Bench(workdir, header, cell_text, vdd, temp, max_step, trtol)
    loop = Loop(bench)
    filter_text = cells["loopfilter"]

    # every block fitted for the model, the injection only near its null; the ring fit picks the band
    params = fit_all(loop, workers=jobs, inject_errors=NULL_ERRORS)
    params_cpu = sum(bench.cpu.values())
    band, predicted, kvco = ring_model_lock(params, DIVIDE)

    # the pulse aimed at the injection's null, where a locked pulse corrects nothing; calibration does
    # not hold the pulse here, because the detector's null lies several fine steps away (null_gap, pending)
    null = params["inject_null_s"]

    # vctrl from the fitted ring, corrected from the whole loop held open
    deck, pre, codes, library, freq_errors = settle_presets(loop, band, predicted, kvco, filter_text, null,
                                                            params, workdir)
    coarse, fine, steps, target, achieved = codes
    vctrl = deck.vctrl

    print(f"max_step_ps = {max_step * 1e12:g}")
    print(f"trtol = {trtol:g}")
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
    print(f"line_memory_ps = {pre['line_memory'] * 1e12:.1f}")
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
        model_response = np.array(model.step_response(params, DIVIDE, -STEP * 1e12, len(response), workdir / "model",
                                           band=band)) * 1e-12
    except (RuntimeError, ValueError) as error:
        print(f"model step response failed: {error}")
    else:
        print("model_response_ps: " + " ".join(f"{e * 1e12:.1f}" for e in model_response))
        print(f"model_error_pct = {measure.model_error_pct(response, model_response, STEP):.2f}")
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
