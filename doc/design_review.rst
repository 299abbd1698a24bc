Design review
=============

The plan was reviewed three times, by readers who had only the specification,
the plan and, for the last review, the first loop's figures. Each row below is a
fault they could show with a concrete case. Rows R1 to R9 come from the first
review and were fixed in the plan before any circuit was drawn. Rows S1 to S6
come from a second reading of the plan and the specification, and rows R10 to
R13 from a review of the logic, the model and the corner plan after the first
loop. Rows R14 to R26 come from a review of the landed logic, model and loop
and of the plan for the layout, and rows R27 to R35 from a review of the
repairs and of the plan for the drawn ring, the flow and the corrector. The
first two reviews simulated nothing, and the later ones ran a few cases of
their own besides reading. Severity is high where the fault breaks a binding
row or leaves the loop unable to lock, medium where it costs margin or gives a
wrong figure, and low where it would show only in a case that the product
avoids. The ring, model, inject and loop figures of rows R1, R17 and R27 to R30
come from ``signoff run signoff/pll.toml`` and ``signoff run
signoff/ring.toml`` on a clean clone of c6fa5d4, with the ring drawn and
extracted and the other blocks as schematics. Rows R12, R19, R20, R22, R25,
R26 and R31 to R35 keep the figures of the sign-off run on c93cce3 (the
schematic ring with the floorplan's estimates), the other rows those of the
run that closed them, and the block figures come from each block's
testbench run with ``signoff sim`` at the corners named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With all of the stage current through the vctrl device, Kvco/f is at least
       1/(0.9 V − Vth), about 2.5 GHz/V at 1 GHz. The loop then crosses near 8 MHz
       with about 20° of margin once the PFD's sampling lag is counted.
     - high
     - A fixed bias leg carries about 80% of each stage's current. The loop filter
       is sized from the measured Kvco.
     - ring bench on the extracted ring: Kvco at the 1 GHz band 590, 493 and
       626 MHz/V at tt, ss and ff; model rows phase_margin 56.91, 58.31 and
       56.69°, bandwidth_low 1.722, 1.390 and 1.515 MHz and bandwidth_high
       4.228, 3.221 and 4.840 MHz at tt, ss and ff
   * - R2
     - A detector on node b through a buffer nulls at b = VDD/2, half a stage
       delay after a and b cross, where the switch does nothing. Calibration parks
       the pulse there and the spur reaches −22 to −27 dBc.
     - high
     - The detector is one sense-amplifier flip-flop with a and b on its inputs.
       Its null lies several fine steps from the injection's, so the null
       gap is not met and is pending.
     - inject bench (row null_gap), listed in the pending list
   * - R3
     - Inside the pulse the detector sees only the residual error, so its offset
       is magnified by 1/(1 − δ) and a timing error measured in the pulse cannot
       exceed half its width.
     - high
     - The detector samples a − b at the pulse centre from a half-width replica,
       and the timing error is measured on a cycle whose pulse is blanked.
     - loop bench timing_error_ps on the blanked cycle, 24.1, 57.6 and 12.7 ps
       at tt, ss and ff; inject bench blanked detector null 2.7 ps from the
       injection's null at tt; detector offset over eight mismatch samples
       (project row detector_offset, 20 mV or less) 37.0, 38.0 and 36.4 mV at
       tt, ss and ff on the repaired detector, listed in the pending list
   * - R4
     - A 1 ns start error is more than half a ring period, so injection captures
       the ring one cycle off and the pump takes 4 to 8 us to unwind it.
     - high
     - The loop bench starts from 200 ps. In the product, injection waits for
       `near` to be high for 16 cycles. The model takes the error modulo one
       ring period.
     - loop bench initial_error_ps 199.0, 199.1 and 198.5 ps and lock_error_ps
       20.5, 23.6 and 17.9 ps at tt, ss and ff;
       logic bench cold-lock cases, in which injection waits for near; the model
       takes the error modulo one ring period
   * - R5
     - 16 taps and 16 fine steps cannot give 2.0 ns at ff, 10 ps steps at ss and a
       fine span over one tap together, because ss is about twice as slow as ff.
     - high
     - 32 coarse taps and 32 thermometer fine loads, fine span of two taps or more,
       fine at mid during the coarse search.
     - delayline bench: range 2.23 ns at ff, fine step 7.8 ps at ss, fine span
       2.36 taps or more; logic bench cases carry_up and carry_down. Replaced
       by the 16-tap line of rows R22 to R24
   * - R6
     - RELOCK enabled injection after one good frequency window while the phase
       could still be two ring periods off, so `locked` rose early.
     - medium
     - Injection waits for `near` for 16 cycles after the count.
     - logic bench reflost cases at four return phases; model row relock_time
       1.50, 1.76 and 2.02 us at tt, ss and ff, worst of eight return phases
       after a 2 us and a 100 us absence
   * - R7
     - HOLD could not be entered with the reference stopped, because the state
       machine runs on the reference, and the pump drove vctrl to a rail.
     - medium
     - A flop on fb samples DN and clears the pump and injection enables without
       a clock.
     - pfd bench: miss 2.01 to 2.02 fb cycles after the first missing reference
       edge at tt, ss and ff; logic bench reflost cases, with preset high and
       the pump off through the loss
   * - R8
     - A beta multiplier makes Icp·R vary from 0.79 to 1.31 over corners, which
       drops the margin to 43 to 49° and lifts the bandwidth to 5.95 MHz.
     - medium
     - V/R bias on res_high_po, so Icp·R follows only the supply.
     - chargepump bench: Icp 30.3, 24.3 and 37.7 uA at tt, ss and ff, Icp·R over
       VDD within 1%; model rows as in R1
   * - R9
     - The loop bench repeated the whole fit and ran 4.5 us, about 33 minutes a
       corner.
     - medium
     - The bench measures only what its presets need and runs a short settle.
     - loop bench CPU minutes under the sign-off's load (presets, lock run,
       step run, whole bench): 7.5, 26.2, 14.1 and 51.4; 6.7, 22.9, 11.9 and
       44.9; 9.6, 31.8, 17.4 and 62.9 (the fit adds 3.5 to 4.0) at tt, ss and
       ff, over the plan's budget and listed as loop-runtime
   * - R10
     - The `miss` flop set whenever two fb edges came with no reference edge
       between them, which is any cycle slip with fb ahead. A trial band in BAND
       or an N write in TRACK then read as a lost reference and sent the loop to
       HOLD and RELOCK on codes never found. The pfd cell at tt with fb 12% fast
       and the reference present set `miss` once a slip.
     - high
     - A second flop on fb in the pfd cell. `miss` needs DN and not UP at two
       successive fb edges, which no slip gives while fb runs under twice the
       reference rate. The logic ignores `miss` in RESET and BAND, and an
       accepted N write goes to BAND at once.
     - pfd bench at tt, ss, ff and the four crossings: no miss with fb 12% and
       33% fast (4 and 10 slips) or with a reference edge within 30 ps of an fb
       edge before a slip, and miss 2.01 to 2.02 fb cycles after the first
       missing reference edge; logic bench N-write cases, and in every case
       ref_lost never rises in RESET or BAND
   * - R11
     - Reading the loop filter's R and C from the netlist's geometry gives the
       nominal 13 kOhm at every corner, while res_high_po moves about −16% at ff
       and +18% at ss. The model would then print 5.29 MHz at ff against a real
       4.36 MHz. A comparison with injection on hides the error.
     - high
     - The fit measures R, C1 and C2 at the corner with a short .op and .ac of
       the loopfilter cell, so a changed capacitor moves the model, and the
       model comparison steps the reference phase with injection off.
     - model bench: R, C1 and C2 measured at the corner (13.0 kOhm, 30.0 pF and
       1.30 pF at tt, 15.6 kOhm, 33.5 pF and 1.46 pF at ss, 10.9 kOhm, 26.7 pF
       and 1.15 pF at ff); the C2 fault gives 23.9, 26.3 and 24.3° at tt, ss and
       ff; loop bench model_error_pct 16.8, 20.9 and 13.7 % with injection off
       at tt, ss and ff (ss listed as a miss)
   * - R12
     - Kvco/f falls along a band, and at ff N = 12 locks in band 15 near
       0.66 V, where Kvco/N is about 30% above that at N = 16. With R at its ff
       value the closed-loop bandwidth passes 5 MHz.
     - high
     - The margin and bandwidth are taken at each N's own band and lock voltage.
       The pump current is cut to three quarters for N of 14 or less, because no
       single current keeps 10% of margin on both bandwidth rows.
     - model bench over N = 12 to 18 at each N's band and lock voltage:
       bandwidth_high 3.97, 2.47 and 4.58 MHz and bandwidth_low 1.73, 1.14 and
       2.09 MHz at tt, ss and ff with the cut pump current (6.32 MHz at ff
       before the cut); chargepump bench ratio 0.752 to 0.754
   * - R13
     - The loop bench could not fit in 30 CPU minutes a corner even as two runs:
       28 measured cycles on transistors, the presets and a settling run that
       keeps the delay line's 388 devices come to 38 to 43 minutes.
     - medium
     - Presets are measured once, then the lock run and the step run go side by
       side as separate single-thread ngspice processes, each held to 30 CPU
       minutes and the bench to 40.
     - loop bench CPU minutes of each run, as in R9; the bench is over its 40
       minutes at every corner and the lock run at ff over its 30, listed as
       loop-runtime
   * - S1
     - After an accepted change to N = 12 in TRACK, the old band cannot reach
       750 MHz. TRACK has no exit for lost lock, the fast fb looks like a missing
       reference, and RELOCK reuses the band with no timeout, so the loop hangs.
     - high
     - An accepted N write, lost lock with the reference present, and a timeout in
       LOCK or RELOCK must return to BAND with injection off, then CAL.
     - logic bench cases nwrite_16_to_12 and nwrite_16_to_18: BAND within three
       cycles with injection and locked off, relock at the new N, HOLD never
       entered
   * - S2
     - The missing-reference flop, clocked through the logic's clock tree, can
       sample the DN pulse that its own fb edge started. A returning reference
       then turns the pump off and relock fails.
     - high
     - The flop is placed in the pfd cell and clocked directly by fb. Its input is
       DN and not UP, so the fb edge's own DN pulse and the PFD's reset pulse
       never reach it.
     - pfd bench at tt, ss and ff: two flops on fb, both clocked directly by fb;
       miss low in lock and with fb 12% and 33% fast, and high with the
       reference stopped
   * - S3
     - In a long loss vctrl floats on about 31 pF and leaks toward a rail (32 mV/ms
       at 1 nA). Relock from a rail takes about 3.4 us, over the 3 us limit.
     - medium
     - In HOLD, `miss` must assert the pump's preset so that vctrl sits at its
       preset, and relock_time is taken as the worst over return phases from
       there.
     - logic bench reflost cases at tt, ss and ff: preset high and the pump off
       through a 2 us and a 100 us loss; model row relock_time as in R6;
       chargepump bench hold drift 0.0012 mV/us at ss
   * - S4
     - A code change while the reference edge is inside the line can give the edge
       the new tap and the old fine code (a 130 ps jump at ss), or a glitch pulse
       from a skewed select.
     - medium
     - Codes are registered at the delay line on the reference's falling edge,
       after the rising edge has left the last tap.
     - the codes are registered on the falling edge of ref_clk, checked in every
       logic bench case; in the transistor loop the logic moved the fine code
       from 13 to 14 at tt and from 20 to 22 at ff, and left it at 20 at ss,
       without losing lock
   * - S5
     - A binary coarse search at ss with N = 18 can end at tap 31 although a
       crossing lay beside tap 17, leaving about 100 ps of tracking range.
     - medium
     - Start at tap 16 and step one tap at a time toward the first sign change.
     - logic bench cold-lock cases at N = 12, 16 and 18 with each corner's
       parameters, and the fault cal_wrong_way
   * - S6
     - With the reference gone the state machine and registers freeze, so `locked`
       stays high and a relock measured to `locked` reads about zero.
     - high
     - `miss` forces `locked` low and ref_lost high without a clock, and relock is
       timed to the next rising edge of `locked`.
     - logic bench reflost cases: locked low and ref_lost high 100 ns into the
       loss with no reference edge; model row relock_time, timed to the next
       rise of locked
   * - R14
     - Releasing a forced band in LOCK kept band 0, which no search wrote, and
       the model locked with vctrl at 0.155 V (tt) and 0.019 V (ff), with
       `locked` and injection on.
     - high
     - Releasing a forced band returns to BAND.
     - logic bench release_in_lock (band 7 forced) and release_in_track (band 0
       forced): both back in band 6 at tt, 10.63 and 10.65 us after the release
   * - R15
     - A reference lost during BAND: the window across the gap counted 167
       against 57 and was taken, giving band 9 for band 6 at tt and lock 23.3 us
       after the return at ss.
     - high
     - A window that saw `miss`, or whose count exceeds 2304/N fb cycles (band 0
       at the preset with 17% margin), is thrown away and counted again.
     - logic bench bandloss cases at tt, ss and ff, the reference lost for 2 us
       in each of the four search steps, and bandloss_tt_count_only with `miss`
       hidden: every loss ends in a band that an undisturbed search ends in and
       locks within 11.82 us of the return
   * - R16
     - The model let vctrl reach 2.13 V at ss and −0.2 V at tt and ff, which hid
       R14 and R15.
     - high
     - The fit measures the pump's output range at the corner, and the model
       holds vctrl inside it.
     - model test with the pump held on (unequal limits, both directions);
       fitted range 0.001 to 1.785 V at tt, 0.004 to 1.692 V at ss, 0.001 to
       1.879 V at ff
   * - R17
     - Band 0 reaches 1318 MHz at ss on a schematic with 2 fF a node, and an
       extracted ring runs at 0.45 to 0.8 of a bare schematic.
     - high
     - Every ring node carried its floorplan's wire estimate while the ring was
       resized for band 0 at 1.30 GHz or more at ss (R27). The drawn ring
       replaced the estimates with its extraction, ran 12 to 14% faster than
       they said, and after a fixed plate on each node and a retrim of the
       bank reaches 1343 MHz at ss (Design failures, Extracted ring against
       its estimates).
     - range_high_drawn on the extracted ring alone (signoff/ring.toml): band
       0's top 1803, 1340 and 2520 MHz at tt, ss and ff; the ring bench in
       signoff/pll.toml on the merged extraction gives 1806, 1343 and
       2526 MHz, and 1247 MHz at ss_cold (Corner crossings)
   * - R18
     - The detector's sample lengthens the next ring cycles by about 21 ps a
       reference period at ss, a spur near −34 dBc by itself.
     - high
     - The input pair's sources sit at vss and two clocked switches above it
       replace the tail, so the pair's gate charge no longer changes with the
       sample; a poly resistor delays the switches' clock to hold the null.
     - kick bench (project row detector_kick, 2 ps or less): 0.44, 0.70 and
       0.88 ps a reference period at tt, ss and ff in block runs, against
       11.56, 25.58 and 5.57 before; loop row spur
   * - R19
     - With the pump disabled the ring's period at ss shortens by about 0.8 ps a
       cycle once the reference toggles (model_agreement 20.94% at ss).
     - medium
     - The pump's switch gates are parked at their rails with `en` low, within
       254 mV (upv at ff) of them, and never switch. The drift comes from the
       ring: b starts high, so its off band switch nodes start at ground, b's
       first fall drives them to about −0.6 V, and they take microseconds to
       recover while the ring speeds up. With those nodes started settled the
       drift at ss is +0.011 instead of −0.042 ps a cycle per reference cycle.
       Each switch node now has a keeper (R29), and the loop deck writes no
       start values on those nodes.
     - drift side decks at tt, ss and ff (variants as is, UP and DN held, nbias
       on its own source, no reference, nodes settled); loop row
       model_agreement 5.12, 4.47 and 6.29% at tt, ss and ff; the ring bench's
       settling after a band change (R29)
   * - R20
     - δ is 0.36, 0.59 and 0.69 at ss, tt and ff with a minimum standard nfet
       switch.
     - medium
     - Not yet repaired. a and b cross near 0.5 V, where a minimum nfet conducts
       0.50, 1 and 1.69 times at ss, tt and ff; three attempts with poly
       resistors around a wider nfet met δ or the null gap, never both. On the
       resized ring the switch is an lvt nfet of W 0.42 um and L 0.25 um, and δ
       reads 0.669, 0.401 and 0.787 at tt, ss and ff. At each of three lengths
       δ at ff was 1.6 to 2 times δ at ss, while the window allows 1.5 (Design
       failures, Injection strength over corners).
     - inject bench δ (project row inject_delta); listed in the pending list
   * - R21
     - The timing error is measured from where a and b cross, while the loop
       locks on the injection's null, 31.7 ps later at ss.
     - medium
     - The loop bench subtracts the injection's null, fitted in the same run,
       from the pulse's distance to the crossing, and prints both. The presets
       now fit the pump's offset through the loop's own pfd inputs and count
       the delay line's slower first edge, which took the error from −10.41,
       −18.01 and −4.31 ps to −0.12, −7.73 and 2.14 ps at tt, ss and ff.
     - loop rows timing_error (from the null) and timing_from_crossing_ps
   * - R22
     - The loop bench spent about 230,000 Newton iterations a corner on a
       906-transistor deck, 159 of CI's 211 CPU minutes.
     - high
     - The loop bench counts every session, solves with KLU, starts later
       operating points from the first preroll's state and resumes both runs
       from the last preroll's state. The delay line has 16 taps through an
       nfet tree and 6-bit binary fine loads in 188 transistors, and the deck
       holds 643 with the band keepers (R33).
     - loop bench counts: 180.8, 152.0 and 214.7 million iteration-transistors
       at tt, ss and ff, against 100 (244.0, 198.6 and 299.5 before), and a
       647-transistor deck; with xtrtol at 7 and the injection fit near its
       null only, 123.9, 123.6 and 140.2; on the resized ring 126.5, 127.1 and
       145.0; the count is listed in the pending list with its three attempts,
       and the two-run scheme is the repair left
   * - R23
     - With a 4-bit coarse code a calibration from tap 16 starts at tap 0.
     - high
     - CAL starts at tap 8 with fine at 32.
     - logic bench cases calibrate from both sides of the null at tt, ss and ff
   * - R24
     - Untrimmed binary fine loads make the 31 to 32 step 3.5 to 6.4 times the
       mean.
     - medium
     - Each bit's capacitor trimmed with its wire estimate in place.
     - delay line bench: all 63 fine steps positive, 7.19 to 8.17 ps at ss
       (project row fine_step_ss, 9 ps or less)
   * - R25
     - The detector's lead is trimmed in N = 16's band only, while the ring's
       edge rate moves 1.5 to 2 times between N = 12 and 18.
     - medium
     - Not yet repaired. The inject bench now measures the nulls in the bands
       where N = 12, 16 and 18 lock; in N = 12's band the detector's null lies
       about 23 ps (4.8 fine steps) before the injection's at tt and ff, and
       7.48 and 10.24 steps from it on the resized ring. The
       nfet-input detector's null follows b's rise time, and two lvt input
       pairs with longer clock resistors left 1.63 to 3.54 steps (Design
       failures, Detector null in the other bands).
     - inject bench (project row null_gap, worst of the three bands); listed in
       the pending list
   * - R26
     - The divider is checked at 1.2 GHz, while band 0 reaches 1318 MHz at ss
       and 1576 MHz at ss and −40 °C.
     - medium
     - Cells 0 and 1 take the modulus from the next cell's y node instead of its
       output and an inverter, and cell 0's a-flop is wider; the divider bench
       checks every ratio at 1.1 times band 0's top, which it measures itself.
     - divider bench (project row divider_ratios, no ratio wrong) at tt, ss
       and ff on the resized ring (1978, 1517 and 2665 MHz, every ratio
       right); its search, which ``make divider`` runs, gave a highest rate of
       1.6, 1.8 and 1.5 times band 0 in the sign-off run on c93cce3; the four
       crossings (Corner crossings)
   * - R27
     - With 15 fF of wire on out, a and b alone, band 0's top fell to 1425 MHz
       at tt and 1072 MHz at ss, because about 50 of each node's 53 fF were the
       next stage's gates.
     - high
     - The inverters are a 10/0.15 standard pfet and a 4/0.15 lvt nfet, the
       starving mirrors have eight fingers a stage behind half-width diodes,
       both legs of the stage current are scaled together, and the band
       capacitors were trimmed with every node's floorplan estimate in place.
       On the drawn ring the bank was trimmed again against the extraction,
       with bit 0's switch at L = 0.3 um and a fixed 1.39 um plate from each
       of out, a and b to vss.
     - ring bench on the extracted ring: band 0's top 1806, 1343 and 2526 MHz
       and band 15's bottom 487, 354 and 715 MHz at tt, ss and ff, largest
       band step 7.51, 7.84 and 6.72%; at the four crossings the largest step
       is 8.70% (ss_cold) and band 15's bottom at most 706 MHz (ff_hot)
   * - R28
     - A resize through the fixed leg alone drops Kvco/f by about 1/1.2 and
       bw_min at ss to about 0.94 MHz, and the minimum switch's δ at ss to
       about 0.29.
     - high
     - Both legs were scaled by the same 0.93, which holds the fixed leg's
       share at lock, and the filter is unchanged. The injection switch is an
       lvt nfet, whose δ still misses (R20).
     - ring bench Kvco at the 1 GHz band 590, 493 and 626 MHz/V at tt, ss and
       ff on the extracted ring; model rows as in R1; inject bench δ 0.631,
       0.377 and 0.730 in N = 16's band, listed in the pending list
   * - R29
     - An off band switch's node falls below ground after a band change and
       loads the ring for microseconds, and the loop deck hid it by starting
       those nodes settled.
     - medium
     - Each switch node has a keeper, an nfet from the node to vss with its gate
       at nbias, which settles the node's low point near -0.2 V. The plan's
       keeper from vdd took longer than none and lifted the node to 2.5 V
       (Design failures, Settling after a band change). The keepers are drawn
       with the bank, and the loop deck writes no start values on the switch
       nodes.
     - ring bench on the extracted ring, a change from band 15 to band 0 while
       running (settling run at a 5 ps step): the period within 0.1% of its
       settled value after 80 cycles at tt, ss and ff and 58 to 97 cycles at
       the four crossings, against 17 with the estimates, because the drawn
       switch nodes carry two to three times the estimated capacitance; the
       loop bench at every corner with no start values on the switch nodes
   * - R30
     - A 25 ps largest time step instead of 20 moved lock_error at tt by
       11.6 ps, and a 10 ps step with trtol 1 moved the presets and every loop
       figure.
     - medium
     - The loop bench takes its largest step and trtol as parameters, and
       ``make loop-converge`` runs it at tt on sign-off's deck and with every
       step halved and trtol 1 side by side, and prints each figure's change
       and each row's verdict. On the drawn ring no verdict differs, so
       sign-off keeps the 20 ps deck (Design failures, Figures that hang on
       the time step). The 10 ps step first stalled on the extraction's
       couplings under 0.1 fF, which now go to vss (Small couplings at a 10 ps
       step).
     - convergence run on ab2cb90, recorded in the design failures and the
       README's cost section: lock_error 11.03 and 8.73 ps, lock_drift 2.77
       and 4.03 ps, spur −50.27 and −56.81 dBc, at 126.5 and 227.3 million
       iteration-transistors
   * - R31
     - The divider is clocked from `out`, after the corrector's skew stage, so
       the corrector would move fb against the injection's null.
     - high
     - Not built yet. The output buffer's `div` port ahead of the skew stage
       comes with the corrector.
     - not built yet
   * - R32
     - nbias drives 65% of every stage's current with a gain of about 6.8 GHz/V,
       so its noise is common to the three stages and adds coherently.
     - high
     - Not built yet. The jitter estimate carries the bias and its mirrors as a
       line of their own.
     - not built yet
   * - R33
     - The loop deck held 647 of its 650 transistors, while the corrector and
       12 keepers add about 30.
     - medium
     - The pfd went from 120 to 104 transistors. Its missing-reference gates
       are the input stages of its two fb flops, and the `near` flop squares
       its own RC edge. With the 12 keepers the deck holds 643. Room for the
       corrector is not yet found.
     - loop row loop_deck (650 or fewer): 643; pfd bench at tt, ss, ff and the
       four crossings before and after (Design failures, Phase-frequency
       detector)
   * - R34
     - At `.op` the ring does not run, so the corrector's integrator rests at
       one end of its range, and a full settle costs more than the corrector
       bench's count.
     - medium
     - Not built yet. The corrector bench starts its integrator from the duty
       measured with the corrector held off.
     - not built yet
   * - R35
     - The model went on along each band's end slope past its fitted points,
       and band 0 forced at ff reached `locked` at 0.032 V.
     - low
     - Each band is fitted at 0.4 V and VDD − 0.4 V besides the three inner
       points and held flat beyond them, and a band that can't reach its target
       inside that span is no lock point.
     - model tests at a rail and with band 0 forced where it can't reach N =
       16's rate (it never reports lock); logic bench case
       release_unreachable_in_lock
   * - —
     - Reset was released without a synchroniser in the reference and fb
       domains, and a write of the N in use cost an 11 us relock.
     - medium
     - Two flops release reset in each domain; a write of the N in use is
       ignored.
     - reset test (BAND at the 66th reference edge, the fb counter two edges
       behind); logic bench nwrite_same_16
