# Real-number model

`pll_model.sv` holds every analog block of lowland-clock as the control logic
sees it. It is event driven: the ring is carried as a phase in ring cycles, the
pump and filter are solved in closed form between events, and only the divided
clock's edges are generated. While vctrl and the ring stand still the ring's
phase runs straight and each divider edge is computed directly, so a 100 us
absence of the reference costs about 3 s of Icarus CPU. Its parameters come
from `lowland.fit`, which measures each block on transistors at the corner of
the run.

## Blocks

| block | model |
|---|---|
| ring | f(band, vctrl) = s(vctrl) / T(band). T(band) adds the period step of each set bit to band 0's period, bent by a square term that meets band 15. s is fitted at five points in bands 0, 8 and 15 and interpolated between them, and it is held at its end values beyond the outer points (see Ring span) |
| pump and filter | R in series with C1, C2 shunt, driven by Iup alone, −Idn alone, or the offset current while UP and DN overlap, all scaled by the fitted ratio while `pump_low` is high; the preset is a Thevenin source on vctrl. The exact two-pole solution gives vctrl and its time integral over each step. vctrl is held inside the pump's measured range |
| ring phase | the frequency is linearised at the start of each step, which ends before vctrl moves 2 mV |
| divider | an fb edge a divider delay after the ring phase passes each multiple of N |
| PFD | tri-state; the second edge sets `near` when fb less ref lies inside the fitted window and starts the reset; `miss` is set by DN and not UP at two successive fb edges |
| delay line | reference edge to pulse centre = base + coarse tap + fine step times the binary fine code |
| injection | at the pulse centre, the timing error against the instant a falls through b (taken modulo one ring period) is corrected by the fitted phase response, and tapers to zero at half a period outside the measured errors |
| detector | `late` is high when a − b at the pulse centre, after the correction, exceeds the fitted offset, so a pulse early on the ring gives 1 |

The ring's frequency settles after a vctrl step with a time constant of 3.8 to
4.8 ns (a pole near 35 MHz inside the ring). `pll_model.sv` passes vctrl
through this pole before the ring's frequency, and `lowland.model` counts it
in the margin.

### Ring span

Each measured band is fitted at VDD/2, at 0.25 V either side and at 0.4 V
from each rail, the ends at which the ring bench reads its range. Within the
0.25 V swing s is the quadratic through the three inner points. On each side
an outer quadratic meets it with the same value and slope and passes through
the end point. Below 0.4 V and above VDD − 0.4 V, s keeps its end value and
Kvco is zero. Below 0.4 V the vctrl leg is off and the ring runs flat (band 0
of the schematic ring moved less than 1% between 0.25 and 0.4 V at tt, ss and
ff). Above VDD − 0.4 V the ring still rises (band 0 by 3.6% from 1.4 to
1.55 V at tt), so the model reads low there. A fit that went on along its end
slope let band 0, forced at ff, lock at 0.032 V. The four coefficients of s go
linearly with the band code between the measured bands, so every band rises
with vctrl when the measured bands do, and a parameter set whose points do not
rise stops the model.

A band whose target frequency lies beyond its end values is no lock point,
and `lowland.model` refuses to judge a loop locked outside the span, where it
would have no gain. Because vctrl can cross an end point within one step of
the model (a DN pulse through R moves it by Icp·R at once), a step that starts
or ends beyond the span advances the ring's phase along the secant between its
two ends rather than the tangent at its start.

One quadratic through the two end points and VDD/2 is not enough. It followed
the frequency of the schematic ring within 5% but put Kvco 5 to 18% low from
0.6 V to 0.1 V above VDD/2, where the loop locks, at every corner, because the
ring's curve bends up near 0.45 V and flattens towards the top. The checks
against the transistors come from one transient sweep of the ring with the
loads of the fit's ring run, over all 16 bands at 13 vctrl levels from 0.25 V
to VDD − 0.25 V at each corner, run once on commit 3fd3435 while the fit was
designed and not part of any bench. The five-point shape made from the sweep's
own points at tt met it within 0.2% in frequency in bands 0 and 15 (band 8 is
1% off through the period's square term) and within 2.1% in the slope between
neighbouring levels 0.125 V apart. The fits of the model bench on commit
ab204fb stayed within 2.1% of the sweep in frequency in bands 8 to 15 and 3.6%
in bands 0 to 7, inside the span. From 0.6 to 1.2 V their slope stayed within
4.1% of the sweep's in bands 8 to 15 but read up to 10%, 17% and 6% low in
bands 0 to 7 at tt, ss and ff. Two causes were found. Bands 1 to 7 take their
shape from bands 0 and 8 by band code. A band also reads 0.3% to 0.9% faster
before any band bit has been on than within tens of nanoseconds of a band
change (bands 0 and 15 at tt, ss and ff, in design runs of the fit with the
preset bands in reverse order), and band 0 still read 0.4% slow 1.2 us after
band 8 (a design run at tt). The fit reads band 0's mid point first, before
any band change, so band 0's inner quadratic bows upward. Putting another band
first moves the error to that band and lengthens ring_pole_s by 9% to 13%,
because the first vctrl step then no longer comes with a band change, so the
order is kept.

The five points cost the fit's ring transient 4,440 to 4,530 more time points
at each corner (11,330 at tt against 6,886) and 16,400 to 20,500 more Newton
iterations on its 299 transistors. The loop bench runs the same fit. The model
bench on commit ab204fb against the same bench on commit 3fd3435:

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| lock_time_us | 11.678 | 11.678 | 11.998 | 11.998 | 12.286 | 12.286 |
| relock_time_us | 2.016 | 2.016 | 1.808 | 1.808 | 2.016 | 2.016 |
| pm_deg | 57.20 | 57.24 | 59.98 | 60.07 | 56.29 | 56.34 |
| bw_min_mhz | 1.707 | 1.701 | 1.127 | 1.103 | 2.128 | 2.125 |
| bw_max_mhz | 3.921 | 3.900 | 2.437 | 2.394 | 4.689 | 4.658 |
| Kvco at N = 16 (MHz/V) | 533.0 | 530.6 | 363.7 | 358.8 | 637.2 | 634.0 |

Every lock point but one lies within the inner swing, where Kvco moved by
−2.3% to +0.2% because the upper inner points are now read after a larger
vctrl step and in another band order (they moved by up to 0.32%). At ff,
N = 12 locks in band 15 at 0.666 V, below the inner swing, where Kvco fell
from 631.6 to 583.7 MHz/V and the closed-loop bandwidth from 4.576 to
4.161 MHz. The sweep's slope from 0.536 to 0.809 V there is 562 MHz/V.

### Pump offset

In lock the transistor pump nets no charge at a phase error `pfd_offset_s`
(fb less ref), not at zero: the switching charge of its short pulses and its
leakage over a reference period are not balanced. The model carries this as a
current during the overlap of UP and DN, which lasts `pfd_reset_s` at every
comparison. The overlap current is −`pfd_offset_s` × Idn / `pfd_reset_s` when
the offset is negative (fb early) and −`pfd_offset_s` × Iup / `pfd_reset_s`
when it is positive, so a comparison at zero error delivers the charge that the
fit measured and the loop settles with fb at `pfd_offset_s` from ref. The
slopes on either side of the balance stay Iup and Idn. The leakage is carried
in this charge rather than spread over the period, and `pump_low` scales it
with the rest of the current. An offset with a zero reset width stops the
model.

### Output range

vctrl is held between `vctrl_min_v` and `vctrl_max_v`, the voltages at which
the pump's current with DN or UP held falls to zero. When vctrl reaches a limit
while the pump still drives outward, it stays there and the pump supplies only
the current that C1 draws through R (and the preset divider, when it is on).
C1 therefore charges to the limit and no further, and vctrl leaves the limit as
soon as the pump's drive turns inward. A step ends where vctrl reaches a limit,
found by bisection on the exact solution. A parameter set whose range is
missing, unreadable, outside the supply, or does not hold `preset_v`, and a
`+vctrl0` outside the range, stop the model.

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
state, default the preset voltage and zero). `+vctrl0` must lie inside the
pump's range.

## Parameters

`lowland.params` writes one "name = value" line a parameter, in SI units. A missing
parameter or an unreadable line stops the model.

| name | measured by |
|---|---|
| filter_r_ohm, filter_c1_f, filter_c2_f | `.op` and `.ac` of the loopfilter cell (1 kHz, 400 kHz, 10 GHz) |
| icp_up_a, icp_dn_a, pfd_offset_s | pfd driving the charge pump into vctrl held at VDD/2, with ref through the loop's reference receiver and the delay line's load and fb from a copy of the divider's output stage, as the loop presents them (a short first run times the two paths so that the zero comparison has no error), errors of 0 and ±100 to ±340 ps: the slope of each comparison's charge against the error within 250 ps on either side, and the error at which the charge at zero error and a period's leakage net zero |
| icp_low_ratio | charge pump with vctrl held at VDD/2, 20 ns up and down pulses against the idle current: the sum of up and down with `pump_low` high over the sum with it low |
| vctrl_max_v, vctrl_min_v | the same run, then UP held and then DN held with vctrl forced 0.2, 0.05 and 0 V from the rail for 2.5 ns each: where the current falls to zero, interpolated between the levels |
| preset_v, preset_r_ohm | charge pump in preset, vctrl forced to 0.4 V and VDD − 0.4 V |
| pfd_reset_s, near_early_s, near_late_s | the pfd run: up pulse width at zero error, and the error at which `near` drops, 30 ps steps |
| ring_f_bBB_mid_hz, _low_hz, _high_hz, _bottom_hz, _top_hz, ring_pole_s | one transient over the bands at VDD/2, then bands 0, 8 and 15 at VDD/2 − 0.25 V, 0.4 V, VDD/2 + 0.25 V and VDD − 0.4 V in turn, with the pole timed on the first vctrl step |
| ring_mid_v, ring_shape_swing_v, ring_bottom_v, ring_top_v | the voltages of those points |
| divider_delay_s, null_to_out_s, null_period_s, null_slope_v_per_s | the same transient |
| line_c00_f00_s, line_c31_f00_s, line_c00_f32_s | `pulse_delays` of the loop bench |
| detector_offset_v | bbpd sampled by the pulse generator over static a − b in 5 mV steps |
| inject_eK_s, inject_cK_s, inject_null_s, inject_delta | single pulses on the ring at the 1 GHz band, as the inject bench takes them: error against the quiet ring, correction less the blanked pulse's own lag |

The forced levels of the range run have not fully settled after 2.5 ns,
because the pump's replica buffer follows each step slowly, so the upper limit
reads low. At tt the fit gives 0.001 and 1.785 V, where a dc sweep of the cell
with UP or DN held, run once while the measurement was designed and not part
of any bench, gives 0.000 and 1.800 V. The range adds 19 ns to the pump's run,
3,129 time points against 2,696.

## Benches

| file | use |
|---|---|
| `bench.py` | the `model` bench: fits, prints the parameters, the margins over N = 12 to 18, the fit's time points, then cold lock and relock at N = 12, 16 and 18 and the Icarus CPU time |
| `tb_lock.sv` | `lowland_ctrl` closed around the model: cold lock, then `+phases` absences of `+absence_ns`, each returning a further share of a period later, from lock each time |
| `tb_step.sv`, `lowland.model` | the model alone, started in lock with injection disabled, for the phase-step comparison with the transistor loop |
| `lowland.model` | phase margin, least crossover and largest closed-loop bandwidth, each N with the pump setting that the logic gives it |
| `jitter.py` | the jitter estimate by source, run by `bench.py` at tt after the fit, or alone as `jitter.py HEADER NETLIST PARAMS FOLDER` |
| `params.py` | `make model-params`: runs the `model` bench at tt, ss and ff in turn and writes `tests/cases/model_params_C.txt` from each run, headed by the command and the sources' commit |

`bench.py` runs six Icarus jobs, two at a time: for each N, a cold lock followed
by eight absences of 2 us, and a cold lock followed by eight absences of 100 us.
Relock is timed from the reference's return to the next rise of `locked`, and
the return phases step by an eighth of a reference period. A relock that does
not come within 60 us ends its job, and the bench then prints no relock figure.

## Results

The figures below come from the model fitted to the drawn ring's extraction and
the other blocks' schematics, in the model bench of `signoff run
signoff/pll.toml` on a clean clone of c6fa5d4. The parameter sets in
`tests/cases/model_params_C.txt`, which the logic bench reads, were fitted by
`make model-params` at commit 37a0a8e to the schematic ring with the
floorplan's estimates, and were not fitted again to the drawn ring.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| lock_time_us (worst of N = 12, 16, 18) | 11.98 (N = 18) | 12.30 (N = 12) | 14.06 (N = 12) | 20 or less at ss |
| relock_time_us (N = 12, 16, 18, 2 and 100 us absences, eight return phases) | 2.02 | 2.02 | 2.02 | 3 or less |
| pm_deg (least over N = 12 to 18) | 56.9 (N = 15) | 58.3 (N = 15) | 56.7 (N = 15) | 50 or more |
| bw_min_mhz (least crossover) | 1.72 (N = 12) | 1.39 (N = 14) | 1.52 (N = 12) | 1 or more |
| bw_max_mhz (largest closed-loop bandwidth) | 4.23 (N = 15) | 3.22 (N = 15) | 4.84 (N = 15) | 5 or less |
| filter R, C1, C2 (kΩ, pF, pF) | 13.00, 30.00, 1.30 | 15.57, 33.50, 1.46 | 10.86, 26.66, 1.15 | |
| Icp up, down (uA) | 31.3, 30.9 | 25.4, 24.9 | 38.1, 39.5 | |
| icp_low_ratio | 0.753 | 0.755 | 0.752 | |
| pfd_offset_s (ps) | −11.3 | −5.8 | −16.1 | |
| vctrl_min_v, vctrl_max_v (V) | 0.001, 1.785 | 0.004, 1.692 | 0.001, 1.879 | |
| ring_pole_s (ns) | 3.81 | 4.55 | 2.81 | |
| injection null (ps), delta | −10.3, 0.63 | 2.9, 0.38 | −9.8, 0.72 | |
| cpu_min, of which Icarus | 2.00, 0.44 | 1.97, 0.46 | 2.21, 0.48 | |

Before the lock testbench wrote N after the reset synchroniser had released,
every lock and relock run of the bench ran at N = 16, whatever N it named
(Design failures, "Divide ratio lost in the reset"). The bench now refuses a
lock whose settled frequency is not N times the reference's.

Kvco/N is highest at low N. On the first ring, N = 12 at ff locked in band 15
at 0.66 V, where the model's ring, continued along its end slope, gave Kvco
631 MHz/V, so Kvco/N was 52.6 MHz/V against 39.9 at N = 16. With the full pump
current at every N, `lowland.model` gave a closed-loop bandwidth of 6.24 MHz
there on the parameters of commit 18f2b51. The logic therefore sets `pump_low`
for N of 14 or less, which turns off a quarter of the pump current, and N = 12
at ff fell to 4.46 MHz on those parameters. On the resized ring N = 12 at ff
locked in band 15 at 0.60 V with Kvco 448 MHz/V, and the widest bandwidth at ff
moved to N = 15 with the full current (4.74 MHz). On the drawn ring N = 12 to
16 at ff all lock in band 15, N = 12 at 0.52 V with Kvco 356 MHz/V, and the
widest bandwidth is 4.84 MHz at N = 15, the figure nearest its limit. The cut
costs crossover where the ring is slow, so the least crossover at ss is
1.39 MHz at N = 14. A single cut for every N could not hold both
bandwidth rows with 10% to spare on the first ring (0.8 gave 4.81 MHz at ff and
1.13 MHz at ss).

With C2 ten times too large (`tests/faults/c2_ten_times.patch`), the fit reads
12.8 pF and the margin falls to 23.9° at tt, and relock misses too (3.04 us), in
the run `signoff sim signoff/pll.toml model --corner tt --out
build/model-c2fault-tt` from commit 18f2b51 with the patch applied.

## Jitter estimate

The jitter row is an estimate, because the devices are silent in a transient.
`jitter.py` builds it at tt from the corner's netlists (the drawn ring's
extraction, the other blocks as schematics) and the parameters fitted in the
same bench run. Every line it prints begins with "jitter estimate". It prints
`jitter_ps` (rms from 10 kHz to 31.25 MHz at 1.0 GHz), the free-running ring's
phase noise at 1 MHz (`ring_pn_1mhz_dbc`, ring devices and shared bias
together), the ring's figure of merit (`ring_fom_dbc`, with the ring cell's own
supply power) and the iteration-transistors of its sessions, one line a session.

### Sources

The ring runs in band 7 at the fitted vctrl for 1.0 GHz, with the loads it has
in the loop, the injection switch held off and the detector idle. A 12 ns run
measures it and moves vctrl along the fitted Kvco once. One transient (trap,
5 ps step, 200 steps a cycle) then gives 48 triangular charge kicks of 1 fC,
16 on each of out, a and b, four cycles apart and spread over the cycle. Each
kick's timing shift is read on out's rising crossings, the second and third
after the kick, against a line through the three before it.

| line | noise | how it reaches the output |
|---|---|---|
| ring devices | `.noise` at 24 bias points of one quiet cycle, with out, a and b held at their voltages then and the shared bias nets held too | each node's current weighted by its impulse sensitivity and summed before the density, so a device on two nodes counts once; white at 1 GHz averaged over the points, flicker averaged as an amplitude, then squared |
| bias and mirrors | one `.noise` of the bias cell and the ring's psum and nsum branches, the ring's nodes and vctrl held | psum, nsum and nbias times their df/dV, measured on the ring with each net held and stepped 4 mV, summed before the density, so the three stages add coherently |
| charge pump and loop resistor | `.noise` of the pump's output current with up and dn on, and 4kTR of the fitted R | white times the reset width over the reference period, flicker times its square, through Z(s) and Kvco; R through the filter's divider |
| delay line and pulse generator | the pulse centre's timing, from the crossings that set its edges | sampled once a reference period, through the injection |
| divider and PFD | the fb edge and the up and dn edges | sampled once a reference period, through the loop |
| reference | a floor of −150 dBc/Hz, assumed | N² times the floor, through the loop and the injection |
| output buffer | the buffer's own edge | each output edge, directly |

The edge lines trace each final edge back, in a transient, through the
transistors that conduct at each crossing. At every crossing on the path all
nodes are held at their voltages then, so the held node's current is the one
that charges it, I. White noise S on the node shifts the crossing by a
variance S/2 · t_w/I², where t_w = (VDD/2)/slew is the run-up to mid-supply, and
flicker by a density S(f) · (t_w/I)². Crossings common to the pulse's rise and
fall count fully and the others a quarter, because the centre moves by half of
what moves one edge. The delay line runs at code 8/32.

The ring and bias lines go through H_rl/(1 + G·H_rl), where G is the fitted
open loop at N = 16 (`lowland.model.open_loop`) and H_rl the realignment
transfer with the fitted δ and the 16 ns reference period (Kumar and Singh, "A
Low-Phase-Noise Self-Aligned Sub-Harmonically Injection-Locked PLL Using
Aperture Phase Detector-Based DLL Windowing Technique", IEEE Access, section
III, equations 21 to 26). The injection's timing goes through
(H_up/N)/(1 + G·H_rl), the loop's through G·H_rl/(1 + G·H_rl), and the
reference through (G·H_rl + H_up/N)/(1 + G·H_rl). The lines are independent of
each other and are added as powers. The arithmetic is in `lowland.phasenoise`.

### Against the budget

The estimate below comes from the model bench at tt in the sign-off run on a
clean clone of 3511fd4 (estimate, extracted ring).

| line | budget (ps) | estimate (ps) | share |
|---|---|---|---|
| ring devices | 3.4 | 1.18 | 1.6% |
| bias and mirrors | 2.0 | 9.22 | 97.3% |
| charge pump and loop resistor | 1.2 | 0.65 | 0.5% |
| delay line and pulse generator | 1.0 | 0.57 | 0.4% |
| reference, divider and PFD | 1.0 | 0.44 (reference 0.42, divider and PFD 0.13) | 0.2% |
| output buffer | | 0.02 | 0.0% |
| total, against 10 (stretch 7) | 4.4 | 9.34 | |

Free-running at 1 MHz the ring devices give −94.7 dBc/Hz (budget −90) and
the bias and mirrors −75.0 dBc/Hz (−84 in the first cut's review), so the ring
as built gives −75.0 dBc/Hz and a figure of merit of −135.8 dBc/Hz at
0.826 mW. The shared bias is the one line over its budget, and it alone keeps
the stretch out of reach (Design failures, "Shared bias noise over its
budget"). Its stage gains were −1.12 GHz/V on psum, 2.28 GHz/V on nsum and
0.06 GHz/V on nbias through the band keepers, with psum and nsum held.

![Phase noise by source at tt](../doc/phase_noise_tt.png)

The estimate took 16.3 million iteration-transistors against its budget of 20,
11.5 million of them in the kick transient. It leaves out the supply's noise,
the reference receiver and the logic. Its inner stack nodes take their
operating point rather than their transient state at each bias point, its
flicker average is an upper bound because `.noise` gives each device's
magnitude only, and the bias line is taken at one point of the ring's cycle.
The kicks' linearity is not checked in the bench.
