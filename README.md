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
wire loads. `circuits/pll.spice` wires them into the loop. The control logic,
the real-number model, the duty-cycle corrector and the drawn ring are not built
yet; `signoff/pending` lists them with every row that is not met.

## Results

The figures below come from one `signoff run signoff/pll.toml` on these
sources, all schematic (ngspice 45, sky130A models). None is from a model or
an extracted layout yet. Loop figures are from the closed transistor loop with
injection on, started from preset band, vctrl and delay codes.

| row | figure | tt | ss | ff | limit | state |
|---|---|---|---|---|---|---|
| range_low | ring.fmin_mhz | 478.7 | 349.6 | 656.7 | 750 or less | met |
| range_high | ring.fmax_mhz | 1772 | 1318 | 2326 | 1125 or more | met |
| band_overlap | ring.overlap_pct | 79.4 | 73.7 | 85.3 | 10 or more | met |
| lock_typical, lock | loop.lock_error_ps | 11.8 | 46.1 | 20.6 | 100 or less | met |
| lock_hold | loop.lock_drift_ps | 7.08 | 0.95 | 1.55 | 5 or less | open |
| spur | loop.spur_dbc | -33.3 | -30.8 | -33.9 | -32 or less | open |
| timing_error | loop.timing_error_ps | 4.6 | 20.5 | 26.4 | printed | stretch |
| power | loop.power_mw | 1.89 | | | 10 or less at tt | met, analog blocks only |

The loop's presets at tt were band 6, vctrl 0.893 V (Kvco 553 MHz/V), Icp 30.3 uA
up and 30.1 uA down, and delay code 12/17. The loop bench took 31.2, 31.0 and
35.7 CPU minutes at tt, ss and ff, against the plan's 20. The delay line alone
is 388 devices and every time point of the whole loop costs about 20 ms, so the
settling window is 0.45 us and the three corners run side by side under
`signoff`. Rows not listed here (the model's, the corrector's and the logic's)
are not built and stand in `signoff/pending`.

![Ring tuning at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

Both plots are drawn by `doc/plots.py` from the ring and loop runs at tt of the
same sign-off run.

## Use

Two commands set up and run everything on a fresh machine, from the project's
root:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages, then runs the whole transistor loop at tt, locked with injection on (`signoff sim signoff/pll.toml loop --corner tt`) |
| `make test` | installs the Python packages and runs the measurement tests (`python3 -m pytest -q tests`) |

Other targets: `make ring` and the other block names run one block bench at tt
(`CORNER=ss` for another corner), `make signoff` runs the whole sign-off,
`make loop-standin` closes the loop on the behavioural stand-ins in
`benches/standins.spice`, and `make plots` redraws the figures in `doc/` from
the last ring and loop runs at tt.

The project needs the `signoff` command, which runs every bench at the
typical, slow and fast corners and holds each figure to the specification. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`. CI
(`.ci/run`) installs what it uses, runs the tests and the whole sign-off, and
prints `signoff/pending`.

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
| `benches/` | a deck for each block, `ring.sp` for the tuning rows, `loop.py` for the closed loop, and the behavioural stand-ins |
| `lowland/` | the loop's measurements (lock error, spur, timing error, power) |
| `tests/` | tests of the measurements, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, the design failures, plots and their generator |
