Corner crossings
================

The three sign-off corners pair the slow process with a hot die and low supply,
and the fast process with a cold die and high supply, while the resistors and
capacitors follow the process. The specification's ranges (1.71 to 1.89 V, −40 to
125 °C) also allow a slow cold die, a fast hot die at low supply, and the kit's
resistor and capacitor corners against typical transistors. Before the corners
count as closed, every block's own testbench runs once at these four crossings,
outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.71 V
     - −40 °C
     - high
   * - ff_hot
     - ff
     - 1.71 V
     - 125 °C
     - low
   * - tt_rc_high
     - tt
     - 1.80 V
     - 27 °C
     - high
   * - tt_rc_low
     - tt
     - 1.80 V
     - 27 °C
     - low

``make crossings`` runs them. The configuration ``benches/crossings.toml``
includes ``signoff/pll.toml``, so it uses the same benches and cells, and adds the
four crossings as corners. It lives outside ``signoff/`` because CI runs every
configuration there. Each block runs with ``signoff sim`` at all four crossings,
two at a time, into its own folder ``build/crossings/BLOCK``. The pulse generator
and the detector run last.

Every figure below is from the schematic (ngspice 45, sky130A models), from the
``make crossings`` run on the cells listed under Revisions. None is from the model
or an extracted layout. The budgets are the plan's, for the typical corner unless
the plan names another.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 11 11 44 20 14

   * - Block
     - Crossing
     - Figures
     - Budget
     - Works
   * - bias
     - ss_cold
     - unit 8.76 uA, 0.082 mW, start 0.28 us
     - 20 uA branches (two units), 0.15 mW
     - yes
   * -
     - ff_hot
     - unit 10.46 uA, 0.097 mW, start 0.18 us, 0.29 uA powered down
     -
     - yes
   * -
     - tt_rc_high
     - unit 8.91 uA, 0.088 mW, start 0.30 us
     -
     - yes
   * -
     - tt_rc_low
     - unit 11.84 uA, 0.116 mW, start 0.15 us
     -
     - yes
   * - pfd
     - ss_cold
     - reset 342 ps, output pair skew 30.2 ps, transfer 210.6 ps at 200 ps,
       `near` 1 at 100 ps and 0 at 300 ps, `miss` 0 in lock, with fb 12% and
       33% fast (4 and 10 slips) and with a reference edge within 30 ps of an
       fb edge before a slip, `miss` 2.02 fb cycles after the first missing
       reference edge and cleared by the first fb edge after its return,
       0.036 mW
     - reset 150 ps or more at ff, `near` under about 200 ps, 0.1 mW
     - yes
   * -
     - ff_hot
     - reset 249 ps, skew 11.7 ps, transfer 207.5 ps, `near` and `miss` as at
       ss_cold, `miss` after 2.01 cycles, 0.044 mW
     -
     - yes
   * -
     - tt_rc_high
     - reset 260 ps, skew 4.0 ps, transfer 207.6 ps, `near` and `miss` as at
       ss_cold, `miss` after 2.01 cycles, 0.042 mW
     -
     - yes
   * -
     - tt_rc_low
     - reset 259 ps, skew 3.9 ps, transfer 207.9 ps, `near` and `miss` as at
       ss_cold, `miss` after 2.01 cycles, 0.042 mW
     -
     - yes
   * - chargepump
     - ss_cold
     - Icp 26.1 uA up, 26.3 uA down, mismatch 1.38% from 0.4 V to VDD − 0.4 V,
       Icp·R/VDD 0.219, charge 116% of Icp times the pulse width, 0.126 mW
     - Icp 30 uA, mismatch 5% or less, 0.3 mW
     - yes
   * -
     - ff_hot
     - Icp 31.4 and 31.2 uA, mismatch 1.22%, Icp·R/VDD 0.217, charge 101%,
       0.164 mW
     -
     - yes
   * -
     - tt_rc_high
     - Icp 26.6 and 26.5 uA, mismatch 1.05%, Icp·R/VDD 0.219, charge 109%,
       0.146 mW
     -
     - yes
   * -
     - tt_rc_low
     - Icp 35.5 and 35.4 uA, mismatch 1.37%, Icp·R/VDD 0.218, charge 107%,
       0.192 mW
     -
     - yes
   * - loopfilter
     - ss_cold
     - R 14.27 kΩ, C1 33.5 pF, C2 1.46 pF, zero 333 kHz
     - R 13 kΩ, C1 30 pF, C2 1.3 pF
     - yes
   * -
     - ff_hot
     - R 11.85 kΩ, C1 26.7 pF, C2 1.15 pF, zero 504 kHz
     -
     - yes
   * -
     - tt_rc_high
     - R 14.80 kΩ, C1 33.5 pF, C2 1.46 pF, zero 321 kHz
     -
     - yes
   * -
     - tt_rc_low
     - R 11.09 kΩ, C1 26.7 pF, C2 1.15 pF, zero 539 kHz
     -
     - yes
   * - ring
     - ss_cold
     - 310 to 1247 MHz, overlap 83.3%, band step 8.70%, Kvco 603 MHz/V at
       1 GHz (band 0), 0.54 mW, settled 58 cycles after a change from band 15
       to band 0
     - 0.70 to 1.20 GHz, Kvco 350 to 650 MHz/V, band step 9% or less, 1.3 mW
     - yes
   * -
     - ff_hot
     - 706 to 2235 MHz, overlap 83.3%, band step 6.25%, Kvco 572 MHz/V
       (band 13), 0.88 mW, settled in 97 cycles
     -
     - yes
   * -
     - tt_rc_high
     - 374 to 1650 MHz, overlap 82.1%, band step 8.63%, Kvco 582 MHz/V
       (band 4), 0.77 mW, settled in 85 cycles
     -
     - yes
   * -
     - tt_rc_low
     - 642 to 1981 MHz, overlap 86.2%, band step 6.92%, Kvco 556 MHz/V
       (band 10), 0.87 mW, settled in 73 cycles
     -
     - yes
   * - delayline
     - ss_cold
     - range 3.63 ns, tap 117 ps, fine step 7.99 ps, fine span 2.13 taps,
       longest delay 5.50 ns rising and 6.30 ns falling, 0.170 mW
     - range 2.0 ns or more at ff, fine step 9 ps or less at ss, fine span two
       taps or more
     - yes
   * -
     - ff_hot
     - range 2.41 ns, tap 78 ps, fine step 6.13 ps, fine span 2.48 taps,
       0.197 mW
     -
     - yes
   * -
     - tt_rc_high
     - range 2.61 ns, tap 84 ps, fine step 6.58 ps, fine span 2.45 taps,
       0.197 mW
     -
     - yes
   * -
     - tt_rc_low
     - as at tt_rc_high, since the line holds no kit resistor or capacitor
     -
     - yes
   * - divider
     - ss_cold
     - every N from 12 to 18 right at 1373 MHz (band 0 1248 MHz), highest
       1997 MHz, 0.146 mW
     - every N right at 1.1 times band 0's top, 0.8 mW
     - yes
   * -
     - ff_hot
     - every N right at 2468 MHz (band 0 2243 MHz), highest 3365 MHz,
       0.163 mW
     -
     - yes
   * -
     - tt_rc_high
     - every N right at 1820 MHz (band 0 1654 MHz), highest 2977 MHz,
       0.170 mW
     -
     - yes
   * -
     - tt_rc_low
     - every N right at 2183 MHz (band 0 1985 MHz), highest 2977 MHz,
       0.170 mW
     -
     - yes
   * - outbuf
     - ss_cold
     - rise 96 ps, fall 63 ps, duty 50.3% from 47.6% in, delay 257 ps, 0.47 mW
     - 1.0 mW
     - yes
   * -
     - ff_hot
     - rise 70 ps, fall 65 ps, duty 50.1% from 51.2% in, delay 193 ps, 0.50 mW
     -
     - yes
   * -
     - tt_rc_high
     - rise 73 ps, fall 60 ps, duty 49.8% from 50.0% in, delay 201 ps, 0.53 mW
     -
     - yes
   * -
     - tt_rc_low
     - as at tt_rc_high
     -
     - yes
   * - pulsegen
     - ss_cold
     - width 329.4 ps at the switch gate, sample 257 ps ahead of the centre and
       1.96 ns wide, 0.036 mW
     - width 200 to 330 ps
     - yes, 0.6 ps inside
   * -
     - ff_hot
     - width 224.7 ps, sample 178 ps ahead and 2.07 ns wide, 0.050 mW
     -
     - yes
   * -
     - tt_rc_high
     - width 241.4 ps, sample 189 ps ahead and 1.77 ns wide, 0.044 mW
     -
     - yes
   * -
     - tt_rc_low
     - as at tt_rc_high
     -
     - yes
   * - bbpd
     - ss_cold
     - offset 0.07 mV, sample 81.8 ps ahead of the crossing at the null, clock
       to output 823 ps
     - offset under 20 mV and 1 ps
     - yes
   * -
     - ff_hot
     - offset −0.23 mV, 70.7 ps ahead, clock to output 328 ps
     -
     - yes
   * -
     - tt_rc_high
     - offset −0.10 mV, 68.4 ps ahead, clock to output 458 ps
     -
     - yes
   * -
     - tt_rc_low
     - as at tt_rc_high
     -
     - yes

Findings
--------

The ring's largest band step was 10.9% at ss_cold and 10.4% at tt_rc_high
against the plan's 9% before the ring was resized, because the step followed the
band bank's MIM capacitors and the ring current that res_high_po sets through
the bias. The drawn ring's bank was trimmed again against its extraction at all
seven corners, with a fixed plate on each node, and its largest step is now
8.70% at ss_cold and 8.63% at tt_rc_high (Design failures, Band steps on the
extracted ring). Band 0's top at ss_cold is 1247 MHz, 7% below its 1343 MHz
at ss, and the extracted ring settles more slowly after a band change than the
schematic with the floorplan's estimates did (58 to 97 cycles against 13 to
21), because its switch nodes carry more capacitance.

The pulse generator's width at ss_cold (329.4 ps) sits 0.6 ps inside the plan's
330 ps, against 301.4 ps at ss (``signoff sim signoff/pll.toml pulsegen bbpd
--corner tt,ss,ff`` on the same cells), because the width delay is slowest on a
cold slow die. The detector's clock to output grows from 544 ps at ss to 823 ps
at ss_cold. Since `sample` ends 1 to 3 ns after it rises, the pulse generator
alone was run again at the four crossings (its bench in the crossings
configuration, as ``make crossings`` runs it): `sample` stays 1.96 ns wide at
ss_cold, well past that decision, and the width is unchanged. The detector was
not run again.

The divider's bench measures band 0's top in its own deck and checks every ratio
at 1.1 times that rate, then bisects for the highest rate at which every ratio
still counts right (steps of 0.1 times band 0, up to 1.9). The divider before its
resizing divided N = 13, 15 and 17 by one less at 1735 MHz at ss_cold, and
counted right only up to 1617 MHz there, because the modulus from the second cell
reached the first cell after the next input edge. On the drawn ring it counts
right up to 1.5 times band 0 at tt_rc_low and ff_hot, its worst crossings.

The ring's power at 1 GHz (0.87 mW at tt_rc_low and at ff_hot) and the charge
pump's current (26.1 to 35.5 uA) move with res_high_po,
as the V/R bias intends. Icp·R over the supply stays within 0.217 to 0.219, with
R from the loop filter's bench at the same crossing. The phase detector's skew
between each output and its complement grows to 30.2 ps at ss_cold, against 2.4
to 6.1 ps at the sign-off corners (pfd bench at tt, ss and ff on the same cell).
A copy of the ss_cold deck that prints each edge pair puts it at the start of
each pulse, with the pulse ends matched within 0.2 ps. There upb and dnb fall
late, most likely because their transmission gate passes the rising flop output
slowly on a cold slow die.

Revisions
---------

The pfd cell ran with its two missing-reference flops. The bias, charge pump, loop
filter, ring, delay line, divider and output buffer ran as committed at be28ec9,
and their cells are the same at f025672. The divider ran again, one crossing at
a time, with its bench and cell as committed at 22ce430. The pulse generator and
the detector ran last, as committed at f025672 (the retimed pulse generator).
The resized ring and the divider on it ran again as committed at 37a0a8e, and
the pfd of 104 transistors as committed at 43aa32b, whose cell is the one in
use. The drawn ring (its merged extraction, as signoff/pll.toml simulates it)
and the divider on it ran last, as committed at ab2cb90, whose ring is the one
in use. The other blocks were not run again, and the blocks whose benches hold
no ring do not change with it.
