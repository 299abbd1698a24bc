Control logic
=============

The control logic (``lowland_ctrl`` in ``rtl/``) powers the loop up, finds the
ring's band, waits for lock, calibrates the injection delay, tracks drift and
recovers from a lost reference. Every register and the bus run on the reference
clock. One counter runs on the divided clock ``fb`` (``lowland_fbcount``), and
its count crosses to the reference domain by a two-flop request and acknowledge
handshake. The missing-reference input acts on the loop's controls without a
clock, because the state machine stops with the reference. The coarse and fine
delay codes are registered on the reference's falling edge, after the rising
edge has left the delay line, so a code change or a carry never splits an edge.
The reset is asserted at once and released through two flops in each clock
domain, one ``lowland_reset_sync`` instance a domain.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - ``ref_clk``
     - in
     - 62.5 MHz reference, clock of every register and of the bus
   * - ``fb``
     - in
     - divided ring clock, clocks the band-search counter only
   * - ``rst_n``
     - in
     - reset, active low, asserted asynchronously and released through two flops
       on ``ref_clk`` and two on ``fb``
   * - ``near``, ``miss``
     - in
     - from the pfd cell: phase error under about 200 ps, and DN without UP at two
       successive fb edges
   * - ``late``
     - in
     - decision of the bang-bang detector, one a reference cycle
   * - ``bus_wr``, ``bus_addr[2:0]``, ``bus_wdata[7:0]``
     - in
     - register write, taken on the rising edge of ``ref_clk``
   * - ``bus_rdata[7:0]``
     - out
     - register read, combinational from ``bus_addr``
   * - ``band[3:0]``
     - out
     - ring band code (a higher code switches in more capacitance)
   * - ``n[4:0]``
     - out
     - divide ratio
   * - ``coarse[3:0]``, ``fine[5:0]``
     - out
     - delay line tap (0 to 15) and binary fine code (0 to 63), changed on the
       falling edge of ``ref_clk``
   * - ``pump_en``, ``preset``
     - out
     - charge pump enable, and the tie of vctrl to its preset divider
   * - ``pump_low``
     - out
     - turns off a quarter of the charge pump's up and down current, high while
       N is 14 or less
   * - ``inj_en``
     - out
     - injection pulse enable
   * - ``pd``
     - out
     - bias power-down, high while the control register's enable bit is clear
   * - ``locked``, ``ref_lost``, ``cal_fail``
     - out
     - status, as in the status register
   * - ``state[2:0]``
     - out
     - state, encoded as in the state table

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 16 14 62

   * - Address
     - Name
     - Reset
     - Fields
   * - 0
     - control
     - 0x09
     - bit 0 enable, bit 1 force band, bit 2 force codes, bit 3 injection allowed
   * - 1
     - N
     - 16
     - divide ratio; a write outside 12 to 18 is refused and leaves the old N, and
       a write of the N in use is ignored
   * - 2
     - band
     - 8
     - write: forced band; read: band in use
   * - 3
     - coarse
     - 8
     - write: forced tap (bits 3 to 0); read: tap in use
   * - 4
     - fine
     - 32
     - write: forced fine code (values over 63 are taken as 63); read: code in use
   * - 5
     - status
     - 0x00
     - read only: bits 2 to 0 state, bit 3 locked, bit 4 cal_fail, bit 5 ref_lost
   * - 6
     - lock windows
     - 2
     - number of successive 32-cycle windows with the right fb count before LOCK
       waits for ``near`` (1 to 15, a write of 0 is taken as 1)
   * - 7
     - steps per tap
     - 31
     - fine steps worth one coarse tap, used by the carry; written by CAL, and
       writable for tests (values over 63 are taken as 63)

An accepted write to N sends the logic to BAND at once, in every state but
RESET. A write of the N already in use is not accepted, so a locked loop stays
in TRACK. Forced band and codes override the found ones at the outputs as soon as
their control bit is set. With force band set, BAND keeps the forced band and
goes straight to LOCK. With force codes set, LOCK goes straight to TRACK and
TRACK holds the forced codes. Clearing the force band bit while it is set sends
the logic to BAND in every state but RESET, because no search has found a band.

Kvco/N rises toward low N at every corner, most at ff, where N = 12 to 14 lock
in band 15 below mid-rail. A quarter of the pump current is therefore turned off
for N of 14 or less, which holds the closed-loop bandwidth within the
specification's limit. ``pump_low`` is registered from N on the reference
clock, so it follows an accepted write one cycle after N, while BAND holds the
pump off.

States
------

.. list-table::
   :header-rows: 1
   :widths: 12 6 42 40

   * - State
     - Code
     - Action
     - Leaves
   * - RESET
     - 0
     - bias up, vctrl preset, pump and injection off
     - after 64 reference cycles with enable set
   * - BAND
     - 1
     - binary search of the band, MSB first, vctrl preset and pump off
     - after 4 steps, to LOCK (a window thrown away is counted again)
   * - LOCK
     - 2
     - preset released, pump on
     - to CAL once the fb count equals the window in two successive windows of 32
       cycles and ``near`` has then been high for 16 cycles; to BAND after 500
       cycles (8 us)
   * - CAL
     - 3
     - injection off, delay calibration
     - to TRACK, with ``cal_fail`` set if no sign change was found
   * - TRACK
     - 4
     - injection on, fine tracking, ``locked`` high. Lock time counts to
       ``locked``, which rises as TRACK starts, before tracking has moved the
       delay code from CAL's code to where it settles.
     - to BAND on a window count off by 2 or more
   * - HOLD
     - 5
     - vctrl preset, pump and injection off, codes kept, ``ref_lost`` high
     - when ``miss`` has fallen, to RELOCK (or to LOCK if no calibrated codes are
       stored)
   * - RELOCK
     - 6
     - stored band and codes, pump on from the preset
     - to TRACK once one window count is right and ``near`` has then been high for
       16 cycles; to BAND after 500 cycles (8 us)

LOCK, CAL, TRACK and RELOCK go to HOLD once the state machine sees the loss of
the reference, which is after the reference has returned, since it stops with
it. Every state but RESET goes to BAND on an accepted N write or the release of
a forced band, and to RESET when enable is cleared. A return to BAND always
passes LOCK and CAL again before injection is enabled.

Band search
-----------

Each step sets the trial code, waits 8 reference cycles for the ring to settle
and counts fb over 64 reference cycles. A count above 64 means that the ring is
too fast, so the trial bit, which adds capacitance, is kept. After the fourth
step the last kept trial and the last refused trial are the two codes on either
side of the target (the refused one is the kept one plus 1), and the one whose
count lies nearer 64 is chosen. A step takes about 79 cycles with the
handshake, so the search takes 5.1 us.

The count is the difference of two snapshots of the fb-domain counter requested
exactly one window apart. A snapshot that has not returned when the next one is
due (fb stopped) reads as a count of zero.

A window during which the reference stops counts fb for the whole absence, since
the window is timed by the reference (166 against 57 across a 2 us loss at N =
16 in the model at tt). A window is therefore thrown away, and the step settles
and counts again, when ``miss`` was seen between the start of the window and its
result, or when the count exceeds what band 0 can give at the preset. That limit
is 2,304 ring cycles divided by N, rounded down (192 fb cycles at N = 12, 144 at
N = 16, 128 at N = 18). Band 0 at the preset runs at 1.92 GHz at ff, the fastest
corner, which is 1,967 ring cycles in a window, and the limit leaves 17% above
that. The lowest code the search can try is band 1, so a window with the
reference present stays under the limit.

Calibration and tracking
------------------------

The detector's flip-flop sets ``late`` when a is above b at the pulse centre.
The stable injection point is the crossing where a falls through b, so ``late``
high means that the pulse centre lies ahead of that crossing and the delay must
grow. In a design run of the bbpd cell at tt with a falling through b, ``late`` was
high when sampled before the crossing and low after it, and the model's detector
follows the same sense. Around the other crossing, where a rises, the same rule
walks away, so calibration cannot settle there.

CAL starts at tap 8, the middle of the line, with the fine code at mid range
(32), and takes 16 votes a step, after 3 cycles for the new code to reach a
decision. The first vote sets the direction, and the tap moves one at a time
until the majority vote changes sign. The null then lies between code 32 of the
last two taps. A binary search at the tap where the sign changed finds the
smallest fine code whose vote is no longer late, and a second search does the
same at the tap before it. The search covers codes 0 to 32 at the later of the
two taps and 33 to 63 at the earlier, so each takes 6 votes or fewer. The
difference of the two fine codes is the number of fine steps in one tap. Of the
two aligned codes, the one whose fine code lies nearer mid range is kept, so the
steps per tap are measured on the pair of taps across which tracking carries
from the kept code toward the other tap. CAL takes 3.6 to 4.6 us in the model
runs below.

A search that ends at code 0 of the later tap, or finds no code up to 63 at the
earlier, has no aligned code at that tap. Both taps have one whenever the fine
span is two taps or more. If only one has, its code is kept and the steps per
tap keep their value (the reset value, a written value or the last
measurement). If the walk reaches tap 0 or 15 without a sign change, or neither
tap has an aligned code, ``cal_fail`` is set, the codes go back to tap 8 and
fine code 32, and the loop goes on to TRACK locked without injection.

In TRACK each vote adds +1 (late) or −1 to a sum. When the sum reaches +8 or −8
the fine code moves one step and the sum starts again, and after 32 votes
without a step the sum is cleared. A step beyond fine code 63 moves to the next
tap with the fine code 64 less the steps per tap, and a step below 0 to the tap
before with the steps per tap less 1, so the delay moves by one fine step.

Missing reference
-----------------

``miss`` is ignored in RESET and BAND, where a trial band slips cycles by design,
except that a band window during which it was seen is counted again. In every
other state a rise of ``miss`` asserts ``preset``, clears ``pump_en`` and
``inj_en``, forces ``locked`` low and ``ref_lost`` high, all without a reference
edge. The rise also toggles a flop clocked by ``miss``, and the loss stays pending
until the state machine has taken it in HOLD, so the controls stay off after
``miss`` falls again with the returning reference. The synthesis flow must treat
``miss`` as the clock of that flop and of nothing else.

Reset
-----

``rst_n`` low clears every register at once, without a clock. Its release
passes two flops on ``ref_clk`` and two on ``fb``, so the state machine and the
bus act from the third reference edge after the release, and the fb counter
counts from the third fb edge. A bus write in the first two reference cycles
after the release is lost. RESET then lasts 64 cycles, and BAND follows at the
66th reference edge. The synchroniser's flops are set, not cleared, by the reset
and clear the registers through an inverter, so a simulator that starts every
flop at zero (Verilator) still sees the reset's edge.

Simulation start in TRACK
-------------------------

The transistor loop starts locked, so ``lowland_ctrl`` has parameters that start
it in TRACK. Their defaults are the product's reset.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Parameter
     - Default
     - Effect when ``START_TRACK`` is 1
   * - ``START_TRACK``
     - 0
     - reset state TRACK, with ``pump_en``, ``inj_en`` and ``locked`` high and
       ``preset`` low
   * - ``START_N``
     - 16
     - reset value of N
   * - ``START_BAND``
     - 8
     - band in use (also the reset value of the forced band)
   * - ``START_COARSE``
     - 8
     - tap in use, 0 to 15
   * - ``START_FINE``
     - 32
     - fine code in use, 0 to 63
   * - ``START_STEPS``
     - 31
     - fine steps per tap for the carry

The N, band, coarse, fine and steps defaults also set the product's reset
values in RESET, so they must stay at 16, 8, 8, 32 and 31 outside simulation.
The outputs take these levels as soon as the reset is asserted. After the
release they hold through the synchroniser's two reference cycles, and tracking
starts at the third reference edge.

Verification
------------

``benches/logic.py`` builds the logic with the real-number model
(``model/pll_model.sv``) and runs ``rtl/tb/logic_tb.sv`` once for each case,
then the reset test ``rtl/tb/reset_tb.sv``. It prints one line a case and
``failures``, the number of failed checks, and exits non-zero on any build or
run error or a missing parameter file. Every case also checks that the delay
codes change only while the reference is low, that ``ref_lost`` never rises in
RESET or BAND, and that HOLD is entered only after the reference has stopped.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Case
     - Checks
   * - cold lock
     - at N = 12, 16 and 18 with the parameters of each corner: ``locked`` within
       20 us, calibration passed, injection on, ``pump_low`` high at N = 12 only,
       mean timing error in the model under 30 ps over 64 cycles (two fine steps
       and the offset of the vote balance given below), lock and TRACK held for
       320 cycles
   * - N write
     - 16 to 12 and 16 to 18 in TRACK: BAND within 3 cycles with injection and
       ``locked`` off, relock within 20 us at the new N without passing HOLD,
       ``pump_low`` low before the write and high after it at N = 12 only
   * - same N
     - locked at N = 16, a write of 16: no state change, and TRACK, ``locked`` and
       injection held for 320 cycles
   * - refused N
     - writes of 0, 11, 19 and 31 read back 16 and leave TRACK and lock undisturbed
   * - pump setting
     - with enable clear, writes of N = 15, 14, 15, 12, 18 and 13 give ``pump_low``
       low, high, low, high, low and high two cycles later, and a refused write
       of 11 leaves it high
   * - lost reference
     - 2 us (four return phases, at every corner) and 100 us (two, at tt):
       controls off and ``ref_lost``
       high 100 ns into the loss and at its end, relock within 3 us of the return,
       band and codes kept
   * - lost reference in BAND
     - at N = 16 with the parameters of each corner, the reference stopped for
       2 us in each of the four search steps (32, 60 and 2 cycles into the count
       window, and 66 cycles in, during the count's handshake): BAND outputs kept
       and ``ref_lost`` low during the loss, at least one window thrown away when
       the loss falls inside a window, no HOLD or RELOCK, lock within 20 us of the
       return in a band that an undisturbed cold lock at N = 16 chose from one of
       four ring phases, calibration passed, injection on. At tt the case runs a second time with ``miss``
       hidden from the logic, so that the count limit alone must catch the loss
   * - stuck detector
     - ``late`` held high: ``cal_fail`` set, injection off, lock held
   * - forced codes
     - forced band, tap 11 and fine code 41 at the outputs and in the read-back,
       a forced fine code of 200 taken as 63, kept through lock, released when
       the control bits clear
   * - forced band released
     - at tt, band 7 and then band 0 forced and released 100 cycles into LOCK
       (band 0 can't reach 1 GHz inside the pump's range), and band 7 forced,
       locked and released in TRACK: BAND within 3 cycles, lock within 20 us of
       the release in a band that a cold lock at N = 16 chose, calibration
       passed, injection on
   * - carry
     - started in TRACK by the parameters above, a few fine steps short of the
       end of a tap, upward and downward: at least one carry, every tap change
       one tap the expected way with the fine code reloaded from the steps per
       tap, lock held throughout and the timing error within its limit
   * - reset in every state
     - reset in each of the seven states gives the reset values (``pump_low``
       low) at once and BAND within 80 cycles of the release
   * - reset test
     - no unknown output with the reset applied before any clock, with clocks in
       reset, and for 400 cycles after release, for the product reset and for a
       start in TRACK at N = 12 (``pump_low`` high from the reset); BAND at the
       66th reference edge after the release, and the fb counter of each
       instance two edges behind the fb edges since the release

The undisturbed cold locks at N = 16 that set the accepted bands are the one
from the reset and three more with the ring's phase moved by 3, 7 and 11 cycles
(``+phase0``), because a target between two bands gives either.

The figures below come from the logic bench of ``signoff run signoff/pll.toml``
on a clean clone of c93cce3, on the model parameter sets of tt, ss and ff in
``tests/cases`` (model, fitted by ``make model-params`` to schematic benches of
the resized ring with its band keepers, the 104-transistor pfd, the 16-tap
delay line and the repaired detector). The bench took 37 CPU seconds, and every
one of its 40 cases passed.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - cold lock at N = 12, 16, 18, from the reset's release (us)
     - 11.7, 11.7, 12.0
     - 12.3, 11.5, 12.1
     - 12.0, 11.8, 12.0
   * - fine steps per tap from CAL at N = 12, 16, 18
     - 28, 27, 27
     - 28, 28, 27
     - 26, 26, 25
   * - band of the cold lock at N = 16, from the reset and the three phases
     - 6, 6, 7, 6
     - 3, 3, 3, 3
     - 13, 14, 14, 14
   * - relock after 2 us, worst of four return phases (us)
     - 1.52
     - 1.82
     - 2.03
   * - relock after 100 us, worst of two return phases (us)
     - 1.50
     -
     -
   * - lock after a 2 us loss in BAND, from the return, worst of four steps (us)
     - 10.7
     - 11.6
     - 12.8
   * - band after a 2 us loss in BAND, in each of the four steps
     - 7, 7, 6, 6
     - 3
     - 14, 13, 13, 14
   * - lock after the release of a forced band, in LOCK (band 7 and band 0)
       and in TRACK (band 7) (us)
     - 10.6, 10.2, 10.6
     -
     -

At ff and N = 16 the target lies between two bands (12 and 13 on the first
ring, 13 and 14 on the resized one), which count just over and just under 64
in a window. With a resolution of one fb cycle, the choice
between them depends on the phase of fb at the start of the window, so an
undisturbed cold lock chooses either. The bench therefore runs the cold lock at
N = 16 from four ring phases (``+phase0``) and accepts, after a loss in BAND or
the release of a forced band, any band that one of those cold locks chose.

In TRACK with injection on, the model's vote balance sits 15 to 20 ps before
the a/b null (three or four fine steps at tt), while CAL, with injection off,
lands within about 6 ps of it, because the injection's own null lies about 15 ps
after the crossing. The carry cases start at least six steps beyond the end of
a tap for that reason.

The deliberate test bug ``tests/faults/cal_wrong_way.patch`` makes the coarse
walk go against the vote, and the bench must then report failures.

The logic lints clean with ``verilator --lint-only -Wall``, builds in Icarus
(``iverilog -g2012``) and synthesises with ``yosys -p "read_slang rtl/*.sv;
synth -top lowland_ctrl"`` without warnings.
