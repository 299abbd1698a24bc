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

All figures come from schematic simulations (ngspice 45, sky130A models); none
is from a model or an extracted layout yet.

RESULTS_TABLE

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
