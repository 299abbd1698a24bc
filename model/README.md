# Real-number model

`pll_model.sv` holds every analog block of lowland-clock as the control logic
sees it. It is event driven: the ring is carried as a phase in ring cycles, the
pump and filter are solved in closed form between events, and only the divided
clock's edges are generated, so a 100 us absence of the reference costs a few
seconds of Icarus time. Its parameters come from `fit.py`, which measures each
block on transistors at the corner of the run.

## Blocks

| block | model |
|---|---|
| ring | f(band, vctrl) = s(vctrl) / T(band). T(band) adds the period step of each set bit to band 0's period, bent by a square term that meets band 15. s is quadratic within 0.25 V of VDD/2 and straight beyond, with its slope and curvature fitted at bands 0, 8 and 15 and interpolated between them |
| pump and filter | R in series with C1, C2 shunt, driven by Iup, −Idn or their difference, scaled by the fitted ratio while `pump_low` is high; the preset is a Thevenin source on vctrl. The exact two-pole solution gives vctrl and its time integral over each step |
| ring phase | the frequency is linearised at the start of each step, which ends before vctrl moves 2 mV |
| divider | an fb edge a divider delay after the ring phase passes each multiple of N |
| PFD | tri-state; the second edge sets `near` when fb less ref lies inside the fitted window and starts the reset; `miss` is set by DN and not UP at two successive fb edges |
| delay line | reference edge to pulse centre = base + coarse tap + fine step times the thermometer count |
| injection | at the pulse centre, the timing error against the instant a falls through b (taken modulo one ring period) is corrected by the fitted phase response, and tapers to zero at half a period outside the measured errors |
| detector | `late` is high when a − b at the pulse centre, after the correction, exceeds the fitted offset, so a pulse early on the ring gives 1 |

The ring's frequency settles after a vctrl step with a time constant of 3.8 to
4.8 ns (a pole near 35 MHz inside the ring). `loop.py` counts it in the margin;
`pll_model.sv` does not.

## Ports

| port | direction | meaning |
|---|---|---|
| ref_clk, band, n, coarse, fine, pump_en, pump_low, preset, inj_en, pd | in | as on the control logic |
| fb, near, miss, late | out | as on the pfd, divider and bbpd cells |
| vctrl | out, real | control voltage, V |
| ring_hz | out, real | ring frequency, Hz |
| phase_error_ps | out, real | fb less ref at the last comparison |
| timing_error_ps | out, real | pulse centre less the a/b crossing at the last pulse, before its correction |

Plusargs: `+params=FILE` (required), `+vctrl0=V` and `+phase0=CYCLES` (start
state, default the preset voltage and zero).

## Parameters

`fit.py` writes one "name = value" line a parameter, in SI units. A missing
parameter or an unreadable line stops the model.

| name | measured by |
|---|---|
| filter_r_ohm, filter_c1_f, filter_c2_f | `.op` and `.ac` of the loopfilter cell (1 kHz, 400 kHz, 10 GHz) |
| icp_up_a, icp_dn_a | charge pump with vctrl held at VDD/2, 20 ns up and down pulses against the idle current, `pump_low` low |
| icp_low_ratio | the same run with `pump_low` high: the sum of up and down over the sum with `pump_low` low |
| preset_v, preset_r_ohm | charge pump in preset, vctrl forced to 0.4 V and VDD − 0.4 V |
| pfd_reset_s, near_early_s, near_late_s | pfd driving the charge pump: up pulse width at zero error, and the error at which `near` drops, 30 ps steps |
| ring_f_bBB_mid_hz, _low_hz, _high_hz, ring_pole_s | one transient over the bands at VDD/2, then bands 0, 8 and 15 at ±0.25 V |
| divider_delay_s, null_to_out_s, null_period_s, null_slope_v_per_s | the same transient |
| line_c00_f00_s, line_c31_f00_s, line_c00_f32_s | `pulse_delays` of the loop bench |
| detector_offset_v | bbpd sampled by the pulse generator over static a − b in 5 mV steps |
| inject_eK_s, inject_cK_s, inject_null_s, inject_delta | single pulses on the ring at the 1 GHz band, as the inject bench takes them: error against the quiet ring, correction less the blanked pulse's own lag |

## Benches

| file | use |
|---|---|
| `bench.py` | the `model` bench: fits, prints the parameters, the margins over N = 12 to 18, cold lock at N = 12, 16 and 18, and relock after 2 us and 100 us absences at eight return phases |
| `tb_lock.sv` | `lowland_ctrl` closed around the model |
| `tb_step.sv`, `sim.py` | the model alone, started in lock with injection disabled, for the phase-step comparison with the transistor loop |
| `loop.py` | phase margin, least crossover and largest closed-loop bandwidth, each N with the pump setting that the logic gives it |

## Results

The figures below come from the model, fitted to the schematic cells, in the
runs `signoff sim signoff/pll.toml model --corner C --out build/pump/model-C` at
each corner. `tests/cases/model_params_C.txt` holds the parameters of the same
runs.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| lock_time_us (worst of N = 12, 16, 18) | 12.89 (N = 18) | 12.38 (N = 18) | 13.23 (N = 12) | 20 or less at ss |
| relock_time_us (2 and 100 us absences, eight return phases) | 1.50 | 1.81 | 1.50 | 3 or less |
| pm_deg (least over N = 12 to 18) | 57.6 (N = 15) | 60.3 (N = 15) | 56.3 (N = 15) | 50 or more |
| bw_min_mhz (least crossover) | 1.68 (N = 13) | 1.10 (N = 14) | 2.10 (N = 14) | 1 or more |
| bw_max_mhz (largest closed-loop bandwidth) | 3.82 (N = 15) | 2.36 (N = 15) | 4.62 (N = 15) | 5 or less |
| filter R, C1, C2 (kΩ, pF, pF) | 13.00, 30.00, 1.30 | 15.57, 33.50, 1.46 | 10.86, 26.66, 1.15 | |
| Icp up, down (uA) | 30.2, 30.1 | 24.2, 24.0 | 37.7, 37.6 | |
| icp_low_ratio | 0.753 | 0.755 | 0.752 | |
| injection null (ps), delta | 10.2, 0.55 | 29.2, 0.33 | 3.6, 0.66 | |
| cpu_min | 4.41 | 3.59 | 4.36 | |

Kvco/N is highest at low N. At ff, N = 12 locks in band 15 at 0.66 V, where
Kvco is 631 MHz/V, so Kvco/N is 52.6 MHz/V against 39.9 at N = 16. With the
full pump current at every N, `loop.py` gives a closed-loop bandwidth of
6.30 MHz there on the parameters above. The logic therefore sets `pump_low` for
N of 14 or less, which turns off a quarter of the pump current, and N = 12 at ff
falls to 4.50 MHz. The cut costs crossover where the ring is slow, so the least
crossover at ss (1.10 MHz at N = 14) is the figure nearest its limit. A single
cut for every N cannot hold both bandwidth rows with 10% to spare (0.8 gives
4.86 MHz at ff and 1.09 MHz at ss).

With C2 ten times too large (`tests/faults/c2_ten_times.patch`), the fit reads
12.8 pF and the margin falls to 24.2° at tt, in the run `signoff sim
signoff/pll.toml model --corner tt --out build/pump/model-c2fault-tt` with the
patch applied.
