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
 ref ──┬──────────────────► pfd ──up/dn──► chargepump ──► loopfilter ──vctrl──► ring ──tap──► outbuf ──► out
       │                     ▲ fb                                               ▲  │ a, b       │
       │                     └──────────────── divider (n4..n0) ◄───────────────┼──┼────────────┘
       └──► delayline (coarse, fine) ──dref──► pulsegen (inj_en) ──inj──────────┘  │
                                                  └── sample ──► bbpd ◄────────────┘
                                                                  └── late
```

Every block is a hand-written SPICE subcircuit of kit devices in `circuits/`,
with the reason for each size beside the device, junction areas and estimated
wire loads. `circuits/pll.spice` wires them into the loop. The control logic in
`rtl/` is synthesisable SystemVerilog: it searches the band, waits for lock,
calibrates the injection delay, tracks drift and relocks on its stored codes
(`doc/logic.rst`). The real-number model in `model/` closes both loops around
that logic with parameters fitted to the blocks at each corner. The duty-cycle
corrector, the drawn ring, the jitter estimate, the logic's flow and the
16-tap delay line are not built yet; `signoff/pending` lists them with every
row that is not met and every repair of the last design review that is still
open.

## Results

The figures below come from one `signoff run signoff/pll.toml` on these
sources (ngspice 45, sky130A models, Icarus Verilog 13, Verilator for the
logic in the transistor loop). The source column says whether a figure comes
from the schematic or from the model fitted to the schematic in the same
bench run. None is from an extracted layout yet.

| row | figure | source | tt | ss | ff | limit | state |
|---|---|---|---|---|---|---|---|
| range_low | ring.fmin_mhz | schematic | 478.7 | 349.6 | 656.7 | 750 or less | met |
| range_high | ring.fmax_mhz | schematic | 1772 | 1318 | 2326 | 1125 or more | met |
| band_overlap | ring.overlap_pct | schematic | 79.4 | 73.7 | 85.3 | 10 or more | met |
| lock_typical, lock | loop.lock_error_ps | schematic, run lock | 20.49 | 23.62 | 17.92 | 100 or less | met |
| lock_hold | loop.lock_drift_ps | schematic, run lock | 3.66 | 1.49 | 3.46 | 5 or less | met |
| spur | loop.spur_dbc | schematic, run lock | −36.78 | −33.39 | −41.68 | −32 or less | met |
| spur_stretch | loop.spur_dbc | schematic, run lock | −36.78 | −33.39 | −41.68 | −35 or less | stretch, missed at ss |
| timing_error | loop.timing_error_ps | schematic, run lock | 24.09 | 57.59 | 12.73 | printed | stretch |
| power | loop.power_mw | schematic, run lock | 2.241 | | | 10 or less at tt | met, analog blocks only |
| model_agreement | loop.model_error_pct | model against schematic, run step | 16.83 | 20.94 | 13.65 | 20 or less | missed at ss, pending |
| lock_time | model.lock_time_us | model | 12.89 | 12.38 | 14.19 | 20 or less | met |
| relock_time | model.relock_time_us | model | 1.504 | 1.760 | 2.016 | 3 or less | met |
| phase_margin | model.pm_deg | model | 57.24 | 60.14 | 56.35 | 50 or more | met |
| bandwidth_low | model.bw_min_mhz | model | 1.725 | 1.136 | 2.085 | 1 or more | met |
| bandwidth_high | model.bw_max_mhz | model | 3.970 | 2.469 | 4.576 | 5 or less | met |
| logic_bench | logic.failures | RTL around the model | 0 | | | 0 | met |
| null_gap (project) | inject.null_gap_steps | schematic | 0.22 | 0.71 | 0.01 | 1 or less | met |
| jitter, duty, flow rows | | | | | | | not built |

The loop bench fits every block at the corner and sets its presets from the
fit: the band and vctrl from the fitted ring, the delay code from the fitted
injection null and delay line. It then runs prerolls of the whole loop with the
pump and injection off until the last fb cycle is within 0.1 MHz of 16 ns
(three prerolls at each corner). Every preroll after the first holds one
reference edge on an fb edge and the control logic in reset, so that its last
cycle carries the detector's sample and the logic's time steps as a locked
cycle does. The last preroll's own pulse, timed against the crossing that the
quiet ring would have made, then moves the delay code onto the injection's
null, counting the offset at which the fitted pfd and pump net no charge. Two
whole-loop runs on transistors then go side by side, each resuming from the
last preroll's node voltages 3 ns before its next reference edge. Run lock
starts 200 ps from the reference with injection on and the logic in TRACK
through d_cosim, settles for 8 cycles, and measures lock, drift, spur and power
over 16 cycles and the timing error on one blanked cycle. Run step starts
aligned with injection off, steps the reference phase 200 ps early and compares
10 cycles of response with the model fitted in the same bench run. The
serializer's 100 fF loads `out` in both, and each logic line reaches its gates
through one kit inverter. The presets at tt were band 6, vctrl 0.8934 V, Icp
31.5 uA up and 30.8 uA down through the pfd, a pump offset of −9.1 ps and delay
code 16/14. The model comparison still misses at ss, is listed with its three
attempts, and `doc/failures.rst` says what was seen.

The model rows come from the `model` bench, which fits every block at the corner
and closes both loops around the logic in Icarus: lock time is the worst over
N = 12, 16 and 18, relock the worst over eight return phases after a 2 us and a
100 us absence, and margin and bandwidth the worst over N = 12 to 18. The
pump's currents are fitted with the pfd driving it, over errors of up to
250 ps, and the model's ring follows vctrl through its fitted control pole. For
N of 14 or less the logic cuts the pump current to three quarters, which holds
the widest closed-loop bandwidth at ff (N = 12) to 4.58 MHz.

![Ring tuning at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

Both plots are drawn by `doc/plots.py` from the ring and loop runs at tt of a
sign-off run on these ring and loop sources (schematic). The first point of the
lock plot is the preroll's reference edge, set on an fb edge with the pump off.

## Use

Two commands set up and run everything on a fresh machine, from the project's
root:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages, then runs the whole transistor loop at tt, locked with injection on and the control logic tracking (`signoff sim signoff/pll.toml loop --corner tt`) |
| `make test` | installs the Python packages and runs the measurement tests (`python3 -m pytest -q tests`) |

Other targets: `make ring` and the other block names run one block bench at tt
(`CORNER=ss` for another corner), `make inject` the injection null sweep,
`make model` the model bench, `make model-params` the parameter sets that the
logic bench reads (the model bench's fit at tt, ss and ff), `make logic` the
logic's self-checking bench, `make signoff` the whole sign-off, `make crossings`
every block bench at the corner crossings (`doc/crossings.rst`), and
`make plots` redraws the figures in `doc/` from the last ring and loop runs at
tt. `make loop-standin` was meant to
close the loop on the behavioural stand-ins in `benches/standins.spice`; it
stops in the fit, because the stand-in ring has no settling to time, which is
listed in `signoff/pending`.

The project needs the `signoff` command, which runs every bench at the
typical, slow and fast corners and holds each figure to the specification. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`. CI
(`.ci/run`) installs what it uses, runs the tests and the whole sign-off, and
prints `signoff/pending` and its own CPU and wall time. On a clean clone of
6d28b5b with an empty HOME it passed 214 tests and ended `SIGNOFF OPEN` (spec
15 of 21, faults 3 of 3) in 211.4 CPU minutes and 53 minutes of wall time on 8
cores, over the plan's 150 and 45 (listed as ci-budget). The commit after it
changes only the README, `doc/` and the text of rows in `signoff/pending`.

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
| `benches/` | a deck for each block, `ring.sp` for the tuning rows, `loop.py` for the closed loop with the logic's d_cosim wrapper, `inject.py` for the injection null, `logic.py` for the logic bench, the crossings configuration and the behavioural stand-ins |
| `rtl/` | the control logic and its testbenches |
| `model/` | the real-number model, its fit, the loop's margin and bandwidth, the model bench and the generator of the parameter sets in `tests/cases/` |
| `lowland/` | the loop's and the injection's measurements (lock error, spur, timing error, power, model comparison, nulls and gain) and a deck's transistor and iteration counts |
| `tests/` | tests of the measurements, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, the design failures, the logic's reference, the crossings, plots and their generator |
