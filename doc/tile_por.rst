Power-on reset
==============

The power-on reset holds the tile's delay-line registers and sign latches in reset while VDD is low,
and releases them once VDD has risen past its rising threshold. The threshold is the drop of a pfet
diode at the top of a res_xhigh_po divider plus K times a reference, where K is the divider's ratio.
The reference is the gate voltage of an nfet mirror plus a PTAT drop taken from the gate difference
of a pfet pair, so the threshold holds one pfet and one nfet term. A process skew moves the two terms
in opposite directions at sf and fs, which is the skew that a reference of one device type cannot
cancel, and the PTAT drop cancels their temperature slope. A comparator compares the divider's tap with
the reference, and the tap it sees is switched by its own output, so the hysteresis is the reference
times a resistor ratio. rst is asserted unless the comparator reports VDD above the threshold and the
reference reports itself ready.

The block is drawn on the schematic only. Its subcircuit is written by ``batten_tiles.por.schematic``
from ``batten_tiles/por/sizes.toml``, which ``python -m batten_tiles.por.sizing`` (``make por-sizing``)
writes. The latches, the clocked register bit and the dips of the clears bench come with the layout,
and their rows stand in ``signoff/pending``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - monitored supply
   * - vss
     - ground
     -
   * - rst
     - output
     - active high, clears the latches
   * - rst_n
     - output
     - active low

Circuit
-------

Reference
~~~~~~~~~

The reference is a self-biased loop of a pfet pair and an nfet mirror. One pair device (``XPAIR1``) is
diode-connected, and the other side is eight identical units (``XPAIR2_1`` to ``XPAIR2_8``) whose sources
sit on the pair resistor to vdd. The nfet mirror (``XMIRROR_A``, diode-connected, and ``XMIRROR_B``)
forces equal currents in the two branches, so the pair resistor carries the difference of the two
gate-source voltages. The PTAT resistor lies in the eight units' branch, between their drains and the
mirror's diode, so the reference node (``reference``) is the mirror's gate voltage plus the PTAT
resistor times the pair's current. That current is the loop's own and no copy of it, so an offset of
the mirror moves the reference only through the pair's current ratio. The pair works near weak
inversion at about 0.6 uA a branch and the mirror in strong inversion.

Divider and hysteresis
~~~~~~~~~~~~~~~~~~~~~~

The divider is a pfet diode (``XDIODE``) from vdd to the node ``top``, then 2 segments to ``tap`` and 49
segments to vss. Every resistor of the block is a string of identical 0.35 um by 25 um segments of
sky130_fd_pr__res_xhigh_po_0p35, written by one function of the schematic writer. While the comparator
reports VDD below the threshold it sees ``tap``, so the rising threshold is the diode's drop plus
K = 51/49 times the reference. Once it reports VDD above, a transmission gate gives it ``top`` instead,
so the falling threshold is the diode's drop plus the reference. The divider's share of the hysteresis
is the reference times 2/49, at least 60 mV at the lowest reference of the budget below. The
comparator's delay adds to it on both edges.

Comparator
~~~~~~~~~~

The comparator is an nfet pair with a pfet mirror load and a pfet common-source stage, whose tail and
stage currents are copies of the reference's mirror, about half the branch current each. Its output
``below`` is inverted to ``above`` and ``above_n``, which drive the tap select.

Start-up and ready
~~~~~~~~~~~~~~~~~~

The loop also rests with no current. The node ``start`` is raised by a leak, a long pfet that copies
the divider's diode at about 1/100 of its current, and lowered by ``XSENSE``, a copy of the mirror at
about 1/10 of the branch current. While the mirror carries less than a few percent of its current,
``start`` is high and ``XKICK`` pulls the pair's gates down, which starts both branches. A gate
capacitor from ``start`` to vdd holds it high while the supply rises faster than the leak can follow.

``ready`` is a timer. A copy of the pair's current, 1/8 of it, charges the gate capacitor ``XTIMER``,
and two inverters give ``ready``. The timer is cleared while ``start`` is high and while a detector on
the divider's top reports a supply below roughly 2 V to 2.5 V, where the reference loses its headroom.
Because the timer runs on the reference's own current, its length follows the reference's settling
time at every corner, and on the fastest rise it ends 5 us to 8 us after VDD reaches 3.0 V (table
below).

Output
~~~~~~

A NAND of ``above`` and ``ready`` gives ``release_n``, and two inverters give ``rst_n`` and ``rst``. Near
VDD = 1.0 V the thick-oxide devices are below threshold and cannot follow a supply that rises in 1 us,
so every node of this path holds a gate capacitor to the rail of its asserted level: rst and the
inverted nodes to vdd, rst_n and the others to vss. These capacitors set each node by capacitive
division while the supply moves, and the devices hold it once it stays.

Device sizes
~~~~~~~~~~~~

.. list-table:: Sizes of ``batten_tiles/por/sizes.toml``, run of 2026-12-21 (``python -m batten_tiles.por.sizing``)
   :header-rows: 1

   * - Group
     - Devices
     - Size (W x L, um)
   * - pair
     - pfet, 1 diode-connected and 8 units
     - 12 x 12 each
   * - mirror
     - nfet, 2 per side, each 2 units in series
     - 4 x 20 each unit
   * - pair resistor
     - 4 strings of 4 segments in parallel, 185 kohm
     - 0.35 x 25 each segment
   * - PTAT resistor
     - 2 strings of 7 segments in parallel
     - 0.35 x 25 each segment
   * - divider
     - pfet diode, then 2 and 49 segments
     - 8 x 8, 0.35 x 25
   * - comparator
     - nfet input pair, pfet load, pfet stage, nfet tail and sink of 2 units in series
     - 8 x 8, 2 x 20, 1 x 2, 2 x 20
   * - tap select
     - two transmission gates
     - 0.42 x 0.5
   * - start-up
     - pfet leak and nfet sense of 2 units in series, nfet kick
     - 0.42 x 20, 1 x 10
   * - ready
     - pfet charge, nfet capacitor, nfet clears; supply detector pfet and 2 nfets in series
     - 2 x 16, 10 x 20, 1 x 0.5; 2 x 8, 0.42 x 20
   * - logic and output
     - NAND and inverters; output inverters
     - 0.42 x 0.5; nfet 2 x 0.5, pfet 4 x 0.5
   * - hold capacitors
     - rst, rst_n, start, and 2 x 2 on each other node
     - 10 x 10, 8 x 8, 6 x 6

Sizing
------

``python -m batten_tiles.por.sizing`` fixes the topology's other devices and chooses the pair unit, the
PTAT resistor and the divider. For each pair unit, smallest first, it runs the reference and divider
at every corner and temperature of the rise_threshold row, on a 300 us supply ramp, and reads the
supply at which the tap crosses the reference. The comparator's inputs are gates, so this crossing is
where the block trips, less the comparator's offset and delay. The PTAT resistor that gives the
smallest spread over the 15 points is kept. An operating point at tt, 27 C and 2.75 V gives the
currents and gm/I that the mismatch model needs, and the unit is accepted if the predicted sigma of
the rising threshold is at most 14 mV. That leaves the 20 mV of the threshold_spread row room for the
sampling error of a sigma from 40 samples, about 11%. Last, the number of bottom segments is chosen to
centre the budget in the 2.6 V to 2.9 V window, among those whose highest point plus 3 sigma stays below
2.95 V and whose K leaves 60 mV of hysteresis from the divider.

Threshold sigma
~~~~~~~~~~~~~~~

The pair's gate difference is I R_pair = n kT/q ln 8 plus the offset of the pair, so an offset moves
the reference by the gain G = (R_ptat + 1/gm_mirror) / R_pair. Out of deep weak inversion the
difference also grows with the current, by I/gm of the single device less that of the units, and the
loop enlarges the gain by 1 / (1 - (I/gm_1 - I/gm_8) / (I R_pair)). The threshold sigma is the root sum
of squares of the terms below, each a device's threshold sigma (the fitted pair coefficients of the
mismatch model over sqrt(2) for one device) or a resistor's relative sigma (4.64% um / sqrt(W L), the
kit's figure for res_xhigh_po, until the project's own fit of resistor pairs replaces it), times its
effect on the threshold.

.. list-table:: Operating point and prediction, run of 2026-12-21 (``python -m batten_tiles.por.sizing``)
   :header-rows: 1

   * - Source
     - Effect on the threshold
     - Sigma (mV)
   * - pair, 1 device and 8 units
     - K G, with G = 8.14 (loop 1.57)
     - 9.06
   * - mirror, both sides
     - K (1 + G (I/gm_1) gm/I) for the diode, K G (I/gm_1) gm/I for the copy; I/gm_1 = 99.9 mV,
       gm/I = 5.16 /V
     - 4.53
   * - PTAT resistor, 350 um of body
     - K times its drop, 404 mV
     - 1.76
   * - pair resistor, 400 um of body
     - K (404 mV + 1/gm_mirror) times the loop
     - 3.83
   * - divider diode
     - 1
     - 1.51
   * - divider ratio
     - K times the reference (1.575 V) times 2/51
     - 0.73
   * - comparator pair and load
     - K, with the load referred by its gm ratio, 0.27
     - 1.70
   * - total
     -
     - 11.23

``tests/test_por_sizing.py`` holds these terms to a hand calculation at one point. The threshold_spread
row measures the standard deviation of the rising threshold over 40 fixed-seed samples at tt, 27 C on
the 1 ms ramp, and ``python -m batten_tiles.por.montecarlo``, run by ``make test`` after ``signoff run``,
holds it within 30% of the prediction. In the ``signoff run`` of 2026-12-21 on the schematic the 40
samples gave 9.13 mV, a ratio of 0.81. The prediction was high by about as much in a 40-sample run of
the reference alone (``benches/sizing/por_budget.sp`` at tt and 27 C with mismatch, pair units of
16 um by 16 um, 2026-12-21), 8.16 mV against 9.65 mV. The likely cause is the loop term, whose
first-order form overstates the current's effect on the pair's gate difference.

Threshold budget
~~~~~~~~~~~~~~~~

.. list-table:: Crossing of the tap and the reference, run of 2026-12-21 (``python -m batten_tiles.por.sizing``)
   :header-rows: 1

   * - Corner
     - -40 C (V)
     - 27 C (V)
     - 125 C (V)
   * - tt
     - 2.7780
     - 2.7623
     - 2.7629
   * - ss
     - 2.7937
     - 2.7636
     - 2.7428
   * - ff
     - 2.7767
     - 2.7802
     - 2.8142
   * - sf
     - 2.8158
     - 2.7992
     - 2.8033
   * - fs
     - 2.7380
     - 2.7221
     - 2.7230

The budget spans 2.722 V to 2.816 V, and its highest point plus 3 sigma is 2.850 V. At 27 C the
threshold sits 37 mV above tt at sf and 40 mV below it at fs, where a reference of nfet terms alone
would move by about 6%, some 165 mV.

Layout
------

The devices outside the matched arrays are drawn as two cells by the logic column generator
(Primitives, Logic columns). ``batten_tiles.por.blocks`` reads each device's name, type, nets and
size from the schematic writer, so a new ``sizes.toml`` redraws both cells. ``tile_por_bias`` holds the
divider's diode and its follow capacitor, the start-up leak, sense and kick with the capacitor on
start, the comparator's tail, second stage and sink, the timer with its charge and clears, the supply
and fall sensing, and the reservoir. ``tile_por_logic`` holds the select switches, the comparator's
output inverters, the timer's Schmitt inverter, the clear NOR, the ready latch, the release NAND, the
output inverters and the hold capacitors on their nodes. The capacitors on rst and rst_n stand in the
bias cell. At the present sizes they are 10 and 8 um wide and would have set the height of the logic
cell, whose other devices are 4 um wide at most. The pfet array of the pair, the nfet arrays of the mirror and the comparator's
input, the comparator's pfet loads, XFALL in its own n-well and the resistors are drawn elsewhere.

The pair array keeps its ring of 16 dummy units, so that its centre unit has the surroundings of the
eight around it. The comparator's two 2 x 2 arrays and the mirror are drawn without dummies
(Primitives, Unit array), and the netlist that ``signoff extract signoff/tile_por.toml tile_por``
writes holds 16 dummy transistors, all of them in the pair array.

Each port of the two cells is a net that also reaches a device outside the cell or is a port of the
block, and each has a met3 pin at the top edge, vdd and vss included, for vertical met4 from a
channel above. The series stacks run left to right from their rail, and the select switches on top
are drawn with drain and source exchanged, so that input is the node that the tap's switches take
from their left. ``tests/test_por_blocks.py`` holds the two cells to the schematic's devices and
nets and their pins to the top edge.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - ramp
     - VDD from 0 to 3.0 V in trise, held for the longer of 30 us and trise/10, then down to 2.0 V at the
       same slope; 10 fF on rst and on rst_n
     - vrise_v, vfall_v, hyst_mv, release_us, hold_error_pct
   * - quiescent
     - VDD ramped to the corner's supply in 50 us and held; the supply current averaged from 130 us to
       150 us
     - iq_ua, released

``batten_tiles.measure.ramp`` reads the thresholds from rst. A crossing is where rst passes half the
supply, above VDD = 1.0 V. vrise_v is the supply at the one release while the supply rises or is held
after rising, and vfall_v the supply at the one assertion while it falls or is held after falling, so
the order of the two does not matter. A waveform with no such release or assertion, or with more than
one, gives no figure. release_us is the time of the release after VDD first reaches its top, negative
when the release comes first. hold_error_pct is the largest shortfall of rst below VDD, or of rst_n
above vss, as a share of VDD from 1.0 V until rst leaves the top 1% of VDD before its release.
``tests/test_ramp.py`` holds the figures to waveforms with known crossings. The quiescent bench prints
released = 1 when rst is below a tenth of VDD at the end, so that a figure from a block still in reset
can be seen.

Results
-------

Every figure below is from the ``signoff run signoff/tile_por.toml`` of 2026-12-21 on the schematic,
which ended SIGNOFF OPEN with the clears rows and the threshold_spread row on the layout pending.

.. list-table:: Thresholds on the 1 ms ramp, start-up on the 1 us ramp, quiescent current at 3.0, 3.3 and 3.6 V
   :header-rows: 1

   * - Point
     - vrise_v (V)
     - vfall_v (V)
     - hyst_mv
     - release after 3.0 V, 1 us (us)
     - hold_error_pct, 1 us
     - iq_ua
   * - tt, -40 C
     - 2.761
     - 2.682
     - 78.9
     - 6.5
     - 5.2
     - 1.56, 1.62, 1.68
   * - tt, 27 C
     - 2.746
     - 2.664
     - 82.4
     - 6.3
     - 0.1
     - 1.86, 1.91, 1.97
   * - tt, 125 C
     - 2.747
     - 2.661
     - 85.9
     - 6.1
     - 0.1
     - 2.31, 2.37, 2.42
   * - ss, -40 C
     - 2.778
     - 2.697
     - 81.4
     - 7.9
     - 6.7
     - 1.31, 1.36, 1.41
   * - ss, 27 C
     - 2.745
     - 2.664
     - 81.4
     - 7.8
     - 1.3
     - 1.55, 1.60, 1.65
   * - ss, 125 C
     - 2.729
     - 2.640
     - 88.8
     - 7.5
     - 0.1
     - 1.93, 1.98, 2.02
   * - ff, -40 C
     - 2.762
     - 2.683
     - 79.0
     - 5.1
     - 1.5
     - 1.94, 2.01, 2.07
   * - ff, 27 C
     - 2.767
     - 2.682
     - 84.8
     - 5.0
     - 0.1
     - 2.30, 2.37, 2.44
   * - ff, 125 C
     - 2.801
     - 2.712
     - 88.9
     - 4.9
     - 0.0
     - 2.87, 2.94, 3.01
   * - sf, -40 C
     - 2.802
     - 2.724
     - 77.7
     - 5.5
     - 6.4
     - 1.57, 1.63, 1.69
   * - sf, 27 C
     - 2.786
     - 2.703
     - 82.9
     - 5.5
     - 2.8
     - 1.87, 1.92, 1.98
   * - sf, 125 C
     - 2.788
     - 2.703
     - 84.7
     - 5.5
     - 0.1
     - 2.33, 2.39, 2.45
   * - fs, -40 C
     - 2.723
     - 2.643
     - 79.9
     - 7.5
     - 1.0
     - 1.56, 1.62, 1.68
   * - fs, 27 C
     - 2.708
     - 2.622
     - 85.7
     - 7.2
     - 0.1
     - 1.85, 1.91, 1.96
   * - fs, 125 C
     - 2.709
     - 2.619
     - 89.9
     - 6.8
     - 0.2
     - 2.30, 2.35, 2.41

The rising threshold spans 2.708 V to 2.802 V, within the specification's 2.6 V to 2.9 V at every
point, and the hysteresis is 77.7 mV to 89.9 mV. The ramp's readings lie 13 mV to 19 mV below the
sizing's budget, which leaves out the comparator's offset and delay. The quiescent current is highest at ff, 125 C and
3.6 V, 3.01 uA against 5 uA, and the block was released in all 45 runs. On the 1 us rise rst is
released 4.9 us to 7.9 us after VDD reaches 3.0 V, and it stays within 6.7% of VDD from 1.0 V until the
release. On that rise the fall at 3 V/us ends before the comparator responds, so rst is asserted again
on the 2.0 V floor of the bench and vfall_v reads 2.0 V at every point. The 40 samples give 9.13 mV of
threshold sigma against the row's 20 mV.

The run took 975 CPU s (956.7 s user) and 8 min 11 s with ``-j 2`` on a machine whose other cores were
busy. One ngspice run took 9.7 s on the 1 ms ramp, 11.6 s on the 1 us ramp and 2.2 s for the quiescent
bench at tt and 27 C and 3.3 V on one core.

Open items
----------

The clears rows need the latches, the clocked register bit and the dips of the clears bench, and the
three planted faults of the power-on reset come with them. The threshold_spread row is met on the
schematic and stands pending until the layout is drawn. The stretch rows are met on the schematic at
every point and are measured again on the extracted layout.
