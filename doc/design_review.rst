Design review
=============

Before any design work the plan was put through three independent passes of reading and hand
calculation, with a few short ngspice runs to show a failing case. A second pass over the plan, by
reading alone, added cases C1 to C4, and a reading of the power-on reset section after those
changes added D1 to D4. The multiplier, once drawn and signed off, was read again as a block with
short transients and operating points on its extracted netlist, which added E1 to E9. The repair of
E1 and E2 changed the sign logic and its sizing, and one reviewer who saw only the requirements, the
plan and a summary of the change ran transients of its schematic, which added F1 and F2. Drawing the
power-on reset and running its clears row on the extracted block added I1 to I4, and one reviewer who
saw only the requirements, the plan and a summary of the reset's change ran its own decks of the
schematic and added I5 to I7. Signing off that change on the extracted block added I8 to I10. Each finding
below holds a failing case of the plan or the block as it stood, the change made, and the test or run
that covers it. A cover that belongs to a block not built yet is marked
open, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - A plain VGS reference moves a 2.75 V reset threshold to between 2.34 V and 3.07 V over
       corners and temperature. With the ramp ending at 3.3 V and the threshold rows stretch, a tile
       held in reset at its 3.0 V minimum supply passed.
     - high
     - The ramp ends at 3.0 V and ramp.clears requires release before 3.0 V at every corner. The
       reference cancels VTH to first order within a spread of +-3%.
     - The clears row at every corner and temperature at both rise times, and the
       rise_threshold row on the 1 ms rise (``signoff run signoff/tile_por.toml`` of 2026-12-21 on the extracted block): rst is released at 2.737 V (fs, 27 C) to
       2.824 V (ff, 125 C), and ``batten_tiles.por.sizing`` keeps the highest point of its budget plus
       3 sigma at 2.858 V. The planted divider with its threshold near 3.05 V fails the clears row
       (fault por_high_threshold, same run).
   * - R2
     - A latch whose reset was held off still powered up cleared at seven corners, because its drain
       capacitance makes Q lag, so the clears row could not fail at power-up.
     - high
     - Power-up is judged on rst itself, asserted within 10% of VDD from 1.0 V until release. Latches
       are judged after dips from a set state, and the register bit is clocked.
     - The clears row judges rst and rst_n from 1.0 V, a latch biased to power up at 1, and the latch
       and the clocked register bit after each dip; the planted faults rst tied to vss and early
       release fail it (faults por_rst_tied and por_early_release, ``signoff run signoff/tile_por.toml`` of 2026-12-21 on the extracted block).
   * - R3
     - With a locked row ``tap_mdac:*``, a row met at one step and missed later could be listed again
       as pending while CI stayed green.
     - medium
     - The locked pending list names each open item. No configuration-wide wildcard stands for a built
       block, and a met row leaves the locked list.
     - ``signoff run`` compares the project's pending list with the locked one in its lock check, and
       fails on a row under which nothing fails. ``tap_mdac:spec:run`` was dropped from the project's
       copy because nothing fails under it.
   * - R4
     - Cutting bit 6 to 15 units leaves an odd group in the 4 x 8 second-segment array, which has no
       centre site, so the planted MSB fault could not be built.
     - medium
     - The fault straps one bit-6 unit's drain to vss in the layout and the netlist, placement
       unchanged. The placer refuses an odd group in an array without a centre site.
     - The placer refuses the cut array with an error that names b6 (``tests/test_array.py``,
       odd-group cases). The ``msb_unit`` fault (``tests/faults/msb_unit.patch``) straps one bit-6
       unit's drain to vss in the layout and the netlist, its build exits 0, LVS still matches, and
       ``signoff run`` of 2026-12-20 caught it on spec:dnl at 4.10 to 4.12 LSB at all 45 points.
   * - R5
     - About 220 simulation runs at 10 to 43 s each gave 40 to 90 CPU minutes against a 25-minute
       budget on 2 cores.
     - high
     - The codes bench is a short form rebuilt from bit currents, held to a full sweep at tt by the
       short_form row. The budget counts runs.
     - ``taskset`` runs of 2026-12-20 on two cores. On the extracted multiplier one run took
       4.2 CPU s (codes), 33.1 s (sweep), 32.4 s (step), 3.1 s (compliance) and 438 s (impulse8),
       43.7 CPU min for the bench runs of a ``signoff run`` against 38 CPU min in the budget, the
       step bench and impulse8 being over theirs. The whole ``.ci/run`` on a fresh clone under
       ``taskset -c 2,3`` took 36 min 26 s, and ``signoff run`` alone under ``taskset -c 0,1``
       took 35 min 2 s, within the 60 minutes of the specification, so the benches keep their forms.
   * - R6
     - A stacked dummy has a floating middle node, so neither device is shorted and LVS counts 96
       extra devices.
     - medium
     - The middle diffusion of every stacked unit is contacted, and that of a dummy is tied to vss.
     - ``signoff run signoff/tap_mdac.toml`` on ``mirror_w3_l8_lc1_ref2_outx2_rows2``, a 2 x 2
       core in a ring of 12 stacked dummies: netgen dropped all 24 dummy devices on both sides and
       matched the 8 active devices. The mirror cells, both segment cells and ``tap_mdac`` itself,
       with 48 dummy units in its two arrays, pass LVS in the same run.
   * - R7
     - Dividing the major-carry current difference by I/4 halves the predicted sigma, so sizing to it
       gives a true sigma near 0.38 LSB and a yield near 74%.
     - medium
     - DNL(63 to 64) = (I6 - sum of I0 to I5 - I/8) / (I/8). The model check tolerance is
       1 LSB = 2 uA.
     - The sizing test holds the predicted sigma of DNL(63 to 64) to a hand calculation and to a
       numpy draw (``tests/test_sizing.py``). Every CI run holds it to the 40 mismatch samples of
       the schematic within 30% (``batten_tiles.mdac.montecarlo`` after ``signoff run``); the run
       of 2026-12-20 gave 0.1594 LSB against 0.1597 LSB. The model check holds Y to a quarter of the
       weight current, 2 uA at 8 uA, and its test passes a model whose full scale is 1.5 uA off at
       8 uA in every set (``tests/test_modelcheck.py``).
   * - R8
     - The layout step held the whole generator and several full sign-off runs.
     - medium
     - The build order has thirteen steps.
     - Step sizes are read at each issue.
   * - C1
     - With VDD rising in 1 us, a reference that needs about 4 us to charge leaves the divider above
       it, so rst is released early and stays low. A slow ramp passes at every corner.
     - high
     - The ramp bench takes the rise time, and clears runs at 1 us and at 1 ms. On the fast rise rst
       must be released within 20 us after VDD reaches 3.0 V, and a latch biased to power up at 1
       must be found cleared.
     - The clears row at trise = 1 us at every corner and temperature (``signoff run signoff/tile_por.toml`` of 2026-12-21 on the extracted block): rst is
       released 7.1 us to 12.8 us after VDD reaches 3.0 V, and the biased latch is found cleared.
   * - C2
     - Each millivolt of reference-pair offset moves the threshold by about 9.5 mV, so 18 mV of
       offset on top of the corner budget puts it at 3.0 V. The power-on reset had no Monte Carlo run.
     - high
     - A binding clears_mismatch row over 40 fixed-seed samples at tt, and the reference and
       comparator pairs sized as code to a 3-sigma threshold shift of 50 mV.
     - The clears_mismatch row: clears is 1 in all 40 samples (``signoff run signoff/tile_por.toml`` of 2026-12-21 on the extracted block). The sizing of the
       reference pair is in ``tests/test_por_sizing.py`` (see D2).
   * - C3
     - The latch and the register bit are set once, so the dip to 1.0 V is judged on bits that the dip
       to 2.0 V already cleared. A reset released too early at 1.2 V passes.
     - medium
     - The latch and the bit are set to 1 again, and seen at 1, just before each dip.
     - The clears row: the latch and the bit are written and seen at 1 before each dip and found at 0
       after it, at every point and in every sample; the planted early release fails it (``signoff run signoff/tile_por.toml`` of 2026-12-21 on the extracted block).
   * - C4
     - A Verilog-A model that ignores s and holds I at 8 uA matches at all 128 codes with s = 0, and
       both planted model faults are still caught.
     - medium
     - The model check runs all codes at s = 0 and s = 1, a second weight of 4 uA, and one point
       with iw1 = 8 uA and iw2 = 6 uA, with a tolerance of I/4 of the weight used.
     - The model check in every CI run (``make modelcheck``), at all 128 codes of both signs with
       8 uA, 4 uA, and 8 uA with 6 uA. The planted fault model_ignores_sign fails it at s = 1 in all
       three sets, 254.2 uA off at 8 uA (``signoff run``, 2026-12-21), and its test fails a
       synthetic model that ignores s (``tests/test_modelcheck.py``).
   * - D1
     - In the 1.0 V dip the reference collapses and must restart. If rst is released at 1.2 V on the
       way back up, the latches cleared at the start of the dip still read 0, while the tile runs
       out of reset from 1.2 V to the rising threshold.
     - medium
     - From its assertion in a dip until release, rst is held as at power-up. On the slow rise the
       release on recovery is no lower than 50 mV below the power-up release of the same run, and
       the fast run dips and recovers at the fast slope.
     - The clears row at both rise times (``signoff run signoff/tile_por.toml`` of 2026-12-21 on the extracted block): on the slow rise every release on
       recovery lies within 0.6 mV of the power-up release, and on the fast rise rst is asserted in
       each dip before the supply recovers and released at most 12.2 us after VDD is back at 3.0 V.
       The planted early release fails it.
   * - D2
     - A sample fails clears only when its threshold moves by about 250 mV. A sizing that leaves out
       the reference gain of about 4 gives a true sigma near 67 mV while all 40 samples still pass.
     - high
     - A binding threshold_spread row of the project's own: the standard deviation of ramp.vrise_v
       over 40 samples at most 20 mV, and the sizing's predicted sigma within 30% of it.
     - The threshold_spread row: 10.11 mV over the 40 samples (``signoff run signoff/tile_por.toml``
       of 2026-12-21 on the extracted block), against 10.40 mV predicted with the reference's gain of
       5.45, whose loop now holds the units' body effect (I10). Every CI run holds the two within 30%
       (``batten_tiles.por.montecarlo`` after ``signoff run``), ``tests/test_por_sizing.py`` holds the
       prediction to a hand calculation and the gain to the simulated one.
   * - D3
     - A PTAT-plus-VGS reference cancels the temperature slope but not the process skew, so a 2.75 V
       threshold spans 2.58 V to 2.91 V before mismatch, and the divider adds about 11 mV of sigma.
     - medium
     - The threshold budget comes from a simulation of the chosen reference at all 15 corner and
       temperature points, the divider joins the sizing code, and the highest corner plus 3 sigma
       stays below 2.95 V.
     - ``python -m batten_tiles.por.sizing`` (run of 2026-12-21, with the mirror split and the
       resistors in bars) takes the budget from a run of the reference and divider at all 15 points,
       2.736 V to 2.825 V, and the highest point plus 3 sigma, 2.858 V, stays below 2.95 V. The
       rise_threshold stretch row is met at every point, 2.737 V to 2.824 V (``signoff run signoff/tile_por.toml`` of 2026-12-21 on the extracted block).
   * - D4
     - Every item read rst and the latches that rst clears, so rst_n tied to vdd passed everywhere.
     - medium
     - rst_n is judged with rst in every item, and the bench's register bit is cleared by rst_n.
     - The clears row judges rst_n with rst in every item and its register bit is cleared by rst_n
       (``signoff run signoff/tile_por.toml`` of 2026-12-21 on the extracted block).
   * - E1
     - Each bit's second gate waited for sn from one small inverter shared by all bits. On a falling s
       the XOR and XNOR were both 1 until sn rose, so both switches of every pair turned off. At ss,
       125 C, 3.0 V (extracted), from code 63, the higher gate of bits 0 to 4 fell to 0.00 V, the
       tail nodes dropped by up to 1.13 V and Y swung about 354 uA off. The step bench drove s
       rising only.
     - high
     - The drivers are a latch of two cross-coupled NAND gates, so a switch gate falls only while the
       other gate of its pair is high, on every edge of x and s. The step bench drives both edges of
       s at full scale and prints overlap_v.
     - The step bench at all 45 points in ``signoff run`` (sign_settling row, and the project's own
       make_before_break row, overlap_v at least 2.0 V). Before the change the new bench gave
       overlap_v = -0.01 V at ss, 125 C, 3.0 V (extracted, ``signoff sim``, 2026-12-21).
   * - E3
     - The settling time took its final value from the mean of the transient's last 2 ns, so a slow
       tail used part of the 0.5 LSB band before the measurement began.
     - medium
     - The final value of each event is the operating point of its final code, run by the step deck.
     - ``tests/test_step.py``: a first-order step that ends 0.6 LSB short of its operating point
       prints its window's length, 24.95 ns, past the 20 ns limit; the same step ending 0.4 LSB short
       settles at the hand-calculated time.
   * - E8
     - step.sign_settle_ns was met at 9.74 ns. Listing the new sign_settling row as pending would let
       the project drop it and list it again after a later miss while CI stayed open.
     - medium
     - The row is binding at once, with no pending row, and lands with the fix of E1.
     - The sign_settling row in ``signoff run`` at all 45 points.
   * - E9
     - The step post step raised an error when any event failed to settle in its window, so one
       unsettled s edge would remove settle_ns, which was met, and the run would end FAIL without
       naming the row that missed.
     - medium
     - Each event is reported on its own. An unsettled event prints its window's length as a lower
       bound and fails its own row. Missing or garbled data, a missing operating point and a window
       no longer than the limit still fail the step.
     - ``tests/test_step.py``: an unsettled carry leaves both sign figures standing and an unsettled
       sign edge leaves both carry figures standing; each refused input fails with no figure.
   * - E2
     - The supply row counted static current only. One transition of every bit drew about 0.9 to
       1.2 pC at ss, 3.0 V (extracted), so at 200 MHz with every bit toggling the block drew about
       200 uA more than its static 143 uA.
     - high
     - The project's own supply_clocked row holds the average over eight periods at 200 MHz, codes 63
       and 64 alternating, to the specification's 200 uA. The switches are sized from the switch
       characterisation for their drop at the compliance point, the logic is the least the kit draws
       but for the latch pfets, and the sizing predicts the charge of a transition.
     - The clocked bench at all 45 points in ``signoff run`` (row supply_clocked). Open: 308.9 uA at
       ff, 125 C, 3.6 V after three recorded attempts, best 302.9 uA at a 200 ps step (Tap
       multiplier, Supply current at the clock), on the pending list with the analysis.
       ``tests/test_clocked.py`` holds the average to square waves of known mean, and
       ``tests/test_sizing.py`` holds the predicted charge within 25% of the schematic's (0.220 pC
       against 0.231 pC at tt, 27 C, 3.3 V).
   * - E4
     - The weight pins were driven only by ideal sources. They sit 0.24 to 0.48 V apart over the
       corners, so a source's output resistance sets iw2/iw1, and the segment 1 bias pfet, said to be
       in triode, is saturated at sf.
     - medium
     - The block document gives each pin's range over the 45 points and the 30.2 Mohm that holds
       iw2/iw1 within 0.2%, with codes runs on kit pfet sources, and says where the bias pfet is in
       triode.
     - ``signoff sim`` of the weights, codes_pfet, codes_pfet_cascode and shift benches (2026-12-21):
       simple pfet sources miss 0.2% at both extreme points, cascoded ones hold it at 3.6 V only, and
       every linearity figure stays within 0.071 LSB. The segment 1 pfet is saturated by 26 mV at sf,
       -40 C and in triode elsewhere.
   * - E5
     - The logic, the pairs' bodies and the rings shared one met3 vss rail with the mirror sources,
       strapped once at the right end, so the drivers' switching current returned past the mirror
       sources, through resistance that no run included.
     - medium
     - The logic and the pairs' bodies return on their own met1 rail, which meets the vss rail only in
       a 1.5 um column at each edge of the cell. The whole block stays capacitance-only in
       ``signoff run``. The step, clocked and codes benches ran once on the block extracted with wire
       resistance at three worst points.
     - LVS of ``tap_mdac`` in every ``signoff run``. With wire resistance (``signoff sim``,
       2026-12-21) at ss, 125 C, 3.0 V, ff, 125 C, 3.6 V and fs, 125 C, 3.0 V, settle_ns rose by
       0.21 ns, sign_settle_ns by 0.31 ns and overlap_v fell by 0.035 V, each less than a tenth of its
       row's margin (Tap multiplier, Wire resistance).
   * - E7
     - The measured ``.ci/run`` took 36 min 26 s on two cores, and the step bench with more events and
       a 40 ns stream at a 20 ps step would take about 84 s a run, bringing CI to about 69 minutes with
       the power-on reset and the model check.
     - high
     - The clocked average runs in its own deck at a 200 ps step, s is driven at full scale only, the
       step bench's time step is set by convergence (80 ps), and the whole block stays capacitance-only
       in CI.
     - ``.ci/run`` on a fresh clone of 37af945 under ``taskset -c 0,1`` with an empty HOME
       (2026-12-21): 25 min 2 s, of which the spec check took 19 min 47 s and the faults 4 min 29 s.
       The step bench takes 9.8 CPU s a run and the clocked bench 5.7 s at tt on one core.
   * - F1
     - The change concluded that no full-swing static logic can meet supply_clocked. On the schematic
       at a converged step the clocked bench gives 199.1 uA at ff, 125 C, 3.6 V, within the limit, and
       the XOR merged into the latch gates gives 182.0 uA, so the conclusion was not shown.
     - medium
     - The block document and the pending row say only that this logic and this layout miss the row,
       give the wiring of each toggling net from the extracted netlist (about 113 fF a transition for
       seven bits against the 25 fF that the merged gate would leave), and name the merged gate as a
       candidate not drawn.
     - Open: supply_clocked stays on the pending list at 308.9 uA with its best figure.
   * - F2
     - The clocked bench ran at a 200 ps step, which read 2.4 uA high on the schematic and 2.3 uA high
       on the extracted layout, more than the schematic's margin.
     - low
     - The step is set by convergence: 50 ps, the coarsest at which halving it moves idd_ua by less
       than 0.2 uA (311.25, 309.37, 308.91 and 308.73 uA at 200, 100, 50 and 25 ps, extracted, ff,
       125 C, 3.6 V).
     - The clocked bench in every ``signoff run``.
   * - G1
     - The eight-tap impulse bench at 200 MHz is within 0.5 LSB at tt, 27 C, 3.3 V (0.172 LSB) but not
       at ss, 125 C, 3.0 V, where a tap is 1.39 LSB from its 10 MHz value. The major carry settles in
       5.5 ns there, longer than the 5 ns period.
     - medium
     - None in this block. The impulse row is a stretch row judged at tt, and every binding row is met
       at every point. The datasheet gives the highest clock at each point (200 MHz and 100 MHz), so
       that a tile clocked at 200 MHz at the slow corner is known to need faster settling.
     - The clock study of ``make characterise`` (2026-12-21, Tap multiplier, Clock frequency).
   * - G2
     - With the weight current at 2 uA and 1 uA the full sweep over the 40 samples meets both linearity
       limits in 34 and 29 samples, below the yield row's 0.9. Relative mismatch of the units grows
       as their overdrive falls.
     - low
     - None. The rows are set at the 8 uA weight, and the lower weights are a study. The datasheet
       states both misses, and they stand in ``signoff/pending`` under ``study:weight_yield``.
     - The weight study of ``make characterise`` (2026-12-21, Tap multiplier, Weight current).
   * - H1
     - The power-on reset's threshold is a pfet diode atop the divider plus 51/49 of the reference,
       not a divider of about 2.2. On a dip to 1.0 V at 3 V/us (the clears row's 1 us run) at sf,
       -40 C rst is not asserted during the 20 us hold and first reaches 0.9 of VDD on the recovery at
       1.425 V. The divider's top discharges through about 7 Mohm and lags VDD, so the supply-low
       detector never clears the timer, start is coupled below vss, and the comparator cannot switch
       at 1.0 V. At ss, -40 C the assertion comes 19.96 us into the hold.
     - high
     - A fall detector on a reservoir that keeps the supply's level for about 2 us raises ``fall``
       once VDD has dropped a pfet threshold below it, powered from the reservoir's charge, and
       discharges the timer, whose charge is ready's only state, while the logic still works. A 10 um by
       10 um gate capacitor from the divider's top to vdd makes the top follow a fast fall.
     - The clears row at trise = 1 us at every corner and temperature (``signoff run signoff/tile_por.toml`` of 2026-12-21 on the extracted block): in the dip to
       1.0 V rst is asserted on the fall at every point and held until release.
   * - I1
     - On the extracted block a fast dip to 2.0 V at ss, 125 C raised ``fall`` only part of the way. The
       ready latch of the time took it as a clear and the timer's own clear did not, so the timer
       stayed charged, ready was set again 130 ns later while the comparator still reported VDD
       above, and rst was released and asserted again within the dip.
     - high
     - First the timer was discharged by the latch's own clear; I5 showed that a window remained. The
       latch was then removed: ready is the timer through a Schmitt inverter, and start, supply_low and
       fall only discharge the timer.
     - The clears row at ss, 125 C on the 1 us rise (``signoff run signoff/tile_por.toml`` of 2026-12-21 on the extracted block): one assertion and one release in each dip.
   * - I2
     - On the extracted block at ss, -40 C on the 1 us rise, rst stood 13% of VDD below VDD at 1.14 V
       and rst_n 12% above vss at 0.98 V. Below the devices' thresholds each output follows the
       supply by division between its hold capacitor and its wiring and gate loads.
     - medium
     - The hold capacitors on rst and rst_n grew from 10 x 10 um and 8 x 8 um to 14 x 20 um and
       10 x 20 um.
     - The clears row at every point (``signoff run signoff/tile_por.toml`` of 2026-12-21 on the extracted block): the largest hold error is 6.2% of VDD, rst at
       1.02 V on the 1 us rise at ss, -40 C.
   * - I3
     - The ramp bench's transient misjudged the extracted block at some points. With plain
       trapezoids rst rang from step to step near 1.1 V; damped with xmu, one long step across the
       load pulse's fall flipped the sign latch (tt, -40 C); with the gear method, or at a 2 us step, one
       step across a release left the register bit set or balanced between its states (4 of 40
       samples). A run at a shorter step reproduced none of these.
     - medium
     - The deck steps at most trise/1000 on the slow rise and 100 ns on the fast one, with xmu 0.4
       and a truncation error of 2, and starts from 0 V everywhere, since an operating point at 0 V
       had converged on a divider tap below vss (fs, 125 C).
     - The clears row at all 30 points and in all 40 samples (``signoff run signoff/tile_por.toml`` of 2026-12-21 on the extracted block); the deck's comment names each
       case.
   * - I4
     - The clears judge of the first rewrite passed a reset asserted only on the recovery from the dip
       to 1.0 V (review H1's failing case), and let a release drift down for as long as it liked once
       rst had left the top 10% of VDD.
     - medium
     - rst must be asserted in each dip before the supply starts to recover, and each output's edge
       between its 10% band and rst's crossing is held to 1/200 of the rise, or 0.25 us on the fast
       one. Each output is held to its own edges, since rst_n switches an inverter's delay before rst.
     - ``tests/test_ramp.py``: an assertion 0.1 us before and after the recovery begins, a release
       edge just inside and just past each limit, and rst_n ahead of rst by a short and a long delay,
       at both rise times.
   * - I5
     - A fast fall of about 0.7 V at fs, 125 C (3.0 V to 2.30 V in 20 ns) raised ``fall`` part of the
       way. The latch's clear took it and the timer fell only to 1.27 V, so ready was set again once
       ``fall`` decayed, and rst was released for 214 ns at 2.30 V, below the 2.73 V rising threshold.
       The window is about 1 mV of dip depth, wider before I1's first fix, and the bench's dips to
       2.20 V and 2.25 V at ff and fs, 125 C landed in it.
     - medium
     - ready is the timer through a Schmitt inverter, with no latch beside it, so a clear that moves
       the timer part of the way either leaves ready set or clears it until the timer has charged
       again.
     - On the schematic, the bench with its first dip at 2.20 V, 2.25 V and 2.30 V at ff and fs, 125 C on
       the 1 us rise: one assertion and one release in each dip (2026-12-21). The clears row at every
       point (``signoff run signoff/tile_por.toml`` of 2026-12-21 on the extracted block).
   * - I6
     - With ready as a latch beside the timer, a fast droop from 3.6 V to 2.85 V at fs, 125 C fired
       the fall detector and asserted rst for about 8 us, though VDD stayed above both thresholds.
     - low
     - The change of I5: a droop that moves the timer only part of the way leaves ready set. VDD below
       3.0 V has left the specification's range, where a reset is no fault. Since the wider fall
       sense of I8, a droop to 2.85 V empties the timer at fs and ff, 125 C, and the block asserts rst
       once, for the timer's length, and releases it once.
     - Droops in 20 ns from 3.6 V to 3.0 V on the schematic gave no reset at fs and ff, 125 C, tt,
       27 C and ss, sf and fs, -40 C; droops to 2.85 V gave none at the four cooler points and one
       reset of 8.1 us at fs, 125 C and 6.3 us at ff, 125 C (2026-12-21, after I8 and I10, at a 20 ns
       step). At fs, -40 C the run at 20 ns held the divider's tap at -0.93 V and never released rst
       on the rise to 3.6 V, a state that runs at 5 ns and 100 ns did not reach, so that point ran at
       10 ns.
   * - I7
     - The bench's verdict on the latches depended on its time step. With a write pulse whose edges
       take 100 ns, one long step while both transmission gates of the sign latch conducted in part
       left it at the wrong state at fs, 125 C on the 1 ms rise, where a run at a 0.5 us step passed.
     - low
     - The bench's write pulses switch in 1 ns, so the gates hand over within one step.
     - The clears row at every point and in every sample (``signoff run signoff/tile_por.toml`` of 2026-12-21 on the extracted block).
   * - I8
     - With ready as the timer through its Schmitt inverter, the fast dip to 1.0 V at sf, -40 C on the
       extracted block raised ``fall`` at 1.6 V, but the timer emptied at 1.43 V and rst_n fell at
       1.32 V. The output pfet could not then charge rst's hold capacitor, rst took 9 us to reach the
       supply, and clears was 0.
     - high
     - The fall sense and the three timer clears are 4 um wide in place of 1 um, so ``fall`` rises and
       the timer empties within about 20 ns. On the same extracted deck with only these widths changed
       rst was within 10% of the supply from 1.36 V on.
     - The clears row at every point (``signoff run signoff/tile_por.toml`` of 2026-12-21 on the
       extracted block).
   * - I9
     - At a truncation error of 2 the ramp bench's register bit flipped from 0 to 1 at the release
       after the first dip at ff, -40 C and fs, 125 C on the 1 ms rise, with clears 0. At 2000 and
       5000 steps over the rise, or at a truncation error of 1, the same deck held 0, as it did at a
       truncation error of 2 without the simulator's compatibility mode that ``signoff`` sets, which
       took other steps.
     - medium
     - The bench runs at a truncation error of 1.
     - The clears row at every point and in every sample (``signoff run signoff/tile_por.toml`` of
       2026-12-21 on the extracted block).
   * - I10
     - The sizing's loop factor left out the body effect of the eight pair units, whose sources sit
       I R_pair below their well, and gave a reference gain of 8.20 where an offset simulated on the
       single device gave 5.31 to 5.46. The threshold sigma was predicted at 11.27 mV, and a Monte Carlo
       of 7.42 mV, a ratio of 0.66, failed the 30% comparison.
     - medium
     - The loop holds gmb/gm of the units, read at the operating point, and the sizing writes the
       simulated gain beside the first-order one. The corrected prediction accepts 8 um by 8 um units,
       and the sizing chose them.
     - ``tests/test_por_sizing.py``: the loop with a body term against its closed form, and the
       committed gain within 5% of its simulation. ``batten_tiles.por.montecarlo`` after every
       ``signoff run``.
   * - I11
     - A slow falling edge of clk passes a change of d to q in the register bit.
     - medium
     - None in the circuit; the ports table asks for sharp clk edges.
     - None: the latch bench clocks with 1 ns edges only.
