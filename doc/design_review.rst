Design review
=============

The plan was reviewed twice before and during the first loop's design, by readers
who had only the specification and the plan. Each row below is a fault they could
show with a concrete case. Rows R1 to R9 come from the first review and were fixed
in the plan before any circuit was drawn. Rows S1 to S6 come from a second reading
of the plan and the specification, in which nothing was simulated. Severity is
high where the fault breaks a binding row or leaves the loop unable to lock, and
medium where it costs margin or gives a wrong figure. Every figure in the last
column is from the schematic. The ring and loop figures come from one
``signoff run signoff/pll.toml``, the block figures from each block's testbench
run with ``signoff sim`` at the corners named.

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
     - ring bench: Kvco at the 1 GHz band 546, 401 and 645 MHz/V at tt, ss and
       ff; model rows phase_margin, bandwidth_low and bandwidth_high, pending
   * - R2
     - A detector on node b through a buffer nulls at b = VDD/2, half a stage
       delay after a and b cross, where the switch does nothing. Calibration parks
       the pulse there and the spur reaches −22 to −27 dBc.
     - high
     - The detector is one sense-amplifier flip-flop with a and b on its inputs,
       so its null is a = b at every N and corner.
     - loop bench timing_error_ps (4.6, 20.5 and 26.4 ps at tt, ss and ff) and
       spur_dbc, still open: the injection's own null lies 32 to 47 ps after
       a = b
   * - R3
     - Inside the pulse the detector sees only the residual error, so its offset
       is magnified by 1/(1 − δ) and a timing error measured in the pulse cannot
       exceed half its width.
     - high
     - The detector samples a − b at the pulse centre from a half-width replica,
       and the timing error is measured on a cycle whose pulse is blanked.
     - loop bench timing_error_ps on the blanked cycle; bbpd bench offset over
       mismatch samples
   * - R4
     - A 1 ns start error is more than half a ring period, so injection captures
       the ring one cycle off and the pump takes 4 to 8 us to unwind it.
     - high
     - The loop bench starts from 200 ps. In the product, injection waits for
       `near` to be high for 16 cycles. The model takes the error modulo one
       ring period.
     - loop bench lock_error_ps (11.8, 46.1 and 20.6 ps), though its start error
       is still 293 to 349 ps rather than 200 ps; logic bench case, pending
   * - R5
     - 16 taps and 16 fine steps cannot give 2.0 ns at ff, 10 ps steps at ss and a
       fine span over one tap together, because ss is about twice as slow as ff.
     - high
     - 32 coarse taps and 32 thermometer fine loads, fine span of two taps or more,
       fine at mid during the coarse search.
     - delayline bench: range 2.23 ns at ff, fine step 7.8 ps at ss, fine span
       2.36 taps or more; logic bench carry case, pending
   * - R6
     - RELOCK enabled injection after one good frequency window while the phase
       could still be two ring periods off, so `locked` rose early.
     - medium
     - Injection waits for `near` for 16 cycles after the count.
     - logic bench relock cases and model row relock_time, still pending
   * - R7
     - HOLD could not be entered with the reference stopped, because the state
       machine runs on the reference, and the pump drove vctrl to a rail.
     - medium
     - A flop on fb samples DN and clears the pump and injection enables without
       a clock.
     - pfd bench `miss` cases; logic bench missing-reference case, still pending
   * - R8
     - A beta multiplier makes Icp·R vary from 0.79 to 1.31 over corners, which
       drops the margin to 43 to 49° and lifts the bandwidth to 5.95 MHz.
     - medium
     - V/R bias on res_high_po, so Icp·R follows only the supply.
     - chargepump bench: Icp 30.3, 24.3 and 37.7 uA at tt, ss and ff, Icp·R over
       VDD within 1%; model rows, pending
   * - R9
     - The loop bench repeated the whole fit and ran 4.5 us, about 33 minutes a
       corner.
     - medium
     - The bench measures only what its presets need and runs a short settle.
     - loop bench cpu_min: 31.2, 31.0 and 35.7 minutes, still over the 20 of the
       plan
   * - S1
     - After an accepted change to N = 12 in TRACK, the old band cannot reach
       750 MHz. TRACK has no exit for lost lock, the fast fb looks like a missing
       reference, and RELOCK reuses the band with no timeout, so the loop hangs.
     - high
     - An accepted N write, lost lock with the reference present, and a timeout in
       LOCK or RELOCK must return to BAND with injection off, then CAL.
     - logic bench, not built yet
   * - S2
     - The missing-reference flop, clocked through the logic's clock tree, can
       sample the DN pulse that its own fb edge started. A returning reference
       then turns the pump off and relock fails.
     - high
     - The flop is placed in the pfd cell and clocked directly by fb. Its input is
       DN and not UP, so the fb edge's own DN pulse and the PFD's reset pulse
       never reach it.
     - pfd bench at tt, ss and ff: `miss` stays low in lock and with fb 15 ns
       ahead, and rises with the reference stopped
   * - S3
     - In a long loss vctrl floats on about 31 pF and leaks toward a rail (32 mV/ms
       at 1 nA). Relock from a rail takes about 3.4 us, over the 3 us limit.
     - medium
     - In HOLD, `miss` must assert the pump's preset so that vctrl sits at its
       preset, and relock_time is taken as the worst over return phases from
       there.
     - chargepump bench: hold drift 0.0012 mV/us at ss; logic and model, not
       built yet
   * - S4
     - A code change while the reference edge is inside the line can give the edge
       the new tap and the old fine code (a 130 ps jump at ss), or a glitch pulse
       from a skewed select.
     - medium
     - Codes are registered at the delay line on the reference's falling edge,
       after the rising edge has left the last tap.
     - delayline bench: longest delay 5.13 ns at ss; dref is gated by ref, so a
       code change after the falling edge gives no extra edge; register in the
       logic, not built yet
   * - S5
     - A binary coarse search at ss with N = 18 can end at tap 31 although a
       crossing lay beside tap 17, leaving about 100 ps of tracking range.
     - medium
     - Start at tap 16 and step one tap at a time toward the first sign change.
     - logic bench, not built yet
   * - S6
     - With the reference gone the state machine and registers freeze, so `locked`
       stays high and a relock measured to `locked` reads about zero.
     - high
     - `miss` forces `locked` low and ref_lost high without a clock, and relock is
       timed to the next rising edge of `locked`.
     - logic bench and model row relock_time, not built yet
