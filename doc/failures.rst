Design failures
===============

Each note gives what went wrong in a design run, its cause and the fix. Runs are
schematic simulations at the corner named.

Bias
----

Starved amplifier tail
   With standard-Vt input devices at VDD/2 the amplifier's tail node sat at
   0.19 V (tt), because the inputs needed 0.70 V of Vgs. The input pair is now
   nfet_01v8_lvt, which lifts the tail to 0.29 V.

Thin margin in the bias loop at ff
   A 20 uA tail with W=4 loads left 53° of phase margin at ff. A 10 uA tail with
   W=2 loads gives 64° at ff and saves 18 uW.

Start-up overshoot
   On release of pd the unit current peaked at 5.8 times its final value (57 uA
   at ff), because the kick device (W=1, L=0.5) was too strong. At W=0.42, L=1
   the peak is 2.0 to 4.4 times and the start time hardly moves.

Divider
-------

Output dips on held flops
   In the first cut the modulus flops held their outputs high for most of the
   cycle. A TSPC output held high across a clock edge dipped to about 0.7 V at
   every input edge (tt). The logic was rearranged so that no flop output stays
   high across an edge, at the cost of one small inverter for each of ab and mb
   in every cell.

Speed at ss
   With the wire loads in, odd N failed above about 1.7 GHz at ss. The slow path
   ran from in through a0, m1 and mb1 to cell 0's modulus flop. Larger output
   stages on a0, on cell 1's modulus flop and on the mb1 inverter raise the top
   rate to 1.8 GHz.

Charge sharing at ff, 125 °C, 1.71 V
   N = 16 to 18 divided by 13.33 at 1.2 GHz. With a program bit low, the node in
   the middle of an NMOS stack floated with charge, which shared onto the
   dynamic node while the clock was high and started a false edge. The
   program-bit device now sits next to that node in every stack.

Odd ratios lost at ss and -40 °C
   The divider bench at 1.1 times band 0's top gave 12, 14 and 16 for N = 13,
   15 and 17 at ss and -40 °C (1735 MHz), and the first divider counted right
   only up to 1617 MHz there. At ff its highest rate was 1.2 times band 0. The
   swallow pulse came too late: the path from the input edge through a0 and m1,
   the inverter to mb1 and the stack of three into mx0 took longer than one
   input period, and cell 0's x node was only just high at the clock edge.
   Cells 0 and 1 now take the modulus from the next cell's y node, which holds
   the same level without the inverter, and cell 0's a-flop is wider. Every
   ratio then counts right at 1.1 times band 0 at tt, ss, ff and the four
   crossings, up to 1.3 (ss, -40 °C) to 1.8 times band 0.

Skewed bench clock at high rates
   The bench's first clock source, an inverter behind an RC, was high for only
   37% of the period at 2.18 GHz at ss and -40 °C, which made the divider look
   slower than it is. The bench now drives the buffer with symmetric ramps as
   slow as the ring's tap.

Ring
----

Kvco too low with an 80/20 split
   With the fixed leg carrying 80% of the stage current, Kvco came out at 150 to
   300 MHz/V, because the ring's frequency rises much more slowly than its
   current. The split is now about 65/35 at lock, with the vctrl leg degenerated
   by res_high_po so that its share follows the bias resistor. On the first ring
   Kvco at the 1 GHz band was 401 to 645 MHz/V over the corners.

Band 0 too slow at ss with standard pfets
   With the standard pfet (Vth about 1 V) even the unstarved ring reached only
   about 1.35 GHz in band 0 at ss. The first ring therefore used low-Vt
   inverters, the pfet at L = 0.35 um, the shortest it allows.

Wide starving devices defeat the starving
   Wide current-source devices put enough capacitance on each stage's rail node
   to carry the edge without the starved current. The summed current is
   mirrored 16 times into narrow devices at every stage.

Uneven band steps
   The 2 fF wire estimate on every switch node made the binary carries uneven
   (bands 3 to 4 and 7 to 8 stepped 11%). The first ring's band capacitors were
   trimmed per bit (sides of 1.62, 1.495, 1.43 and 1.4 um), which brought the
   largest step to 7.8% at tt and 8.6% at ss.

Band 0 too slow with the wire estimates
   The floorplan at the head of the ring's netlist puts 15 fF on out, a and b,
   2.3 to 4.9 fF on the switch nodes for their routes and bottom plates, 6.2 fF
   on psum and nsum and 2 fF on every other node. With these estimates the
   first ring gave band 0's top at 1352, 1016 and 1763 MHz at tt, ss and ff and
   band 15's bottom at 574 MHz at ff (ring bench decks on the ring of 3fd3435
   with the estimates added). The plan asks for 1300 MHz at ss before the ring
   is drawn, and speed alone would have lifted band 15 at ff past 750 MHz,
   because the ratio of the two was only 1.77.

Smaller low-Vt inverters
   Inverters of a 6/0.35 pfet and a 3/0.3 nfet cut Kvco at the 1 GHz band at tt
   from 531 to 348 MHz/V and slowed band 0 at ss to 987 MHz, because the ring
   was then limited by the inverters' own drive rather than by the starved
   current. A 10/0.35 pfet with a 3/0.15 nfet gave 1235 MHz at ss but 729 MHz
   for band 15 at ff, and a quarter more current (20 mirror fingers) then lifted
   band 15 at ff by 27% and band 0 at ss by only 11% (same decks).

Standard pfet at minimum length
   The standard pfet at L = 0.15 um gives more drive for its gate capacitance
   than the low-Vt pfet at 0.35 um. A 10/0.15 standard pfet with a 4/0.15 low-Vt
   nfet gave band 0 at 1680 MHz at ss and band 15 at 854 MHz at ff (same decks),
   and the inverters now use these sizes. The flicker noise of the short
   devices has not been judged yet.

Rail nodes as charge reservoirs
   With sixteen 4 um fingers a stage each rail node still held enough charge to
   drive part of every edge, so band 0 tuned only 1.28 times over the vctrl
   range at ss against 1.61 times for band 15. Eight fingers behind diodes of
   half the width keep the 16x ratio and widen band 0's tuning at ss to 1.43
   times, which gave 1365 MHz at ss and 708 MHz for band 15 at ff. Starving
   devices of L = 0.75 um narrowed it again to 1.32 times, because their
   channel in triode adds to the reservoir (same decks).

Stage current
   Less current widens the range, because band 0 is then more starved. With
   both legs at the first ring's size (xfix 3.5 um, xctl 4 um, 58 um of
   res_high_po) band 0 reached 1410 MHz at ss but band 15 at ff sat at 738 MHz
   (ring bench decks on 85f07a5 with those legs). Both legs are scaled by 0.93
   together, which holds Kvco/f and the fixed leg's 65% share at lock. The ring
   bench on 85f07a5 gives 1372 MHz at ss and 694 MHz at ff, and the ring takes
   0.87 mW at tt, against 1.02 mW for the first ring with 2 fF a node.

Band switch junctions on band 0
   Every off switch leaves its drain junction in series with its plate, and
   band 0 carries all twelve. One switch finger for two plates in bits 1 to 3
   (1, 1, 2 and 4 fingers) made band 0 at ss 4% faster, 1372 against 1319 MHz
   with a finger for every plate (ring bench decks on 85f07a5). The fewer
   fingers lose more of their plates at 125 °C, which the trim takes up.

Band steps at the crossings
   At these sides the MIM capacitance moves about 25% between cap low and cap
   high, from its area capacitance (11.5%) and from 0.095 um on every side, so
   the steps at tt_rc_high and ss_cold ran 1.3 times those at tt. With the first
   ring's sides the resized ring stepped 10.5% at tt_rc_high and 10.2% at
   ss_cold (ring bench decks on 85f07a5 with those sides). The sides were set
   from finite differences of every step at all seven corners, with the first
   step of each bit held to 8.6% at its worst corner and band 15 at ff made as
   slow as that allows. Sides of 1.465, 1.464, 1.414 and 1.394 um give a largest
   step of 8.16% at ss, 8.75% at tt_rc_high and 8.64% at ss_cold, with overlaps
   of 81% or more (ring bench and crossing runs on 85f07a5).

Settling after a band change
   An off switch node floats on its plate and the junctions on it. A switch
   turned off while its ring node is high leaves its node at ground, and the
   node's next fall drives it 0.6 to 0.8 V below ground. The off switch then
   conducts on every low swing and the ring runs slow until the node has
   climbed back, which takes microseconds. The ring bench switches from band
   15 to band 0 at the centre vctrl, with the band bits through line drivers,
   and counts the cycles until every period stays within 0.1% of the settled
   one. The ring before the resize took 898, 1730 and 480 cycles at tt, ss and
   ff (ring bench on a48a291, 4000 cycles after the change), against the 128 ns
   that the band search waits, and its nodes were still climbing at the end of
   the run.

   The keeper of the plan, a long nfet from vdd with its gate at vdd, lifts the
   node's low point to about vdd less a threshold. On that ring (W 0.42 um, L 4
   um) it took 3110, 3053 and 3219 cycles, because the node creeps up to that
   level in subthreshold for microseconds, and the off node swung from about
   1.1 V up to 2.5 V, over the 1.95 V that a 1.8 V device takes (design runs of
   the ring bench). On the resized ring a 0.42/8 um one peaked at 2.38 V at tt
   and 2.45 V at ff (side decks). An nfet from vdd with its gate at nbias (0.42/
   0.3 um) keeps the node between 0.27 and 1.65 V, but it creeps the same way
   and took 724, 1027 and 786 cycles on the resized ring (ring bench design
   runs), and it passes a few uA while its switch is on.

   The keeper kept is an nfet from the node to vss with its gate at nbias
   (W 0.42 um, L 0.5 um). It sinks a little current while the node is above
   ground and conducts back below it, so the node's low point settles at about
   -0.2 V within a few cycles and its high point stays near 1.3 V. The ring
   then settles in 17, 17 and 16 cycles at tt, ss and ff, and with its switch
   on the keeper has no drain voltage and draws nothing. An L = 4 um keeper
   settled in 35 cycles at ss but its channel in triode loaded the off plates
   and slowed band 0 by 9% (design runs on the ring before the resize).

Divider delay in the model fit at ff
   An earlier, uncommitted cut of the resize stopped the model bench at ff with
   "no fb edge in the divider window". The fit takes the divider's delay only at
   an fb edge after a ring period longer than 1.2 ns, and at ff only band 15 at
   VDD/2 - 0.25 V runs that slowly, for the 8 ns of its segment. That cut ran
   there at 825 MHz and no fb edge fell in time. The ring of 85f07a5 runs there
   at 800 MHz and one edge, at 96.97 ns, qualifies, so the model bench at ff
   runs only because of where that edge falls. The ring sweep now also holds
   band 15 at 0.4 V for 24 ns, where ff runs near 695 MHz, so with its 8 ns at
   VDD/2 - 0.25 V the slow segments outlast one fb period at N = 16.

Drawn ring
----------

The notes below come from the drawing script (layout/ring.tcl), Magic's full
rules, the kit's KLayout deck, and the ring bench run on the extracted ring
through signoff/ring.toml and signoff/pll.toml.

Extracted ring against its estimates
   The table sets the extracted ring beside the schematic with the
   floorplan's wire estimates, for the estimates of the next drawn block. The
   estimated figures come from the sign-off run on c93cce3, the first drawn
   bank from the ring bench on the layout of 1890b3a (same plates and
   devices), and the kept ring from the ring bench at tt, ss and ff on
   ab2cb90, which adds a fixed plate on each node and trims the bank again
   (Band steps on the extracted ring).

   .. list-table::
      :header-rows: 1

      * - Ring
        - Band 0's top, tt / ss / ff
        - Kvco at the 1 GHz band, tt / ss / ff
      * - schematic with the estimates
        - 1795 / 1378 / 2419 MHz
        - 596 / 499 / 631 MHz/V
      * - first drawn bank, extracted
        - 2026 / 1546 / 2762 MHz
        - 589 / 556 / 636 MHz/V
      * - kept, extracted
        - 1806 / 1343 / 2526 MHz
        - 590 / 493 / 626 MHz/V

   The same plates drawn ran 12 to 14% faster than the estimates said. Of the
   15 fF estimated on each of out, a and b, the extraction has about 11 fF to
   nodes other than the node's own switch nodes, and the rest of its 18 to
   20 fF couples to those switch nodes, which an off switch leaves in series
   with their own small capacitance.
   The estimates were low elsewhere. Extracted against estimated, the nodes
   carry:

   .. list-table::
      :header-rows: 1

      * - Node
        - Extracted
        - Estimated
      * - out, a, b
        - 20.3, 19.3, 18.3 fF
        - 15 fF
      * - switch nodes, bits 0 to 3
        - 1.9, 3.4, 6.1, 11.7 fF
        - 2.3, 2.6, 3.3, 4.9 fF
      * - psum, nsum
        - 24.4, 18.9 fF
        - 6.2 fF
      * - vp, vn (stage 1)
        - 8.7, 5.0 fF
        - 2 fF

   A switch node grows nearly in proportion to its plates (0.6 fF a plate to
   the substrate and 0.26 to 0.6 fF plate to plate, outside the MIM model),
   and psum is mostly the 24 starving gates' overlap and well coupling.
   Estimates for a drawn bank should scale with the plate count, and a
   mirror line's with the gates it feeds.

Drawing at twice its size
   The first script gave Magic its coordinates in internal units, and the cell
   came out 124.4 um wide. Magic halves its internal grid once a generator
   needs the finer one, so the units changed under the script. Every
   coordinate is now given in um.

Plates of different bits too close
   The first bank set its 15 plates on a 3.7 by 2.4 um grid, with bits 1 and 0
   side by side in the lowest row, and failed DRC. Magic wants 1.34 um from a
   metal 3 edge to any capm that the metal does not surround (capm.11), and the
   KLayout deck wants 1.2 um between bottom plates (capm.2b), so plates of
   different bits need 1.54 um between their capm. Rows of different bits are
   now 3.05 um apart, the lowest row leaves its third place empty between bit 1
   and bit 0, and the two rows of bit 3 are 2.3 um apart with their bottom
   plates joined across the gap.

Switch vias under the plates
   Each bit's switch node first rose to a via2 under the middle of a plate,
   which Magic refuses within 0.1 um of capm (capm.8). The via now lands on the
   bottom plate beside its capm, on the side where the generator brings the
   bottom plate out.

Pfet wells between the inverter rows
   The generator draws a pfet's nwell 0.5 um past its diffusion, so xn sat
   0.2 um from xp's well (diff/tap.9 wants 0.34 um), and xp's top gate pad came
   0.13 um from xtop's poly (poly.2). The inverter's pfet moved up by 0.2 um
   and the starving pfets by 0.4 um.

Band steps on the extracted ring
   The first drawn ring had plate sides of 1.465, 1.464, 1.414 and 1.394 um
   (drawn as 1.47, 1.46, 1.41 and 1.39 um). Its largest band step was 9.70% at
   tt, 11.80% at ss, 8.40% at ff, 11.78% at ss_cold, 8.66% at ff_hot, 12.69% at
   tt_rc_high and 7.35% at tt_rc_low (ring bench and crossing runs on 2f36a26).
   The large steps were those where bit 0 turns on. Bit 0 had one switch finger
   for its one plate, while the other bits have one finger for two plates, so
   the other bits lost more of their weight wherever the switches are slow. A
   straight-line fit of the period to the band bits gave bit 1 1.74 times the
   weight of bit 0 at ss and 2.03 times at ss_cold.

   Bit 0's switch now has L = 0.3 um, which gives its plate the same
   on-resistance per plate as the other bits, and the plates were trimmed
   again. The sides came from a straight-line fit of every band's frequency to
   each bit's plate area at all seven corners, and the largest step was
   minimised with band 15's bottom at ff held under 738 MHz in the fit. The
   trials ran in a short design deck that holds every band at the centre
   vctrl, on the extracted netlist of 2f36a26 with only the plate sides and
   bit 0's switch length edited. That deck gave the ring bench's steps within
   0.05 points at ss, and band 15's bottom was scaled from its centre
   frequency.

   .. list-table::
      :header-rows: 1

      * - Sides, um
        - Bit 0 L, um
        - Fixed plate, um
        - tt
        - ss
        - ff
        - ss_cold
        - ff_hot
        - tt_rc_high
        - tt_rc_low
        - Band 15 at ff
        - Band 0 at ss_cold
        - Run
      * - 1.47, 1.46, 1.41, 1.39
        - 0.15
        - none
        - 9.70%
        - 11.80%
        - 8.40%
        - 11.78%
        - 8.66%
        - 12.69%
        - 7.35%
        - 684 MHz
        - not recorded
        - ring bench, 2f36a26
      * - 1.277, 1.30, 1.282, 1.305
        - 0.15
        - none
        - 8.50%
        - 9.07%
        - 7.59%
        - 9.84%
        - 6.42%
        - 9.86%
        - 7.71%
        - about 752 MHz
        - not recorded
        - design deck
      * - 1.277, 1.30, 1.282, 1.305
        - 0.3
        - none
        - 8.85%
        - 9.29%
        - 7.80%
        - 10.27%
        - 7.31%
        - 10.11%
        - 7.98%
        - about 753 MHz
        - not recorded
        - design deck
      * - 1.26, 1.20, 1.18, 1.20
        - 0.3
        - none
        - 7.56%
        - 8.07%
        - 6.61%
        - 8.66%
        - 5.99%
        - 8.61%
        - 6.86%
        - about 817 MHz
        - not recorded
        - design deck
      * - 1.37, 1.33, 1.31, 1.33
        - 0.3
        - none
        - 8.25%
        - 8.59%
        - 7.24%
        - 9.87%
        - 6.92%
        - 9.90%
        - 7.45%
        - 740 MHz
        - 1437 MHz
        - ring bench, 0e4b9f7
      * - 1.37, 1.33, 1.31, 1.33
        - 0.3
        - 1.5
        - not recorded
        - not recorded
        - not recorded
        - 8.81%
        - not recorded
        - 8.73%
        - not recorded
        - about 702 MHz
        - about 1226 MHz
        - design deck, 0e4b9f7
      * - 1.37, 1.33, 1.31, 1.33
        - 0.3
        - 1.39
        - 8.20%
        - 8.49%
        - 7.37%
        - 9.08%
        - 6.87%
        - 8.77%
        - 7.57%
        - 699 MHz
        - 1242 MHz
        - ring bench, e6c6ab8
      * - 1.36, 1.30, 1.29, 1.30
        - 0.3
        - 1.39
        - 7.65%
        - 7.98%
        - 6.86%
        - 8.58%
        - 6.43%
        - 8.52%
        - 7.06%
        - 715 MHz
        - 1244 MHz
        - ring bench, 259519b

   The second row is the fit's best trim of the plates alone with band 15's
   bottom at ff near 750 MHz. On the 0.01 um grid that Magic draws the plates
   on, the fit's best plates alone with that bottom under 738 MHz gave 10.1% at
   ss_cold and tt_rc_high and 9.4% at ss. The ring bench rows include the
   crossing runs on the same commit.

   The bank of 0e4b9f7 still missed the plan's 9% at ss_cold and tt_rc_high.
   The limiting pair was ss_cold and ff, which are both at -40 °C, where the
   switches are fast, so the switch length did not move the trade between
   them. At the same sides the first step at ss_cold is about 1.4 times that
   at ff, in part because the MIM plates follow the capacitor corner while the
   gates and the extracted wires on each node do not.

   A fixed plate from each of out, a and b to vss now lengthens every band's
   period without a switch, so it lowers every step at every corner and lowers
   band 0's top with them. It is placed in the empty third place of each
   bank's lowest row, turned by 90 degrees so that its bottom plate comes out
   over the vss rail, where it is tied down through a via2 and a via1.
   Upright, that bottom plate would come within 1.34 um of bit 0's capm
   (capm.11), and turned the place holds a square of 1.39 um at most, against
   the 1.5 um that the design deck had tried. With the bank of 0e4b9f7 the
   largest step was then band 7 to band 8 at every corner, so bit 3 was too
   heavy against the three bits below it. A straight-line fit of the period to
   the band bits at every corner, with each bit's weight scaled by its plate
   area, gave the last row with band 15's bottom at ff held under 715 MHz. The
   fit's steps at ss_cold and tt_rc_high were within 0.05 points of the
   crossing runs.

   The last row is kept. At ss_cold and tt_rc_high its step from band 0 to
   band 1 is within 0.1 points of the step where bit 3 or bit 2 turns on, so
   the bank alone has little left to trade. A larger fixed plate would need a
   larger place and would cost band 0's top at ss_cold.
   Its figures from the ring bench and the crossing runs on 259519b are below.

   .. list-table::
      :header-rows: 1

      * - Corner
        - fmin
        - fmax
        - Overlap
        - Step
        - Kvco at the 1 GHz band
        - 1 GHz band
        - Cycles to settle after a band change
      * - tt
        - 487.1 MHz
        - 1802.3 MHz
        - 84.8%
        - 7.65%
        - 590.4 MHz/V
        - 6
        - 80
      * - ss
        - 353.6 MHz
        - 1339.7 MHz
        - 82.1%
        - 7.98%
        - 491.9 MHz/V
        - 2
        - 80
      * - ff
        - 715.2 MHz
        - 2520.9 MHz
        - 85.7%
        - 6.86%
        - 626.1 MHz/V
        - 15
        - 80
      * - ss_cold
        - 310.0 MHz
        - 1243.8 MHz
        - 83.6%
        - 8.58%
        - 601.3 MHz/V
        - 0
        - 58
      * - ff_hot
        - 706.5 MHz
        - 2233.2 MHz
        - 83.2%
        - 6.43%
        - 571.5 MHz/V
        - 13
        - 96
      * - tt_rc_high
        - 374.2 MHz
        - 1646.3 MHz
        - 82.3%
        - 8.52%
        - 581.6 MHz/V
        - 4
        - 85
      * - tt_rc_low
        - 642.5 MHz
        - 1976.8 MHz
        - 86.0%
        - 7.06%
        - 555.4 MHz/V
        - 10
        - 72

   The sign-off run of signoff/ring.toml on 259519b passed DRC, LVS, the ring
   bench at tt, ss and ff and the missing-contact fault, and gave a drawn area
   of 2165.2 um².

Band settling read at ff
   The ring bench's settling script failed the extracted ring at ff. The last
   200 periods spanned 0.33% against 0.1%, in a pattern that repeats every nine
   cycles, because a 20 ps step lands on the 435 ps period at nine phases in
   turn. The settling run now takes a 5 ps step, which leaves the tuning runs
   as they were, and lasts 500 cycles of band 0 instead of 1000 to hold the
   cost, which still leaves 300 cycles after the slowest settling seen (97
   cycles at ff_hot). With it the extracted ring settles in 87 cycles at ff (ring
   bench at ff through signoff/pll.toml on the extracted ring of 2cebb31, with
   99,024 time points against 32,581 at 20 ps). The extracted ring took 90
   cycles at tt, against 17, 17 and 16 for the ring with the floorplan's
   estimates, because its switch nodes carry two to three times the estimated
   capacitance. That is still well inside the 128 ns that the band search
   waits.

Every finger a device in the loop deck
   Magic writes each finger of a drawn device as its own instance, so the
   drawn ring's 42 devices came out as 102 transistors and 45 plates (48 with
   the fixed plates), which
   would have put the whole-loop deck at 703 transistors against 650 and
   raised every session's cost. Fingers that share all four terminals, model,
   width and length are one device, so `make pex` merges them into one
   instance with m, with each side's junction area and perimeter averaged over
   the fingers (lowland/extracted.py), and signoff/pll.toml simulates that
   netlist. The merged ring holds 42 transistors again and keeps every
   capacitor of the extraction, and signoff matches it against the schematic
   before every run.

Small couplings at a 10 ps step
   The convergence run of the loop bench (10 ps largest step, trtol 1) on the
   extracted ring took 178,387 Newton iterations for 5,412 time points in its
   second preroll, 33 a point, against 4 a point on the sign-off deck and on
   the ring with the floorplan's estimates. Its lock run had not finished after
   50 CPU minutes. The same preroll at 20 ps with trtol 1 ran at 3.8 a point,
   and at 10 ps with xtrtol 7 at 34, so the step and not the tolerance set it.
   With the extraction's 121 couplings under 0.1 fF (3.2 fF in all) moved to
   vss at both ends, the first 12 ns of that preroll took 4,127 iterations for
   1,219 points, against 57,811 for 1,755 with them. Moving the 61 of them
   that touch no band line did as well, while with only the 60 on the band
   lines moved the run was still slow when the other had finished. `make pex`
   now moves every coupling under 0.1 fF to vss at both ends, which keeps each
   node's total. These were design runs of the second preroll's deck from the
   convergence run on 423b382 (the bank before its retrim), run by hand.

Phase-frequency detector
------------------------

Minimum pulse of 526 ps
   A reset chain of L = 0.8 um inverters and weak AOI pull-ups made the shortest
   up and down pulses 526 ps (tt). Resized, the reset is 198 ps at ff and the
   shortest pulse 213 ps.

near stuck high, then stuck low at ff
   Too much gate delay ahead of the RC held `near` high at every error. With the
   NOR first and a strong inverter it then stuck low at ff, because the sampling
   flop could not flip its keeper within the short clock. An L = 2 um keeper and
   a W = 1 um third-stage pfet fixed it.

Spread of the near threshold
   With a MIM capacitor in the RC the threshold spread about twice as far over
   the corners as with an nfet gate capacitor, which now serves.

miss cleared a cycle late at ss
   With D taken from delayed DN alone, a reference returning with fb 15 ns ahead
   cleared `miss` one fb cycle late at ss, because the 350 ps reset had not
   cleared DN by the next fb edge. D is now DN and not UP, so a reference edge
   counts as soon as UP rises.

Output skew and offset
   up against upb skewed by 32 ps at ss, fixed by resizing the transmission gate
   and the upb driver. The miss flop's clock gates on fb gave a 9 ps up/down
   offset, removed by a matching load on ref.

Time step too small
   A lost-reference run stopped with "timestep too small" at an fb edge with
   trap integration at the default reltol. The pfd testbench runs at
   reltol = 1e-4.

miss on every cycle slip
   The single flop on fb set `miss` whenever two fb edges came with no
   reference edge between them, which is any cycle slip with fb ahead. With fb
   12% fast and the reference present, `miss` rose once a slip. A second flop
   on fb now needs DN and not UP at two successive fb edges, which no slip gives
   while fb runs under twice the reference rate. The pfd testbench shows no
   `miss` with fb 12% and 33% fast at tt, ss and ff, and `miss` 2.01 to 2.02 fb
   cycles after the first missing reference edge.

Transistor count
   The whole-loop deck is held to 650 transistors, and with the band keepers
   and the duty-cycle corrector it needs about 30 fewer than the 647 it held.
   The pfd cell went from 120 transistors to 104 (43aa32b), and the loop
   bench counts 631 in the whole-loop deck. Every function is kept, and the
   changes are these:

   - The dn-and-not-up nor (4) and its mirror dummy (4) are gone. The first
     fb flop's input stage is that nor itself, on q_up and qb_dn, and the
     second flop's input stage is a three-input nand of q_dn, qb_up and seen.
     Each of the four flop outputs therefore carries one minimum pfet and one
     minimum nfet of working load, and the dummy has nothing left to balance.
   - The second nor and the inverter ahead of it (6) went into that nand.
   - The first flop's output inverter and keeper (4) are gone. Its output is
     read only by the second flop's input stage while fb is low, and it holds
     for that phase (1.69 V or more through a 20 ns low phase at ff_hot). It
     dips to 0.52 V at each fb edge while it stays high, the usual glitch of a
     TSPC output stage, after fb has closed the stage that reads it, and
     `miss` stayed at 1.70 V or more through the same run.
   - The near flop's input stage squares the rc edge itself, with pfets of
     2 um and 1 um for a high threshold, so the squaring inverter (2) and one
     of the two output inverters (2) are gone. The flop's output is now near
     inverted, and the logic driver also drives the keeper. The window
     resistor is 7.3 um long instead of 16.5.
   - The ref load twin is 1.6 um wide instead of 1.68, because several of the
     fb clock gates now sit in stacks. It keeps ref and fb at the pins within
     0.68 to 1.07 ps of each other at tt, ss and ff with the bench's drivers,
     as before (0.56 to 0.86 ps).

   Three other changes were tried and not kept. A MIM capacitor of
   1.2 by 1.2 um in place of the twin matched the pin edges at tt but not over
   the corners, because it does not follow the gate oxide. fb crossed 0.46 ps
   ahead of ref at tt, 3.88 ps ahead at ss and 1.89 ps behind at ff (design
   runs), so the twin stays a pair of transistors. One weak nfet (W=0.42,
   L=0.5) in place of each flop's two hold-low devices fought the set path
   until qb fell, and delayed q from its clock edge by 75 ps more at tt and
   137 ps more at ff. A level latch reading a held copy of the rc, three
   transistors fewer than the near flop, gave thresholds that depended on the
   previous state and at ss never returned near high, so the edge-triggered
   flop stays.

   The reset-gated pfet in each flop's arming stage could go as well (2
   more). A reset falls in the clock's low phase only when the error is over
   half a period, where the flop must arm again anyway. Without it the pfd
   bench held every function at all seven corners, errors of 7.9 and 10 ns
   either way gave the same pulses at tt within 0.02 ns, and the lighter
   reset line made the minimum pulses about 5 ps shorter (d5eff1b). The loop
   bench at ff then stopped in its ring fit with no a/b slope at the null.
   That fit takes the slope from the time points within 3% of a period of
   each crossing, two or three at ff with 20 ps steps, and in that run none of
   the six crossings had three, while every earlier run had two with three.
   The pfet is back (613c232). The fit has since been changed to read the
   slope in every run (Real-number model, "No a/b slope at ff"), and the
   pfet's removal has not been tried again on it.

   Pfets of 0.84 um in place of 0.42 on the four new input gates brought the
   ss_cold skew back to 26.6 ps, but in the ff_hot crossing the operating
   point then left the `miss` keeper at its balance point (`miss` at 0.65 V),
   and the bench read `miss_delay_cycles` as -3.00. The operating point of the
   pfd testbench decides where every keeper starts, so a `miss` figure that
   moves by whole cycles should be checked against the start of the run
   first.

   The pfd testbench gave these figures before (3fd3435) and after (43aa32b,
   whose pfd netlist 613c232 restores), schematic, each cell giving the
   figure before and then after. In every run the near, slip, race and hold flags kept their
   values (near high at 100 ps and low at 300 ps, no `miss` in lock, with fb
   12% and 33% fast and in the race, `miss` held while the reference was
   away), and `miss` rose 2.01 to 2.02 fb cycles after the first missing
   reference edge and cleared 1.29 to 1.48 ns and 15.30 to 15.49 ns after it
   returned, within 0.001 cycles and 0.02 ns of the figures before. The near
   thresholds come from design runs with the bench's sources, the error
   bisected to 2 ps in each direction.

   =============================  ================  ================  ================
   figure                         tt                ss                ff
   =============================  ================  ================  ================
   up_min_ps                      271.95, 275.14    372.46, 375.62    212.53, 214.89
   dn_min_ps                      272.79, 275.64    373.52, 376.22    213.15, 215.29
   reset_ps                       260.06, 259.45    352.81, 352.03    197.34, 197.38
   skew_ps                        4.92, 3.94        3.00, 2.38        8.25, 6.12
   transfer_p200_ps               206.34, 207.81    208.63, 209.89    205.24, 206.34
   transfer_p50_ps                55.09, 55.39      54.97, 54.53      55.65, 55.75
   transfer_m50_ps                -55.71, -54.98    -55.89, -55.40    -55.50, -55.00
   transfer_m200_ps               -207.51, -207.87  -209.16, -208.79  -206.47, -206.94
   power_mw                       0.0465, 0.0420    0.0439, 0.0396    0.0502, 0.0453
   near threshold, ref ahead, ps  202, 204          218, 226          180, 177
   near threshold, fb ahead, ps   196, 198          209, 212          178, 175
   =============================  ================  ================  ================

   =============================  ================  ================  ================  ================
   figure                         ss_cold           ff_hot            tt_rc_high        tt_rc_low
   =============================  ================  ================  ================  ================
   up_min_ps                      344.71, 349.51    272.00, 274.46    271.99, 275.37    271.98, 274.69
   dn_min_ps                      346.23, 350.78    272.50, 274.94    272.80, 275.77    272.81, 275.17
   reset_ps                       341.35, 342.46    249.54, 248.85    259.73, 259.89    259.54, 259.31
   skew_ps                        25.83, 30.24      11.02, 11.68      4.97, 3.95        5.04, 3.92
   transfer_p200_ps               210.57, 210.59    206.98, 207.54    206.43, 207.60    206.25, 207.94
   transfer_p50_ps                55.87, 56.00      55.67, 55.09      55.32, 55.39      54.91, 55.41
   transfer_m50_ps                -57.25, -57.10    -55.55, -55.37    -55.58, -54.96    -55.66, -55.00
   transfer_m200_ps               -210.37, -210.63  -207.13, -208.10  -207.04, -207.18  -208.33, -208.11
   power_mw                       0.0394, 0.0360    0.0502, 0.0441    0.0463, 0.0419    0.0467, 0.0421
   near threshold, ref ahead, ps  283, 283          156, 149          241, 223          162, 184
   near threshold, fb ahead, ps   278, 276          151, 141          236, 216          154, 178
   =============================  ================  ================  ================  ================

   The up and dn pulses at zero error are 2.1 to 4.8 ps longer, and up is now
   shorter than dn by 0.40 to 1.27 ps against 0.50 to 1.52 ps before, at every
   corner and crossing. The skew grew at the two temperature crossings, at
   ss_cold where upb now falls 30.2 ps after up rises (25.8 before) and at
   ff_hot where upb rises 11.5 ps before up falls (11.2 before), both in the
   make-before-break direction of the pump's switches. The near threshold moves less with the
   window resistor's corner (184 to 223 ps at tt against 162 to 241) and
   slightly more with temperature (141 ps at ff_hot).

   The loop bench ran at tt, ss and ff on 43aa32b and on 3fd3435
   (schematic). Its pfd fit drives the pfd through the loop's own ref and fb
   paths into the real pump. The fit and the loop's figures moved as follows,
   each cell giving the figure before and then after.

   ==========================  ==============  ================  ==============
   figure                      tt              ss                ff
   ==========================  ==============  ================  ==============
   pfd_offset_ps               -18.6, -11.3    -8.9, -5.8        -17.2, -16.1
   icp_up_ua                   30.12, 31.30    25.09, 25.35      36.86, 38.12
   icp_dn_ua                   31.92, 30.88    24.97, 24.94      39.46, 39.47
   reset in the fit, ps        277.7, 280.6    379.2, 382.6      220.1, 221.4
   near window in the fit, ps  235, 205        205 and 235, 235  205, 175
   lock_error_ps               18.39, 10.66    6.15, 7.20        23.15, 22.36
   lock_drift_ps               4.46, 2.26      6.28, 3.73        9.42, 7.78
   spur_dbc                    -50.32, -48.52  -45.69, -45.81    -64.64, -54.19
   timing_error_ps             -0.12, -1.63    -7.73, -6.05      2.14, 1.10
   model_error_pct             4.96, 7.21      14.31, 15.63      7.34, 3.43
   iteration_transistors_m     123.9, 120.6    123.6, 120.4      140.2, 135.9
   ==========================  ==============  ================  ==============

   The fit reads the near window on a 30 ps grid, so its 30 ps steps are one
   grid step. The offset moved most at tt. There the fit's edges make up
   5.5 ps longer than dn at zero error before and 6.4 ps after, and yet the
   pump nets 0.62 fC a comparison before and 0.32 fC after (a design run of
   the fit's own deck with 14 comparisons at zero error), so the change comes
   from the edges the pump sees and not from the pulse widths. Which edge is
   not isolated. lock_drift at ss now meets its 5 ps, and the spur at ff is
   10 dB higher than before, still 22 dB inside its limit.

Charge pump
-----------

Replica amplifier range
   A single input pair of standard devices could not follow vctrl from 0.4 V to
   1.4 V, because a pfet unit needs about 1.26 V of Vsg. The amplifier now has
   complementary low-Vt input pairs with joined outputs.

Up and down mismatch
   Plain mirrors of nbias and pbias gave 4.3% mismatch at tt and about 5.1% at
   ff, from the nfet's output conductance at L = 1 um. The sink is now a
   cascoded 3x mirror fed from one pbias unit and the source an L = 2 um mirror,
   which gives 1.3% or less at every corner.

Preset level
   vctrl settled at 0.836 V with preset high, from mismatched switch resistance.
   After resizing, a two-finger hvt top switch gave -32 mV at ff, so it is now a
   single finger (0.900 V at tt).

Switching glitches
   Both steering switches were off at the gate crossing, so the current-source
   nodes jumped. The steering gates are skewed so that each pair makes before it
   breaks, and the down switches are low-Vt so that short pulses keep their
   width at ss.

Finger width of the switched quarter
   The first split of the sources into a 3/4 and a 1/4 leg used 3 um fingers
   against the references' 4 um, which changed the mirror ratio and gave 11.9%
   mismatch at tt. Every leg now keeps its reference's finger width, and the
   mismatch is 1.2% or less at full current and 1.9% or less at three quarters.

Delay line
----------

Corner spread of the chain
   A chain of minimum inverters ran 1.83 times slower at ss than at ff, which
   left no room to meet the range at ff, the fine step at ss and the fine span
   together. The timed edge is now set by 1 um pfet pull-ups, whose drive moves
   least between ss and ff, and the coarse step spreads 1.44 times.

Uneven coarse steps
   With the transmission-gate tree hung directly on the taps, the steps at ff ran
   from 61 to 100 ps in a binary pattern, because the switches that are on load
   the chain with their subtrees. Every tap now has its own small buffer.

Mux output short of the rail
   An nfet-only tree reached only 0.85 V at ss. The tree uses full transmission
   gates.

Select lines kicked by the tap buffers
   Steps read 81 to 94 ps at tt in a carry pattern. Each select bit now has two
   inverters of its own to hold its lines.

Fine loads on a slow edge
   With the fine loads on the first gate after the mux, every fourth step was
   about 10% larger. A clean inverter now comes first.

False dref edge on a code change
   With codes changed on the reference's falling edge, the falling edge is still
   in the chain, and a larger code can select a tap that is still high. The last
   two gates are NANDs with ref, so dref stays low while ref is low (21 mV or
   less at ss in every case tried).

A line of 16 taps in 188 transistors
   The 32-tap line with thermometer fine loads held 388 of the loop deck's
   906 transistors. The line now has 16 taps, each a fast nfet fall and a 1 um
   pfet rise into the next stage's gates, selected through an nfet tree, and
   six binary fine loads, each trimmed with its wire estimate in place. The
   first cut of 187 transistors gave fine steps of 7.3 to 7.8 ps at ss, but
   its largest step came from a binary carry, and the 31 to 32 step of
   untrimmed loads would have been 3.5 to 6.4 times the mean. Three tool facts
   cost a day each. Outside ngspice's hsa compatibility mode some multi-finger
   sizes gave half their current in side decks, so a side deck must set it, as
   the loop bench's sessions do. `meas ...
   when` keeps an absolute time to six digits, 1 ps at 1.2 us, so the bench
   times each step by trig and targ. With the default chgtol the fine steps
   read noisy by about 0.5 ps, and trtol = 1, chgtol = 1e-16 and a 50 ps step
   limit bring that to about 0.1 ps. The delay line bench gives 2.595, 3.101
   and 2.303 ns of range, fine steps of 6.21 to 6.59, 7.19 to 8.17 and 5.77 to
   6.11 ps (carries included) and a fine span of 2.33, 2.27 and 2.44 taps at
   tt, ss and ff, at 11 to 13 CPU minutes a corner. Sign-off runs it at ss only,
   for the fine step row.

Closed loop
-----------

Injection pulls toward one crossing only
   The first code choice aimed the pulse at whichever a/b crossing lay nearest.
   Around the crossing where a rises, an early and a late pulse move the ring
   the same way, so it is no lock point (ring testbench at tt, ss and ff). The
   loop bench now aims at the crossing where a falls through b.

Detector null and injection null apart
   The injection has no effect 41 ps after the crossing where a falls at tt
   (47 ps at ss, 32 ps at ff), while the detector nulls at a = b. With the codes
   aimed at a = b, the pump and the injection pull toward points about 40 ps
   apart, so the static error creeps (lock_drift_ps 7.08 at tt) and the spur is
   -30.8 dBc at ss. The pulse generator was retimed (see the pulse generator's
   notes), and the loop bench now aims the preset code at the injection's null.

Start error larger than set
   The loop started 293 to 349 ps off instead of 200 ps, because the ring
   drifts by about 40 ps a reference cycle between the pre-roll and the run once
   the reference toggles, and the reference buffer's delay was taken as a fixed
   150 ps. The pre-roll now runs the same deck as the loop, with the reference
   edges as a PWL source, and the first reference edge is set against its fb
   edge with the reference path's delay measured there.

pfd left holding DN after the pre-roll
   The pre-roll's reference edges can pair with the following fb edges and
   leave the pfd holding DN, so the pump ran before the first reference edge of
   the run, pulled vctrl down 20 mV and left a slow tail. The pre-roll now
   probes UP and DN, and one reference edge is added to clear a held DN.

Start error from the clearing edge
   That added edge reaches the ring through the detector before the first fb
   edge, so the loop starts 230 to 243 ps off rather than 200 ps. Forcing the
   pfd's state with .ic, so that no clearing edge is needed, was the next fix.
   The third attempt goes further: the pfd starts reset through .ic, and every
   preroll after the first holds its one reference edge on the fb edge before
   the runs' first, so the pfd ends the preroll reset and no edge is added
   after it. With the logic in those prerolls as well (see below), the loop
   started 200.7 and 199.6 ps off at tt and ss in design runs of the loop
   bench.

Logic lines at the operating point
   The note above took the lines for undefined until the logic's first event.
   A counter check in ngspice showed that the bridges' digital nodes start at
   zero, so every line sat low (band 0, N = 0, codes 0) until about 0.5 ns, and
   with two-stage drivers the pump, preset and power-down lines were low as well.
   Each line is now held at its preset level by a behavioural source until 1 ns,
   after the logic's reset levels are out, so up to the release a run with the
   logic sees the same lines as a preroll (tested in the cosim tests).

pfd state picked by the operating point
   In a design run at ff the first preroll started with the pfd reset and the
   second, at a vctrl 4 mV away, with DN set, so the two ended in different
   states and the run stopped. The pfd's two flops now start reset through .ic.

Wide d_cosim vectors
   The Verilator shim reads bit i of an output with a shift on an int, so a
   54-bit output vector garbled the codes. The logic has two output vectors of
   at most 32 bits, ordered from the generated header.

Reset that needs an edge
   The verilated asynchronous reset never acted with rst_n low from time zero.
   The bench's run input starts high and falls at 0.2 ns.

Time step lost at the blanking edge
   At ss the lock run on the resized ring stopped with a time step too small at
   the end of blank's 50 ps pwl edge (trouble at the pd line's hold source).
   A 250 ps edge and a 50 ps edge 1 ns earlier stopped the same way at their
   own ends (copies of the lock deck). blank now rises on a tanh of 20 ps,
   which gives the solver no corner, and the copy with it ran to the end.

Line drivers and the cost of a time point
   The 200 devices of the logic's two-stage line drivers took a time point of
   the whole loop from 26 to 58 ms (a 30 ns excerpt at ff). Measured again on a
   60 ns excerpt at tt with four runs side by side: tied lines 3.16 CPU minutes
   (3059 points), one kit inverter a line 3.53 (3590), two stages 5.25 (4065).
   The logic now drives each line through one inverter, and its bridges drive
   the complement. A larger cap on the time step gained little: 3.30, 3.16 and
   3.19 CPU minutes at 20, 40 and 60 ps, since the truncation error sets the
   step, and those runs had the code lines inverted by mistake, so they indicate
   only. With one inverter a line, prerolls of 48 ns and presets from the fitted
   ring, the bench took 45.1, 40.4 and 54.8 CPU minutes at tt, ss and ff under
   the sign-off's load, its lock run 23.0, 19.1 and 27.7 (30.4 at ff in an
   earlier sign-off run): the third attempt misses the plan's 40 a bench
   (listed as loop-runtime). In the sign-off run after the sample change below,
   the lock runs took 26.2, 22.9 and 31.8 CPU minutes with the same number of
   time points as before (30729 against 30667 at tt), and the cause of the 14
   to 15% rise a point is not established.

Time step moves the ring's frequency
   The logic's events shorten the median time step from 20 to 15.5 ps, and the
   ring then runs about 0.06% faster: in a design run at tt the runs' fb edges
   came 16.6 ps before the tied preroll's at 30 ns, so the loop started 183 ps
   off instead of 200. At 1 GHz a 20 ps step is only 50 points a period, and the
   trapezoidal rule's phase error is of that order. The prerolls after the first
   now run the logic, held in reset, so that they step as the runs do.

Preroll frequency from the free-running ring
   After each sample the detector loads a and b, and the ring ran about 6 ps a
   period slow for six periods at ss. A preroll without reference edges misses
   this, so the locked loop settled 1.5 mV above its preset vctrl at tt and the
   step run began with a frequency error. In that design run model_error_pct
   read 39.4 at tt and 60.5 at ss. The later prerolls now hold one reference
   edge on the fb edge before the runs' first, and the frequency is taken over
   that last fb cycle, which carries one sample as a locked cycle does.

Preroll too short to settle
   With the preroll cut to 42 ns, the ring's periods still ran from 988 to
   1003 ps up to 12 ns at ss, and the frequency was taken from 10 ns. It is now
   taken over one fb cycle that starts after 14 ns.

One correction through the fitted Kvco
   vctrl now comes from the fitted ring model instead of three ring runs. At ss
   the model's Kvco at the lock point was 371 MHz/V against about 560 MHz/V
   between two prerolls, so one correction left the ring 1.4 MHz off. The
   prerolls now repeat, by the secant of the last two, until the last fb cycle
   is within 0.25 MHz, at most four times.

Aim at the detector's null
   The detector voted late on all 26 decisions at tt, ss and ff with the pulse
   aimed at the injection's null, and tracking moved the fine code up by two
   steps. In design runs with the pulse aimed instead at the detector's null,
   taken from the fit's injection deck on a 5 ps grid (14.1, 44.1 and 11.4 ps
   against injection nulls of 11.5, 31.7 and 3.7 ps), the votes turned early
   after the first four at tt and seven at ss and the fine code moved down by
   one step, so the
   closed loop's detector null lies between the two. Each pulse then corrected
   the ring, the spur rose to −31.70 dBc at tt and −31.52 dBc at ss, and
   lock_drift read 13.14 ps at ss (at ff −33.21 dBc and 2.31 ps, with the votes
   mostly early). The pulse is aimed at the injection's null
   again. 26 votes are too few for tracking to settle (8 net votes a step), so
   where it would settle in the transistor loop is not known.

Tracking steps inside the lock window
   With presets that match a locked cycle and the pulse on the injection's
   null, the detector voted early from the fifth decision at tt and the tenth
   at ss, and tracking moved the fine code down one step at 0.342 us at tt and
   up and back down at 0.202 and 0.378 us at ss, inside the lock window. The
   ring's phase follows each step over a few cycles, so lock_drift read 6.26 ps
   at ss and the spur −31.70 and −31.27 dBc at tt and ss (first attempt; ff met
   with 3.07 ps and −33.26 dBc). The earlier figures that met both rows came
   from presets 0.2 to 0.9 MHz off a locked cycle.

   With the 16-tap line the detector votes late on every decision at every
   corner, and tracking moves the fine code up by two steps in the lock run.
   One step is about 6 ps, and the ring's phase follows it within a few
   cycles, so a step inside the window moves the error's mean between the
   window's halves by about as much. In design runs lock_drift read 5.77, 1.84
   and 6.31 ps at tt, ss and ff before the detector's repair and 4.90, 4.24 and
   5.97 ps after it and the band switch nodes' start (the pulse sat 10.4, 18.0
   and 4.3 ps early of the injection's null). Without noise a bang-bang
   detector gives the same vote for any offset, so tracking only stops
   walking where its code straddles the null, and then dithers one step every
   eight votes. The presets must therefore put the pulse within a fine step of
   the closed loop's own balance for the window to see no step. The in-loop
   balance of the pump sits at an fb - ref of about -23 ps at tt, against the
   -9.1 ps that the fit gives, which is where the aim goes wrong. This is not
   repaired.

   The fit drives both pfd inputs through two inverters, while the loop's
   reference now passes one inverter and fb comes from the divider. Driving
   the fit's reference through the loop's own receiver moved the fitted
   offset from -9.1 to -47.6 ps at tt (-0.1 to -49.6 ps at ss, -13.7 to
   -47.5 ps at ff, make model-params), so the pump's zero-charge error moves
   by tens of picoseconds with the edges' shape. Aimed with those offsets, the
   pulse sat 25.5, 42.0 and 19.6 ps early of the null and lock_drift read
   5.65, 8.53 and 5.98 ps at tt, ss and ff (design runs), so that change is not
   kept. The offset the loop needs is that of the divider's own output stage
   against the receiver, which the fit does not yet drive.

   The fit now drives ref through the loop's receiver with the delay line's
   load, and fb from a copy of the divider's stage from m2 on, with a short
   first run that times the two paths so that the zero comparison has no
   error. Its edges then match the loop's at tt (20 to 80%: ref 44.8 ps
   against 45.2 in lock, fb 54.0 against 52.6), and the offset reads -18.6,
   -8.9 and -17.2 ps at tt, ss and ff. Aimed with that alone the pulse sat
   17.8 ps early at tt and lock_drift read 5.02 ps (design run, not kept),
   because most of the early aim comes from the delay line, not the pump.

Delay line slower on its first edge
   The last preroll times its pulse on the line's first edge after the
   operating point, and every later edge comes sooner: 26.5, 45.2 and 9.7 ps
   at tt, ss and ff, and the same 26.2 to 26.6 ps at tt at codes 0/0, 15/0,
   0/63 and 9/24 (side decks). The internal nodes of the nfet mux tree sit at
   about 1.38 V at the operating point and about 1.13 V one reference period
   after an edge, so only the first edge finds them full. Main's lock run at tt
   showed the same: pulse - ref was 2910 ps on its first edge and 2884 ps on
   every later one. The presets now measure the line's second edge against its
   first in one short session (linememory) and count the difference in the
   aim. With the fitted offset through the loop's own inputs, design runs with
   trtol at 1 gave timing errors of -5.19, -3.96 and -1.98 ps at tt, ss and
   ff against -10.41, -18.01 and -4.31 before, lock errors of 20.99, 4.38 and
   20.21 ps, and lock_drift of 4.73, 5.46 and 5.35 ps. The detector still
   voted late on 25 or 26 of 26 decisions and tracking still stepped twice in
   the window, so the aim is still one to three fine steps early before
   tracking moves it. The product sees the same slower first edge after any
   pause of the reference, where calibration or tracking takes it up.

   With xtrtol at 7 as well (the count's third attempt) the same sources gave
   lock_drift of 4.46, 6.28 and 9.42 ps at tt, ss and ff, timing errors of
   -0.12, -7.73 and 2.14 ps on the blanked cycle after the two steps, and lock
   errors of 18.39, 6.15 and 23.15 ps (design runs on f5ac16f). At ff the two
   steps fell 2 cycles apart in the window's second half. lock_hold stays
   missed at ss and ff. A bang-bang detector without noise votes one way until
   its code straddles the null, so the window sees no step only when the
   presets start within a step of where tracking settles, or when the window
   opens after the walk; the remaining aim error of about 7 to 17 ps before
   the walk is not yet explained.

Pulse aimed a whole number of periods out
   The codes were picked from the first preroll's fb edges, a whole number of
   ring periods from the fb edge. The ring is not even over a reference period
   (see the detector's load), so in lock at tt the pulse centre sat 26 ps after
   the crossing that the quiet ring would have made, against a null of 11.5 ps,
   and the injection pulled about 11 ps a cycle. The aim now comes from the last
   preroll: its one reference edge fires the ungated pulse, and the pulse is
   timed against the crossing extrapolated from the quiet crossings before the
   detector's sample, then moved by that preroll's fb - ref. In design runs
   (second attempt) the codes moved by -9.4, -24.4 and -2.2 ps at tt, ss and ff,
   lock_drift read 3.80, 1.13 and 3.07 ps (met) and the spur -31.90, -31.31
   and -33.26 dBc, so the spur still missed at tt and ss. The pulse still sat
   14 ps late at tt, because fb settled 7 to 14 ps ahead of the reference.

Offset of the pump at zero error
   Driven through the pfd, the pump nets 0.3 fC at zero error at tt, so a locked
   loop holds fb about 9 ps ahead of the reference and the ring moves with it.
   The fit now drives the pump through the pfd into a held vctrl, takes the
   charge of each comparison against the error, and gives the error at which a
   reference period nets nothing; the aim counts it. The first version read the
   leakage 1.5 ns after the pulses, while the pump's output still rang at up to
   1 uA, and gave +8.4 ps at tt instead of -9.2 ps. The leakage is now read
   after 3 ns. With the offset and the shorter sample (third attempt), design
   runs gave spurs of -36.78, -33.39 and -40.01 dBc and lock_drift of 3.66, 1.49
   and 2.72 ps at tt, ss and ff, all met.

Model slower than the transistors after a phase step
   Once the presets matched the locked cycle, the step run's response crossed
   zero at the sixth cycle at tt, three cycles before the model's, and
   model_error_pct read 20.77 at tt and 25.85 at ss in design runs. The first
   three cycles agree within 2 ps, so the proportional path matches and the
   integrating path is stronger on transistors than in the model. The earlier
   figures (19.39, 15.31 and 15.97) came from step runs that started with the
   ring about 1.3 MHz slow, which held the transistor response up. The cause in
   the model is not found.

   Later runs ruled out the time step and the bias. The step run at ss repeated
   with a 10 ps time step (and presets set again at that step) gave the same
   response within 3.2 ps. nbias and pbias moved by under 10 uV through the step
   run at tt, and the band switches' floating nodes showed no trend over 200 ns
   of the open-loop run below (their 4 ns means stayed within 25 mV). Fitting the ring's period in
   each cycle to the mean vctrl of that cycle gives 632 MHz/V with a 10 ns lag
   at tt and 469 MHz/V with 10 to 20 ns at ss, while the prerolls' secant gives
   556 and 375 MHz/V. With the pump held off and the reference stepped as in
   the step run, the ring's period still shortened by about 0.8 ps every cycle
   at ss (0.3 ps at tt). Once the reference toggles every cycle, the ring
   therefore speeds up in a way that vctrl alone does not explain, and the
   model does not hold this.

   Second attempt: the pump's currents come from the pfd-driven run above
   (slopes of 100 to 340 ps) and the model's ring follows vctrl through the
   fitted control pole, solved exactly for each term of the filter's solution.
   model_error_pct read 18.73, 23.09 and 21.26 at tt, ss and ff in design runs.
   Third attempt: the slopes are taken from zero to 250 ps, the range that a
   locked loop and the step use, where the switching charge makes the pump 4
   to 5% steeper (31.5 and 30.8 uA up and down at tt against 30.2 and 30.3).
   In design runs model_error_pct read 16.83, 20.94 and 19.04 at tt, ss and ff,
   so ss still misses. The prerolls now also bring the ring within 0.1 MHz
   instead of 0.25 MHz, because at ff that design run began 0.249 MHz fast,
   4 ps a cycle, and its response ran 9 ps ahead from the first cycle. With
   that tolerance the sign-off run on these sources read 16.83, 20.94 and 13.65
   at tt, ss and ff, so the third attempt misses at ss only.

Ring drift with the pump disabled
   With the pump disabled and vctrl forced, the ring's mean period at ss still
   shortened by 0.042 ps a cycle for every reference cycle (0.023 at tt, 0.010
   at ff). Holding UP and DN low, putting the ring's nbias on its own source or
   removing the reference changed none of it, and the pump's switch gates
   stayed within 254 mV of their rails without switching. The cause is the
   ring's initial state. The bench starts b high, so b's off band switch nodes
   come out of the operating point at ground, and b's first fall drives them to
   about -0.6 V. Each off switch then conducts on every low swing of b, and the
   nodes climb back over microseconds (sw30 from 0.08 to 0.23 V in 240 ns
   against a settled 0.63 V at ss), while the ring speeds up. Started at their
   settled levels the same decks drift by +0.011, +0.004 and -0.005 ps a cycle.
   The loop bench then took those levels from the first preroll, where the
   same bits' nodes on the output tap start low and swing at their settled
   level at once, and started the later prerolls there. In design runs on the
   16-tap line model_agreement then read 4.23% at tt and 13.47% at ss, against
   11.05% and 20.28% before. The same recovery follows any band change in the
   product (Ring, Slow settling after a band change). The loop deck no longer
   writes these start values, because the repair belongs in the ring, and
   model_agreement has not been measured without them since.

Loop bench over its count
   The loop bench at tt ran 13 ngspice sessions on a 906-transistor deck, 51.7
   CPU minutes before any change. The first cut needs no circuit change: every
   session solves with KLU, which gave the same crossings within 1e-17 s on a
   preroll deck without the logic in 57 to 73% of the CPU time; later
   sessions start their operating point from the first preroll's state as
   .nodeset (17 iterations instead of about 2,500); and the lock and step runs
   resume from the last preroll's state, taken 3 ns before its next reference
   edge, instead of running the preroll again from time zero. In design runs
   the bench then took 32.7, 27.9 and 43.7 CPU minutes and 246.0, 195.9 and
   302.7 million iteration-transistors at tt, ss and ff, against 100 million.
   The lock run alone is half of it. Any XSPICE instance in a deck, even one
   adc_bridge on a DC node, raised the time points of a 12 ns preroll from 616
   to 1,011, with about 200 rejected time points at the ring's edges, and
   trtol, itl4, noconvlimit and gear integration changed none of the counts.
   That cause is not found, and the logic's bridges cost the whole-loop runs
   about 60% more time points. The first version of the resumed runs stopped
   for good at the snapshot, because ngspice's stop condition stays true and
   stops the resumed analysis again at once; it is now deleted before resume.

   Second attempt: the cause of the extra time points is ngspice's own. A deck
   with any XSPICE instance has its truncation tolerance lowered from 7 to 1
   unless the variable xtrtol says otherwise, and an .option trtol in the deck
   is overridden, which is why trtol changed nothing above. With xtrtol at 7
   the lock run at tt took 21,075 time points instead of 35,269, and the bench
   126.2 million iteration-transistors instead of 180.8 on the 647-transistor
   deck. The larger time steps move the loop's figures, though: lock_drift at
   tt read 5.11 ps on the 32-tap line and 5.91 ps on the 16-tap line against
   4.31 and 4.90 ps with trtol at 1 (design runs), so xtrtol is not set and the
   count stays over its budget. The lock run at tt also stopped once with a
   time step too small on the falling edge of blank, 2.7 ns before its end,
   where nothing is measured; blank now stays high to the end of the run.

   Third attempt: xtrtol is now set to 7, ngspice's own tolerance for decks
   without XSPICE, and the loop bench's injection fit sweeps only the pulsed
   errors near the null (-30, 0, 30 and 60 ps, with the three blanked ones),
   which gave the full sweep's null and delta on the recorded points of every
   corner; the model bench keeps the full sweep. The counts read 123.9, 123.6
   and 140.2 million at tt, ss and ff (design runs on f5ac16f, with the
   aim's two short sessions). The largest time step then binds: at tt the lock
   run averages 19.4 ps a point against a 20 ps limit. Raising it to 25 ps gave
   109.6 million at tt but moved lock_error from 31.72 to 20.13 ps and the spur
   by 6 dB, while 15 ps gave 153 million and 33.64 ps, so 20 ps is the largest
   step at which the loop's figures hold (design runs at tt on the sources
   before the aim's repair). The lock and step runs alone then take about 80
   million at tt, and the fits and prerolls about 44. The budget needs the
   specification's two-run scheme, a settling run with behavioural ring and
   divider fitted at the corner and 16 cycles on transistors started in lock,
   which is not built.

Figures that hang on the time step
   The loop bench at tt was run twice side by side on the drawn ring
   (``make loop-converge`` on ab2cb90): once with sign-off's deck (largest
   step 20 ps, xtrtol 7) and once with every session's step halved and trtol
   1, so the lock and step runs took 10 ps. Every row kept its verdict, so
   sign-off stays at the 20 ps deck.

   .. list-table::
      :header-rows: 1

      * - Figure
        - 20 ps, xtrtol 7
        - 10 ps, trtol 1
      * - preset delay code
        - 9/26
        - 9/29
      * - lock_error
        - 11.03 ps
        - 8.73 ps
      * - lock_drift (limit 5 ps)
        - 2.77 ps
        - 4.03 ps
      * - spur
        - −50.27 dBc
        - −56.81 dBc
      * - timing error from the injection's null
        - −1.80 ps
        - 1.76 ps
      * - model error
        - 6.60%
        - 5.48%
      * - power
        - 2.089 mW
        - 2.088 mW
      * - lock run, iterations / time points
        - 85,973 / 21,080
        - 154,345 / 44,356
      * - step run, iterations / time points
        - 37,570 / 9,237
        - 67,668 / 19,423
      * - million iteration-transistors, every session
        - 126.5
        - 227.3

   The spur moves by 6.5 dB and lock_drift by 1.3 ps, a quarter of its
   limit, so lock_hold's verdict could turn on the step where it sits near
   5 ps. On the resized schematic ring the same pair gave lock_drift 4.89 and
   3.94 ps and the spur −47.71 and −55.38 dBc (design run on 6cfca81).

Drift at ss on the drawn ring
   On the drawn ring lock_drift reads 2.77, 6.01 and 4.22 ps at tt, ss and ff
   against 5 (sign-off run on c6fa5d4), where the schematic ring with the
   floorplan's estimates gave 4.89, 3.90 and 3.33 ps. Tracking moved the fine
   code twice at ss (33 to 35) during the lock run, and the drift follows
   where those steps fall in the 16-cycle window. The figure is that
   sensitive: before the extraction's small couplings were moved to vss it
   read 4.99 ps at ss and 8.60 ps at ff (loop bench on 87711ef), a change of
   3 fF of wiring. No repair has been tried, and the row is listed in the
   pending list.

Pulse generator and detector
----------------------------

Pulse width spread
   A chain of inverters spread the pulse width about 1.67 times from ss to ff,
   because nfet edges move most with the corner. The width delay now comes from
   pfet pull-ups into nfet gate capacitance, which keeps it within 200 to 330 ps
   at tt, ss and ff.

Detector decides late
   The sense-amplifier flip-flop takes its decision 53 to 86 ps after `sample`
   rises, because with rail-to-rail ramps on a W = 1 um input pair it integrates
   over a long window. `sample` therefore leads the pulse centre by that delay
   (set by xer1p), so that the decision itself falls at the pulse centre.

Detector decides later on ring edges
   On the detector bench's 150 ps ramps the sense-amplifier flip-flop decides
   53 to 86 ps after `sample`, but on the ring's own edges it takes 140 to
   195 ps. The resized pulse generator and detector therefore nulled 87 to
   137 ps before a = b, while the injection nulls 4 to 33 ps after it (inject
   design decks at tt, ss and ff). The pulse now starts one pfet stage after
   dref and `sample` leaves from the first stage, so it leads the pulse's
   start by 65 to 90 ps.

Sample lead that grows at ss
   A lead made by the pfet stage alone grew 1.25 times at ss and left the gap
   between the two nulls at 28 ps there, against 9 ps at tt. The lead is now
   shared with the nfet fall of `sample_b`, and the inject bench gives gaps of
   4.5, 0.2 and 3.3 ps at tt, ss and ff, under one fine step at each.

Pulse width at ff after the start stage
   The added start stage narrowed the pulse to 199 ps at ff. The two width
   capacitors went from L = 0.84 um to 0.9 um, which gives 202 ps.

Detector load while clocked
   While `sample` is high, the detector's input pair loads a and b more and the
   ring runs 0.4 to 0.7% slow for the 8 ns that dref is high. Ending `sample`
   1 to 2 ns after it rises moved the injection's null at ss by 8 ps and left
   a gap of 1.9 fine steps there, so it was not kept at first. In the loop
   bench this load turned out to set the spur: at tt the out edges ran about
   2.5 ps a period late for the six periods after the pulse and as much early
   for the next six, a triangle of about 20 ps peak to peak over each reference
   period, which alone gives about -32 dBc, while the injection's own step of
   about 11 ps gives about -39.5 dBc. `sample` now falls when a slow
   long-channel stage behind `early` turns a series pfet off and pulls it low
   (1.77, 2.76 and 1.16 ns wide at tt, ss and ff, pulse generator bench). The
   stage is driven through two minimum inverters and the lead's trim device was
   shortened to L = 0.25 um, so the lead moved by 3 ps or less. The inject bench
   then gave null gaps of 0.22, 0.71 and 0.01 fine steps at tt, ss and ff, and a
   design run of the loop bench (still with the offset error noted under the
   closed loop) gave spurs of -35.28 and -33.39 dBc at tt and ss against
   -31.90 and -31.31 dBc before.

Detector kick
   The detector's input pair had its sources on the clocked tail, so its gate
   charge on a and b changed with every sample, and the two ring cycles after
   a sample each ran 4.5 to 7.8 ps long. The kick bench (injection off, one
   sample every 16 cycles against a run that never samples) gave 11.56, 25.58
   and 5.57 ps of phase lost a reference period at tt, ss and ff. Neutralising
   nfets with their gates on a and b and their channels on `sample` left 3.7
   and 4.5 ps at tt and ss and moved the detector's null by 21.5 ps (first
   attempt). The pair's sources now sit at vss, so its drains are pulled low in
   every ring cycle whether it samples or not, and two clocked switches above
   it replace the tail. Without a delay on their clock the detector decided
   about 40 ps sooner and its null moved by 8 fine steps (second attempt); a
   7 kohm poly resistor into the switch gates holds the null (third attempt,
   kept). The phase lost is now 0.44, 0.70 and 0.88 ps, and the
   inject bench's null gap in N = 16's band 0.22, 0.30 and 0.58 fine steps at
   tt, ss and ff (block runs). A capacitor in place of the resistor centred the
   null as well, but MIM and junction capacitance move 15 to 20% over the
   corners and slow ss most. The latch behind the pair is a six-transistor
   set/reset stage, one transistor fewer than before.

Injection strength over corners
   The injection switch's nodes cross at about 0.5 V, not at VDD/2, and there a
   minimum nfet conducts 0.50, 1 and 1.69 times at ss, tt and ff, mostly from
   temperature and mobility; an lvt nfet gives 0.51 and 1.67. δ read 0.376,
   0.586 and 0.626 at ss, tt and ff in N = 16's band (inject bench on the
   16-tap line). Three attempts put the conduction into two poly resistors
   around a wider nfet, whose resistance moves about 16% over corners. With
   W = 0.84 um and 2 x 1.7 kohm (first attempt) δ read 0.465, 0.620 and 0.520
   and the null gap 1.55, 0.89 and 0.93 fine steps; with W = 1.2 um and 2 x
   2.0 kohm (second) δ read 0.503, 0.536 and 0.524, but the injection's null
   moved 10 ps later and the gap missed at every corner (1.05, 1.28 and 1.25
   steps); with the pulse's lead retimed for it (third) the gap missed at ff
   (2.03 steps) and δ read 0.331 at ss. The two new nets also slowed the ring
   by about 3%, which took band 0 at ss to 1279 MHz. None was kept.

   On the resized ring the switch is an lvt nfet. At the minimum size (first
   attempt, cf5ba5d) δ read 0.897, 0.631 and 1.012 at tt, ss and ff in N = 16's
   band, because the lock band now carries less capacitance. At L = 0.3 um
   (second attempt, 3e81c68) δ read 0.564 at tt and 0.684 at ff, and at ss the
   correction in N = 18's band (band 0) never rose through zero inside the
   sweep, so the bench gave no figure there. At L = 0.25 um (third attempt,
   85f07a5, kept) δ reads 0.641, 0.373 and 0.763, and 0.103 in N = 18's band at
   ss. At both lengths measured at ss, δ at ff is 1.6 and 2 times δ at ss, while
   the window allows 1.5 times. The resized ring also moved the detector's null
   in N = 12's band to 33.3 and 47.8 ps before the injection's at tt and ff
   (6.99 and 9.94 fine steps), against 4.84 and 4.76 steps before, while the gap
   in N = 16's band is 1.73, 0.24 and 3.07 steps at tt, ss and ff (inject bench
   on 85f07a5). With the keepers to vss that the ring kept (37a0a8e) δ reads
   0.669, 0.401 and 0.787, and the worst gap 7.48, 1.99 and 10.24 steps (inject
   bench, design runs).

Delta read off a fit that moved with the null
   δ was the least-squares slope of the sweep points within 25 ps of the null.
   The correction is steeper before the null than after it, and whether a
   point 25 ps out counted flipped with sub-picosecond moves of the null: the
   same circuit gave 0.49 and 0.62 at tt. δ is now the secant between the
   corrections interpolated at 25 ps either side of the null. The bisection of
   the detector's null also let a trial that missed its aim by a few ps widen
   its bracket, which put the null at ff outside the bracket its own votes
   gave; a trial now counts only inside the bracket.

Detector null in the other bands
   The inject bench now measures the nulls in the bands where N = 12, 16 and
   18 lock. At tt, on the 16-tap line with the first detector, the detector's
   null lay 25.1 ps before the injection's in N = 12's band (band 11, 5.3 fine
   steps) and 6.8 ps after it in N = 18's (band 4, 1.4 steps), against 1.1 ps
   in N = 16's. The slower edges of the low bands move the detector's decision
   against the pulse, and the lead is trimmed in N = 16's band only. With the
   repaired detector the gap in N = 12's band is -23.0, -6.5 and -22.9 ps
   (4.84, 1.34 and 4.76 steps) at tt, ss and ff, against 1.0, 1.5 and 2.8 ps
   in N = 16's band.

   Side decks that drove the detector alone from the recorded a, b and
   `sample` of the tt sweep show the cause. Its null, as the crossing less the
   sample, read 208.7, 179.6 and 166.8 ps in the bands of N = 12, 16 and 18.
   Stretching N = 16's waveforms in time by 1.333 moved it to 211.0 ps, and
   compressing N = 12's by 0.75 moved it to 177.5 ps, while the crossing
   level (0.48 to 0.51 V in every band) and a ±50 mV shift of a and b moved it
   by 9 ps or less. The switches close while a is near 1.4 V and pull p to
   about 1.0 V, and the vote is then a race of about 300 ps against b's side,
   whose nfet conducts only once b passes its threshold near the crossing. The
   null therefore follows b's rise time. Every nfet-input variant tried in side
   decks (lvt, a wider pair, a longer resistor, source resistors, other latch
   sizes) moved the null 29 to 44 ps between N = 12 and 18 at tt, and a
   pfet-input mirror moved it 2 to 5 ps. The injection's null moves as well,
   because its correction at zero error grows with frequency. It moves 18, 40
   and 12 ps from N = 12 to 18 at tt, ss and ff, so a detector with the same
   edge sensitivity at every corner can't follow both ss and ff. At ss most of
   the injection's move comes from the pulse width: narrowing the raw pulse
   from 294 to 264 ps in copies of the sweep decks moved its nulls from 17.4,
   39.9 and 57.4 ps to 12.0, 25.5 and 32.1 ps and raised δ in N = 16's band
   from 0.329 to 0.391.

   Second attempt: an lvt input pair of W = 1.5 um and a 14 kohm clock
   resistor gave gaps of 1.63, 0.94 and 3.54 fine steps at tt, ss and ff, with
   kicks of 1.26, 1.62 and 1.80 ps, and slowed the ring (band 5 at tt needed
   0.806 V against 0.795 V). Third attempt: an lvt pair of W = 1 um and a
   10 kohm resistor gave 2.19, 1.08 and 3.29 steps with kicks of 0.80, 0.99
   and 1.37 ps. In both the lvt pair decides early at ff, so N = 16's gap sits
   15 to 17 ps late there, and δ at ss was 0.330 and 0.331. Neither is kept.
   The next repair is a pulse narrowed to about 250 to 265 ps at ss with ff
   held at 200 ps or more, and a detector whose input pair is less edge
   sensitive (pfet input), centred at ff by a transistor delay instead of the
   poly resistor.

Detector offset over mismatch
   The kit puts mismatch on the threshold only, scaled by 1/sqrt(W L). Over
   eight fixed-seed samples the repaired detector's offset had a sigma of 37.0,
   38.0 and 36.4 mV at tt, ss and ff against 20 mV (bbpd_mismatch bench,
   design runs), and the first detector's 25.3 mV at tt. With mismatch on one
   group of devices at a time the input pair gave 35.7 mV, the latch nfets
   6.1 mV and the clock switches 1.1 mV. Lengthening the pair to L = 0.5 um
   (third attempt) met the row with 15.9, 18.1 and 14.6 mV and kicks of 0.61,
   1.50 and 0.34 ps, but its larger gate charge on a and b made the null more
   edge-sensitive, and the null gap in N = 12's band grew to 7.58, 1.34 and
   8.57 fine steps (inject bench, design runs), with δ at ss 0.320. It is not
   kept, because the offset and the null gap both set the injection's timing,
   and the gap's error is systematic. A pfet-input detector sized for matching
   is the repair for both rows.

Control logic
-------------

Locked rose again on the reference's return
   `miss` falls at the first fb edge after the reference returns, before the
   state machine has seen the loss, so `locked` came back for about two cycles
   and relock read 0.016 us in the logic bench. A rise of `miss` now toggles a
   flop clocked by `miss`, and the loss stays pending until HOLD takes it.

Unknown outputs from a set latch
   The first version of that fix was a latch with an asynchronous set and no
   reset. The reset test found unknown outputs on the instance started in
   TRACK, and Yosys refuses a flop with both an asynchronous set and reset. The
   toggle flop above replaced it.

Carry case too close to a tap end
   The carry case first started from the calibrated codes, and tracking with
   injection on settled a few steps away and carried twice. Its starts are now
   placed at least 4 fine steps beyond the end of a tap, and any number of
   carries in the expected direction is accepted.

Tracking settles off the calibrated point
   With injection on, the model's vote balance sits about 20 ps (three fine
   steps) before the a/b null, while CAL with injection off lands within about
   6 ps of it, because the injection's own null lies about 15 ps after the
   crossing at tt. The logic bench therefore holds the timing error after lock
   to 30 ps rather than the 15 ps of the plan's budget.

Reset released on no edge in the transistor loop
   The first reset synchroniser cleared its two flops with the reset. Verilator
   starts every flop at zero, so in the d_cosim wrapper the reset never saw an
   edge and the preset levels came out only at the first reference edge. The
   synchroniser flops are now set by the reset, and the levels come out 0.3 ns
   after it as before. The logic acts two reference cycles after the release.

A lost reference that moved the band search to ff's other band
   The first case for a reference lost during BAND required the band of one
   undisturbed cold lock. At ff with N = 16 it failed four times, choosing band
   13 where that lock chose 12. The target lies between the two bands (band 12
   counts 65 or 66 over a window and band 13 counts 63, against 64), so the
   search ends in either by where fb stands when the count starts. Cold locks
   started at ring phases 0, 3, 7 and 11 chose 12, 12, 13 and 13. The case now
   accepts any band that an undisturbed cold lock from one of those four phases
   ends in, and every one of the four losses at ff then locked in band 13
   within 12.94 us of the return (logic bench of the sign-off run on cb0dadf).

Forced band 0 locked only in the model
   The release case in TRACK forced band 0 at N = 16 and waited for lock in it.
   It locked only because the model's ring went on along its end slope below
   the fitted points (vctrl 0.167 V at tt). Band 0 runs at about 1.25 GHz at
   0.4 V, and once the model holds f flat beyond its fitted span the case could
   not reach TRACK. The case now forces band 7 for the release in TRACK, and a
   new case forces band 0 and releases it from LOCK, where the loop stays
   unlocked until the release.

Real-number model
-----------------

Bandwidth at ff, N = 12
   N = 12 locks in band 15 at 0.66 V at ff, where Kvco is 631 MHz/V, so Kvco/N
   is 32% above that at N = 16 and the closed-loop bandwidth reached 6.32 MHz
   (model bench at ff). No single pump current keeps 10% of margin on both
   bandwidth rows (0.8 of the current gives 4.87 MHz at ff and 1.09 MHz at ss).
   The pump current is therefore cut to three quarters for N of 14 or less.

Missed reference edge
   A reference edge in the same time step as a timed model event was missed,
   so DN stayed on for a whole cycle and the phase jumped 3.1 ns. Edges are now
   found through a level compare.

Ring phase that never reached its target
   Icarus rounds a wait under 1 fs to zero, so the ring phase stopped just
   short of its target and the simulation hung. Crossing times are rounded up
   by 2 fs.

No a/b slope at ff
   The ring fit took the a/b slope at the null from the samples within 3% of a
   period of each crossing and needed three of them. With a 20 ps step at ff
   there were two or three, so a netlist change elsewhere could stop the loop
   bench with "no a/b slope at the null". The slope is now fitted through the
   two samples on either side of each crossing, which must lie within a tenth
   of a period.

Divide ratio lost in the reset
   The lock testbench wrote N on the first bus cycle after the reset's release,
   while the reset synchroniser still held the logic, so the write was lost
   and every lock and relock run of the model bench ran at N = 16. The
   testbench now writes N two reference cycles after the release, as the logic
   bench does, and prints the ring's frequency when it has settled. The model
   bench refuses a lock whose frequency is not N times the reference's within
   1%. At tt the cold lock then read 11.662, 11.678 and 13.006 us at N = 12, 16
   and 18, in bands 11, 6 and 4 (model bench, design run), against 11.678 us at
   all three before.

Divider delay at fast bands
   Where the ring period is shorter than the divider's delay, the out edge just
   before fb is the wrong one to time from. The fit takes the divider's delay
   only where the period exceeds 1.2 ns.

Band 0 locked near ground
   The ring's shape was fitted at VDD/2 and 0.25 V either side and went on
   along its end slope beyond them. Band 0, forced with N = 16, then locked at
   vctrl 0.032 V at ff, 0.167 V at tt and 0.485 V at ss (release_in_track case
   of the logic testbench, run by hand at each corner on the parameters of the
   model bench on commit 3fd3435). The schematic ring does not slow below
   0.4 V, where its vctrl leg is off, and band 0 at ff stays near 1.50 GHz
   there. Each measured band is now fitted at 0.4 V and VDD − 0.4 V as well and
   held flat beyond. On sets fitted this way (the model bench on commit
   ab204fb), the logic bench failed only release_in_track, because band 0 at tt
   runs 1247 MHz at 0.4 V and cannot reach N = 16.

One quadratic across the pump's range
   A quadratic through 0.4 V, VDD/2 and VDD − 0.4 V followed the schematic
   ring's frequency within 5% but put Kvco 5 to 18% low from 0.6 V to 0.1 V
   above VDD/2 at tt, ss and ff (one sweep of the ring over all bands at 13
   vctrl levels on commit 3fd3435, outside the benches). The quadratic through
   VDD/2 and 0.25 V either side is kept, and each side has its own outer
   quadratic through the end point.

Ring phase across an end point
   The ring's phase over each step was taken with the frequency linearised at
   the start of the step. With almost no C2, a DN pulse moves vctrl across the
   bottom point at once, and a step that began on the flat side kept the ring
   at its end frequency after vctrl had come back. A 200 ps step at N = 14 in
   the test loop then overshot to +123 ps in two cycles instead of decaying. A
   step that starts or ends beyond an end point now takes the secant between
   its two ends.

Jitter estimate
---------------

The notes below come from design runs of `model/jitter.py` at tt on the
netlists of the model bench on c3f6fb8 (the drawn ring's extraction, the other
blocks as schematics), and the shares of the bias line from the model bench at
tt of the sign-off run on 3511fd4, on the same netlists.

Every switching node counted in the pulse's timing
   The first edge-path estimate counted every node that crossed mid-supply
   between the reference edge and the end of the pulse, 95 crossings, and gave
   1.36 ps rms a pulse. The taps past the selected one switch as well but do not
   reach dref, and the inner node of the pulse generator's NAND stack alone gave
   1.13 ps, because it moves at 25 uA. Each path is now traced back from the
   pulse's edges through the transistors that conduct at each crossing. The
   trace gave 0.82 ps over 37 edges, and 0.88 ps over 42 once the nodes that the
   mux's channels join to its output were counted as well.

Ring off frequency at the fitted vctrl
   At the fitted model's vctrl for 1.0 GHz (band 7, 0.9378 V) the kick deck's
   ring ran at 989.5 MHz, because the model interpolates band 7 between the
   measured bands. The estimate now measures the ring in a 12 ns run first and
   moves vctrl along the fitted Kvco once, to 0.9567 V, where it runs at
   998.5 MHz.

Shared bias noise over its budget
   The bias and mirrors give 9.22 ps of the 9.34 ps estimate, against 2.0 ps in
   the budget, so the row (10 ps) is met and the stretch (7 ps) is not. The
   reference branch that sets psum and nsum is mirrored 16 times into every
   stage. Its flicker sets the line below about 3 MHz, and its white noise,
   about 100 Hz/√Hz of frequency noise, sets it above. The injection removes 63%
   of the phase error once in 16 ns and takes only 1.6 dB off at 10 MHz, so each
   decade from 100 kHz to 31.25 MHz adds 4 to 5 ps. At 100 kHz the nsum diode
   (xnsum, W 1 um, L 0.5 um) gives 48% of the line, the fixed leg (xfix) 25% and
   the bias cell's nbias diode 21%, nearly all flicker. At 10 MHz the fixed leg
   gives 36%, the nsum diode 35%, the nbias diode 12% and the psum diode 8%.
   Filtering nbias harder reaches only the bias cell's share. The repair left is
   to degenerate the fixed leg and to run the psum and nsum reference branch at
   a lower mirror ratio with longer devices, both in the drawn ring, which must
   then be drawn and checked again. It has not been tried yet.
