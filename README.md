# lowland-clock

lowland-clock is a 1.0 GHz transmit-clock PLL for the half-rate serializer of a
2 Gb/s link, on SKY130 at 1.8 V. An integer-N charge-pump loop multiplies a
62.5 MHz reference by N = 12 to 18 and sets the frequency of a three-stage
current-starved ring. Once a reference period, a narrow pulse timed by a
calibrated delay line closes an NMOS switch across the ring's third stage, which
pulls the ring's phase back to the reference and clears its accumulated jitter.
A sense-amplifier flip-flop on the switch's two nodes tells the control logic
whether the pulse lies early or late against the ring.

```
 ref ──┬──────────────────► pfd ──up/dn──► chargepump ──► loopfilter ──vctrl──► ring*──tap──► outbuf ──► out
       │                     ▲ fb                                               ▲  │ a, b       │
       │                     └──────────────── divider (n4..n0) ◄───────────────┼──┼────────────┘
       └──► delayline (coarse, fine) ──dref──► pulsegen (inj_en) ──inj──────────┘  │
                                                  └── sample ──► bbpd ◄────────────┘
                                                                  └── late
```

The ring (marked *) is drawn and simulated from its extracted layout. The
other blocks are schematics.

Every block is a hand-written SPICE subcircuit of kit devices in `circuits/`,
with the reason for each size beside the device and junction areas. The ring,
with its injection switch and band bank, is also drawn. `layout/ring.tcl`
places the kit's own Magic device generators and wires them, and every bench
that holds the ring simulates its extraction (capacitance only) in place of the
schematic, so only the other blocks carry estimated wire loads. A keeper on
each band switch node holds an off plate near ground after a band change.
`circuits/pll.spice` wires the blocks into the loop. The control logic in
`rtl/` is synthesisable SystemVerilog: it searches the band, waits for lock,
calibrates the injection delay, tracks drift and relocks on its stored codes
(the Control logic manual). The real-number model in `model/` closes both loops around
that logic with parameters fitted to the blocks at each corner. The duty-cycle
corrector and the logic's flow are not built yet.
`signoff/pending` lists them with every row that is not met and every repair
of the last design review that is still open.

## Results

The figures below come from `signoff run signoff/ring.toml` and `signoff run
signoff/pll.toml`, made by `.ci/run` on a clean clone of c6fa5d4 (ngspice 45,
sky130A models, Magic and Netgen for the layout, Icarus Verilog 13, Verilator
for the logic in the transistor loop). "Extracted ring" means the drawn ring's
extraction, capacitance only, with the other blocks of the bench as
schematics. signoff's own table calls such a row "schematic", because some of
its cells are. The model rows come from the model fitted in the same bench run
to those netlists.

| row | figure | source | tt | ss | ff | limit | state |
|---|---|---|---|---|---|---|---|
| range_high_drawn (ring.toml) | ring.fmax_mhz | extracted ring alone | 1803 | 1340 | 2520 | 1125 or more | met |
| drc, lvs (ring.toml) | | layout | | | | zero errors, a match | met |
| range_low | ring.fmin_mhz | extracted ring | 487.1 | 353.7 | 715.1 | 750 or less | met |
| range_high | ring.fmax_mhz | extracted ring | 1806 | 1343 | 2526 | 1125 or more | met |
| band_overlap | ring.overlap_pct | extracted ring | 84.5 | 81.9 | 85.8 | 10 or more | met |
| lock_typical, lock | loop.lock_error_ps | extracted ring, run lock | 11.03 | 5.62 | 14.43 | 100 or less | met |
| lock_hold | loop.lock_drift_ps | extracted ring, run lock, delay code preset on the injection's null (not where calibration holds it) | 2.77 | 6.01 | 4.22 | 5 or less | missed at ss at the preset and at every corner while tracking settles, pending |
| spur | loop.spur_dbc | extracted ring, run lock, delay code preset on the injection's null (not where calibration holds it) | −50.27 | −52.41 | −52.83 | −32 or less | met |
| spur_stretch | loop.spur_dbc | extracted ring, run lock, delay code preset on the injection's null (not where calibration holds it) | −50.27 | −52.41 | −52.83 | −35 or less | met at the preset only, missed at tt after calibration |
| timing_error | loop.timing_error_ps | extracted ring, run lock, delay code preset on the injection's null (not where calibration holds it) | −1.80 | −0.53 | −2.63 | printed | stretch |
| power | loop.power_mw | extracted ring, run lock | 2.09 | | | 10 or less at tt | met, analog blocks only |
| model_agreement | loop.model_error_pct | model against extracted ring, run step | 6.60 | 7.54 | 5.90 | 20 or less | met |
| lock_time | model.lock_time_us | model | 11.98 | 12.30 | 14.06 | 20 or less | met |
| relock_time | model.relock_time_us | model | 2.016 | 2.016 | 2.016 | 3 or less | met |
| phase_margin | model.pm_deg | model | 56.91 | 58.31 | 56.69 | 50 or more | met |
| bandwidth_low | model.bw_min_mhz | model | 1.722 | 1.390 | 1.515 | 1 or more | met |
| bandwidth_high | model.bw_max_mhz | model | 4.228 | 3.221 | 4.840 | 5 or less | met |
| logic_bench | logic.failures | RTL around the model | 0 | | | 0 | met |
| null_gap (project) | inject.null_gap_steps, worst of N = 12, 16, 18 | extracted ring | 4.15 | 5.86 | 8.32 | 1 or less | missed, pending |
| inject_delta (project) | inject.delta, N = 16's band | extracted ring | 0.631 | 0.377 | 0.730 | 0.4 to 0.6 | missed, pending |
| detector_kick (project) | kick.kick_size_ps | extracted ring | 0.25 | 0.39 | 0.09 | 2 or less | met |
| detector_offset (project) | bbpd_mismatch.offset_mv, sigma of 8 samples | schematic, mismatch | 36.98 | 38.0 | 36.4 | 20 or less | missed, pending (ss and ff from design runs) |
| fine_step_ss (project) | delayline.fine_max_ps | schematic | | 8.17 | | 9 or less at ss | met |
| line_transistors (project) | delayline.transistors | netlist | | 188 | | 190 or less | met |
| divider_ratios (project) | divider.n_wrong at 1.1 times band 0's top | extracted ring | 0 | 0 | 0 | 0 | met |
| loop_count (project) | loop.iteration_transistors_m | extracted ring, every session | 126.5 | 123.2 | 145.8 | 100 or less | missed, pending |
| loop_deck (project) | loop.deck_transistors | extracted ring, fingers merged | 643 | 643 | 643 | 650 or less | met |
| (printed) | ring.band_settle_cycles, band 15 to band 0 | extracted ring | 80 | 80 | 80 | | printed |
| (printed) | ring.area_um2, ring.wiring_fF (ring.toml) | layout | 2165.2 um², 282.9 fF | | | | printed |
| jitter | model.jitter_ps | estimate, extracted ring, model bench at tt (run on 3511fd4) | 9.34 | | | 10 or less at tt | met |
| jitter_stretch | model.jitter_ps | estimate, extracted ring (run on 3511fd4) | 9.34 | | | 7 or less | stretch, missed |
| (printed) | model.ring_pn_1mhz_dbc, model.ring_fom_dbc, free-running | estimate, extracted ring (run on 3511fd4) | −75.0 dBc/Hz, −135.8 dBc/Hz | | | | printed |
| duty, flow rows | | | | | | | not built |

The ring is 62.2 by 34.8 um. Its largest band step is 7.51, 7.84 and 6.72% at
tt, ss and ff, and 8.70% at the worst of the four crossings (Corner
crossings), and its Kvco at the 1 GHz band is 590, 493 and 626 MHz/V.
signoff/ring.toml simulates Magic's extraction as signoff writes it, with
every finger its own device, beside the bias and output buffer as schematics,
in `benches/ring_top.sp`, which runs band 0 at VDD − 0.4 V alone and agrees
with the ring bench's top point on the same netlist within 0.06%.
signoff/pll.toml simulates `build/pex/ring.spice`, the same extraction with
its parallel fingers merged into one instance with m and its couplings under
0.1 fF moved to vss at both ends, which signoff matches against the schematic
before each run (Design failures, Every finger a device in the loop deck, and
Small couplings at a 10 ps step).

The loop bench fits every block at the corner and sets its presets from the
fit: the band and vctrl from the fitted ring, the delay code from the fitted
injection null and delay line. It then runs prerolls of the whole loop with the
pump and injection off until the last fb cycle is within 0.1 MHz of 16 ns
(three prerolls at tt and ff, four at ss). The band switch nodes start where
the operating point and their keepers put them. Every preroll after the first holds one
reference edge on an fb edge and the control logic in reset, so that its last
cycle carries the detector's sample and the logic's time steps as a locked
cycle does. The last preroll's own pulse, timed against the crossing that the
quiet ring would have made, then moves the delay code onto the injection's
null. The aim counts the offset at which the pfd and pump net no charge,
fitted with ref through the loop's receiver and fb from a copy of the
divider's output stage, and the delay line's slower first edge after the
operating point, measured in one short session. Two whole-loop runs on
transistors then go side by side, each resuming from the last preroll's node
voltages 3 ns before its next reference edge. Run lock starts 200 ps from the
reference with injection on and the logic in TRACK through d_cosim, settles
for 8 cycles, and measures lock, drift, spur and power over 16 cycles and the
timing error, from the injection's null fitted in the same run, on one
blanked cycle. Run step starts aligned with injection off, steps the reference
phase 200 ps early and compares 10 cycles of response with the model fitted in
the same bench run. The serializer's 100 fF loads `out` in both, and each
logic line reaches its gates through one kit inverter. The presets at tt were
band 7, vctrl 0.9629 V, Icp 31.3 uA up and 30.9 uA down through the pfd, a
pump offset of −11.3 ps, a line 26.5 ps faster after its first edge and delay
code 9/26. The detector voted late on 26 of 26 decisions at tt and ss and 24
of 26 at ff, and tracking moved the fine code from 26 to 28 at tt, from 33 to
35 at ss and from 36 to 37 at ff, after which the pulse sat 1.80 ps early of
the injection's null at tt. These spur, timing-error and drift figures are the
preset's. Tracking walks the code on from there, and once it settles the spur
and the timing error are higher. At the preset, lock_drift misses at ss
(6.01 ps against 5). It follows where those steps fall in the 16-cycle window,
and the row is listed in `signoff/pending`.

The model rows come from the `model` bench, which fits every block at the corner
and closes both loops around the logic in Icarus: lock time is the worst over
N = 12, 16 and 18, relock the worst over eight return phases after a 2 us and a
100 us absence, and margin and bandwidth the worst over N = 12 to 18. Lock
time counts to `locked`, which rises as TRACK starts, before tracking has moved
the delay code from CAL's code to where it settles. The pump's currents are
fitted with the pfd driving it, over errors of up to 250 ps, and the model's
ring follows vctrl through its fitted control pole and is held flat beyond the
points fitted at 0.4 V and VDD − 0.4 V. For N of 14 or less the logic cuts
the pump current to three quarters, so the widest closed-loop bandwidth at ff
is 4.84 MHz at N = 15, with the full current, and N = 12 there gives 2.42 MHz. The lock testbench writes N two reference cycles
after the reset's release, and the bench refuses a lock at another ratio than
the one written.

The jitter row is an estimate that the model bench makes at tt from `.noise`
and the ring's impulse sensitivity on the drawn ring's extraction, with the
loop and realignment transfers of the model fitted in the same run (Real-number
model, Jitter estimate). In the sign-off run on 3511fd4 it is 9.34 ps, and
9.22 ps of it comes from the
bias and mirrors that every stage shares, against 2.0 ps in the budget, so the
stretch of 7 ps is missed (Design failures, "Shared bias noise over its
budget"). The ring's own devices give 1.18 ps, the pump and loop resistor
0.65 ps, the delay line and pulse generator 0.57 ps and the reference, with
an assumed floor of −150 dBc/Hz, 0.42 ps.

![Ring tuning at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

![Phase noise by source at tt](doc/phase_noise_tt.png)

![Drawn ring](doc/ring_layout.png)

The tuning and lock plots are drawn by `doc/plots.py` from the ring and loop
runs at tt of the sign-off run above (extracted ring), the phase-noise plot by
the same script from the model bench at tt of the sign-off run on 3511fd4
(estimate, extracted ring), and the layout by
`doc/ring_layout.py` from `build/gds/ring.gds`. The lock plot starts where run
lock resumes from the last preroll, 3 ns before its first reference edge.

## Use

Two commands set up and run everything on a fresh machine, from the project's
root:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages and the project's `lowland` package, draws and extracts the ring, then runs the whole transistor loop at tt, locked with injection on and the control logic tracking (`signoff sim signoff/pll.toml loop --corner tt`) |
| `make test` | installs the same and runs the tests (`python3 -m pytest -q tests`) |

`make loop` prints the loop's figures at tt and then ends in make's `Error 1`,
because `signoff sim` exits nonzero while any row that it runs misses. At tt
the one row of the loop bench that misses is loop_count (126.5 million
iteration-transistors against 100, listed in `signoff/pending`), so that end
is expected and does not mean a broken set-up.

The `lowland` package holds the deck machinery that every bench and model
script imports: the ngspice session, the whole-loop deck and its presets, the
block fits, the model's runs and the measurements. `make deps` installs it in
development mode into the user's site, so each checkout with its own HOME uses
its own copy.

Other targets: `make ring` and the other block names run one block bench at tt
(`CORNER=ss` for another corner, and `make divider` also searches for the
divider's highest rate), `make inject` the injection null sweep,
`make model` the model bench, `make model-params` the parameter sets that the
logic bench reads (the model bench's fit at tt, ss and ff), `make logic` the
logic's self-checking bench, `make signoff` the whole sign-off, `make crossings`
every block bench at the corner crossings (Corner crossings),
`make plots` redraws the figures in `doc/` from the last ring and loop runs at
tt, `make kick` runs the detector's kick bench, and `make bbpd_mismatch` the
detector's offset over eight mismatch samples. `make gds` draws the ring into
`build/gds/ring.gds`, `make pex` extracts it and merges its parallel fingers
into `build/pex/ring.spice` (every bench target runs it first),
`make ring-layout` redraws `doc/ring_layout.png` from the GDS, and
`make loop-converge` runs the loop bench at tt at sign-off's time step and at
a finer one side by side and prints each figure's change.

The project needs the `signoff` command, which runs every bench at the
typical, slow and fast corners and holds each figure to the specification. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`. CI
(`.ci/run`) installs what it uses, runs the tests, draws and extracts the ring
from its script (`make pex`), runs `signoff run signoff/ring.toml` and then
`signoff run signoff/pll.toml`, each ending in its own verdict line, and prints
`signoff/pending` and its own CPU and wall time. On a clean clone of 3511fd4
with an empty HOME it passed 569 tests, ended `SIGNOFF PASS` for the ring (DRC
in both decks, LVS, range_high_drawn and the missing-contact fault caught) and
`SIGNOFF OPEN` for the loop (faults 3 of 3), in 90.1 CPU minutes and 21 minutes
of wall time on six of the machine's eight cores, within 165. A second clean
clone on the other two cores (`taskset -c 0,1 bash .ci/run`), started at the
same time and so beside the first for its first 21 minutes, ended the same way
with an identical table of figures and took 87.3 CPU minutes and 45 minutes of
wall time, within the 90 minutes that two cores allow. Every figure of the
table above other than the jitter rows was the same as in the run on c6fa5d4,
which took 58.4 CPU minutes on six cores. The machine was slower on the day of
the run on 3511fd4: the loop bench at tt took 10.0 CPU minutes for the same
counts against 6.5, and the model bench at tt took 5.4 against 2.0, of which
the jitter estimate is about 2. On the machine of the earlier README runs,
which ran the loop bench 2.45 times as slowly as the one of the run on
c6fa5d4, the same CI would take about 150 CPU minutes. That machine was not
available, so this figure is an estimate. A later commit shares the session code
between the transient and `.noise` decks. A clean clone of aeed8bc ran `bash
.ci/run` alone on all eight cores with an empty HOME, passed 569 tests, ended
the same way with an identical table of figures and took 76.2 CPU minutes and
14 minutes of wall time. The commits after it change only documents and one
comment. A clean clone of cbe18d5 ran `taskset -c 0,1 bash .ci/run` alone with
an empty HOME, passed 569 tests, ended the same way with every figure of the
table above and took 112.2 CPU minutes and 57 minutes of wall time. That is over
the 90 CPU minutes that two cores allow, for the same counts: the loop bench at
tt took 13.7 CPU minutes against 10.0 in the run on 3511fd4. The commit after
cbe18d5 changes only this README (CI was not run again).

## Cost

The loop bench counts its cost in ngspice's own figures, which are the same on
every machine: the Newton iterations of every session, operating points
included, and its time points, from `rusage all`, times the transistors of the
session's deck. It prints one line a session and the sum at the corner
(`loop.iteration_transistors_m`), and the whole-loop deck's transistors
(`loop.deck_transistors`, 643 with the 16-tap delay line, the 104-transistor
pfd, the ring's 12 band keepers and the drawn ring's fingers merged). In the
sign-off run above:

| figure | tt | ss | ff |
|---|---|---|---|
| lock run, iterations / time points | 85,973 / 21,080 | 82,951 / 21,115 | 94,933 / 21,826 |
| step run, iterations / time points | 37,570 / 9,237 | 36,273 / 9,214 | 41,804 / 9,572 |
| lock run, million iteration-transistors | 55.3 | 53.3 | 61.0 |
| step run | 24.2 | 23.3 | 26.9 |
| prerolls (three) | 16.1 | 16.8 | 23.4 |
| block fits and the line's first-edge session (ten sessions) | 31.0 | 29.7 | 34.5 |
| sum, against 100 | 126.5 | 123.2 | 145.8 |
| CPU minutes of the bench, on this machine beside the other benches | 6.5 | 6.4 | 7.0 |

Every session solves with KLU, which takes about two thirds of the default
solver's time on these decks. The sessions after the first preroll start
their operating point from its state, and the lock and step runs resume from
the last preroll's state instead of running the preroll again. ngspice lowers
the truncation tolerance trtol from 7 to 1 in any deck with an XSPICE
instance, so the decks set xtrtol to 7, ngspice's own tolerance for decks
without one. The loop bench's injection fit sweeps only the errors near the
null. The largest time step of 20 ps then binds in the lock run, so the count
stays over its budget until the settling moves to a behavioural run, as the
specification's two-run scheme allows.

The loop's figures were checked against the time step by `make
loop-converge`, which runs the loop bench at tt twice side by side, once on
sign-off's deck and once with every session's step halved and trtol 1 (10 ps
in the lock and step runs). On ab2cb90, whose netlists are those of the
sign-off run above:

| figure | 20 ps, xtrtol 7 | 10 ps, trtol 1 |
|---|---|---|
| lock_error | 11.03 ps | 8.73 ps |
| lock_drift | 2.77 ps | 4.03 ps |
| spur | −50.27 dBc | −56.81 dBc |
| timing error | −1.80 ps | 1.76 ps |
| model error | 6.60% | 5.48% |
| preset delay code | 9/26 | 9/29 |
| lock run, iterations / time points | 85,973 / 21,080 | 154,345 / 44,356 |
| step run, iterations / time points | 37,570 / 9,237 | 67,668 / 19,423 |
| million iteration-transistors, every session | 126.5 | 227.3 |
| CPU minutes of the bench | 5.4 | 9.5 |

No row's verdict differs between the two, so sign-off keeps the 20 ps deck
(Design failures, Figures that hang on the time step).

Outside the loop bench, sign-off runs the ring bench's band change for 500
cycles of band 0 at a 5 ps step and the divider's ratios at 1.1 times band 0
without its search for the highest rate, which `make divider` adds. The drawn
ring's own configuration measures only band 0's top, the one figure its row
needs, which took about 10 CPU seconds for the three corners against about 14 CPU
minutes for the whole ring bench on the unmerged extraction (design runs on
c6fa5d4 and the clean-clone run on f3b8de6).

The jitter estimate in the model bench at tt counts its sessions the same way
and prints one line a session: 16.3 million iteration-transistors against its
budget of 20, of which 11.5 million are the kick transient (sign-off run on
3511fd4). Its `.noise` sessions solve without KLU, which breaks `.noise`.

## Corners

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 °C | typical |
| ss | ss | 1.71 V | 125 °C | high |
| ff | ff | 1.89 V | −40 °C | low |

## Files

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a block, and `pll.spice`, the loop |
| `layout/` | `ring.tcl`, the Magic script that draws the ring |
| `benches/` | a deck for each block, `ring.sp` for the tuning rows and the settling after a band change (read by `ring_settle.py`), `bbpd_mismatch.sp` for the detector's offset over mismatch, `ring_top.sp` for the drawn ring's band 0 alone, `loop.py` for the closed loop with the logic's d_cosim wrapper, `converge.py` for the convergence run's comparison, `inject.py` for the injection nulls in three bands, `kick.py` for the detector's kick, `logic.py` for the logic bench and the crossings configuration |
| `rtl/` | the control logic and its testbenches |
| `model/` | the real-number model, its testbenches, the model bench, the jitter estimate and the generator of the parameter sets in `tests/cases/` |
| `lowland/` | the package: ngspice sessions, deck text and presets, the merge of an extraction's parallel fingers, the corner's netlist, the block fits, the model's margin, bandwidth and runs, the open-loop decks, the logic and kick benches' cases and decks, the jitter estimate's pieces (impulse sensitivity, `.noise` sessions, edge paths, phase-noise transfers), and the measurements (lock error, spur, timing error, power, model comparison, nulls, gain, kick and counts) |
| `tests/` | tests of the measurements, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the loop (`pll.toml`) and of the drawn ring (`ring.toml`), the locked limits and the pending list |
| `doc/` | the design review, the design failures, the logic's reference, the crossings, plots and their generators (`plots.py`, `ring_layout.py`) |
