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

The block is drawn whole by ``batten_tiles.por.layout`` from ``batten_tiles/por/sizes.toml``, which
``python -m batten_tiles.por.sizing`` (``make por-sizing``) writes. Its schematic is written apart
from the layout, by ``batten_tiles.por.schematic`` from the same file, so LVS holds one description
to the other. The tile's sign latch and register bit, which the block clears, are cells of their
own (Sign latch and register bit).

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

The divider is a pfet diode (``XDIODE``) from vdd to the node ``top``, then 2 units of resistor to
``tap`` and 49 units to vss. A unit is 25 um of 0.35 um wide sky130_fd_pr__res_xhigh_po_0p35. Each
resistor of the block is drawn as the fewest equal bars no longer than 175 um whose length lies on the
manufacturing grid, because every bar is a device whose model costs a simulation more than a
transistor does, so the divider's 49 units are seven bars of 175 um and its 2 units one bar of 50 um.
While the comparator reports VDD below the threshold it sees ``tap``, so the rising threshold is the
diode's drop plus K = 51/49 times the reference. Once it reports VDD above, a transmission gate gives
it ``top`` instead, so the falling threshold is the diode's drop plus the reference. The divider's
share of the hysteresis is the reference times 2/49, at least 60 mV at the lowest reference of the
budget below. The comparator's delay adds to it on both edges. A 10 um by 10 um pfet gate capacitor
from ``top`` to vdd (``XFOLLOW_TOP``) makes ``top`` follow a fast fall of the supply, which the
divider's 7 Mohm alone lets it lag by microseconds.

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

``ready`` is the state of a timer. A copy of the pair's current, 1/8 of it, charges the gate capacitor
``XTIMER``, and a Schmitt inverter and an inverter give ``ready``, so a timer node that moves slowly
changes ``ready`` once. The timer is discharged while ``start`` is high, while a detector on the
divider's top reports a supply below roughly 2 V to 2.5 V (``supply_low``), where the reference loses its
headroom, and while the fall detector below reports a fast fall (``fall``). Nothing else discharges it,
so once charged it holds ``ready`` set through any motion of the reference, and its charge is the
decision's only state. A clear that moves the timer only part of the way either leaves ``ready`` set or
clears it until the timer has charged again, which takes microseconds. Because the timer runs on the
reference's own current, its length follows the reference's settling time at every corner.

Fall detector
~~~~~~~~~~~~~

A supply that falls at 3 V/us to 1.0 V leaves the comparator, the supply detector and the logic below
their thresholds before they can act, most of all at ss, -40 C. The node ``reservoir`` is charged from
vdd through 250 um of res_xhigh_po (two bars, about 1.4 Mohm) onto two 10 um by 20 um nfet gate
capacitors, so it keeps the level of the supply before a fall for about 2 us. ``XFALL``, a 4 um by 0.5
um pfet with its source and well on the reservoir and its gate on vdd, raises ``fall`` once the supply
has dropped a pfet threshold below the reservoir, and it is powered from the reservoir's charge, so it
discharges the timer at full strength while the supply is still falling. At sf, -40 C on the 1 us rise,
where the extracted block asserts rst at the lowest supply, ``fall`` passes half the supply at 1.59 V,
the timer is below 0.2 V 18 ns later at 1.53 V, and rst is within 10% of the supply from 1.36 V on. A
long nfet stack with its gate on vdd holds ``fall`` low otherwise. A slow fall keeps the reservoir with
the supply, so ``fall`` stays low and the comparator and ``supply_low`` assert rst as before. The
detector fires on how far and how fast VDD falls, not on its level. A clear that moves the timer only
part of the way leaves ``ready`` set, so a droop in 20 ns from 3.6 V to 3.0 V gave no reset on the
schematic at fs and ff, 125 C, tt, 27 C and ss, sf and fs, -40 C. A droop to 2.85 V, below the
specification's supply range, gave none at the four cooler points and one reset for the timer's length
at fs and ff, 125 C (8.1 us and 6.3 us).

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
     - 8 x 8 each
   * - mirror
     - nfet, each side 2 stacks in parallel of 2 devices in series
     - 2 x 20 each device
   * - pair resistor
     - 4 branches of 4 units in parallel, one bar a branch
     - 0.35 x 100 each bar
   * - PTAT resistor
     - 2 branches of 7 units in parallel, one bar a branch
     - 0.35 x 175 each bar
   * - divider
     - pfet diode, then 2 units (one bar) and 49 units (seven bars)
     - 8 x 8, 0.35 x 50, 0.35 x 175
   * - comparator
     - nfet input pair, pfet load, pfet stage, nfet tail and sink of 2 devices in series
     - 8 x 8, 2 x 20, 1 x 2, 2 x 20
   * - tap select
     - two transmission gates
     - 0.42 x 0.5
   * - start-up
     - pfet leak and nfet sense of 2 devices in series, nfet kick
     - 0.42 x 20, 1 x 10
   * - ready
     - pfet charge, nfet capacitor, 3 nfet clears; supply detector pfet and 2 nfets in series
     - 2 x 16, 10 x 20, 4 x 0.5; 2 x 8, 0.42 x 20
   * - fall detector
     - reservoir resistor (10 units, two bars), 2 nfet capacitors, pfet sense, nfet sink of 2 in series
     - 0.35 x 125, 10 x 20, 4 x 0.5, 0.42 x 20
   * - logic and output
     - Schmitt inverter, NAND and inverters; output inverters
     - 0.42 x 0.5; nfet 2 x 0.5, pfet 4 x 0.5
   * - hold and follow capacitors
     - rst, rst_n, start, top, and 2 x 2 on each other node of the reset path
     - 14 x 20, 10 x 20, 6 x 6, 10 x 10

The mirror is drawn as two stacks a side, 2 um wide, where the sizing's figure is one stack 4 um wide, so
that both sides share one centroid in the array. The capacitors on rst and rst_n keep both within 10% of
the supply on the 1 us rise. Until the devices conduct, near 1.2 V at ss, -40 C, each follows the
supply by division against its wiring, and at 10 um by 10 um and 8 um by 8 um rst fell 13% short of the
supply at 1.14 V on the extracted block at that corner.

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
sampling error of a sigma from 40 samples, about 11%. Last, the number of bottom units is chosen to
centre the budget in the 2.6 V to 2.9 V window, among those whose highest point plus 3 sigma stays below
2.95 V and whose K leaves 60 mV of hysteresis from the divider.

Threshold sigma
~~~~~~~~~~~~~~~

The pair's gate difference is I R_pair = n kT/q ln 8 plus the offset of the pair, so an offset moves
the reference by the gain G = (R_ptat + 1/gm_mirror) / R_pair. Out of deep weak inversion the
difference also grows with the current, by I/gm of the single device less that of the units. The
units' sources sit I R_pair below their well, so they need more gate drive as the current grows, by
gmb/gm of the units times the pair drop. The loop scales the gain by
1 / (1 + gmb/gm - (I/gm_1 - I/gm_8) / (I R_pair)), 1.043 at the chosen sizes. The sizing also runs
the reference with a threshold offset of plus and minus 2 mV on the single device
(``benches/sizing/por_gain.sp``) and writes the change of the reference per volt beside G in the sizes
file, 5.46 against 5.45. The threshold sigma is the
root sum of squares of the terms below, each a device's threshold sigma (the fitted pair coefficients
of the mismatch model over sqrt(2) for one device) or a resistor's relative sigma (4.64% um /
sqrt(W L), the kit's figure for res_xhigh_po, until the project's own fit of resistor pairs replaces
it), times its effect on the threshold.

.. list-table:: Operating point and prediction, run of 2026-12-21 (``python -m batten_tiles.por.sizing``)
   :header-rows: 1

   * - Source
     - Effect on the threshold
     - Sigma (mV)
   * - pair, 1 device and 8 units of 8 um by 8 um
     - K G, with G = 5.45 (5.46 with the offset simulated)
     - 9.11
   * - mirror, both sides
     - K (1 + G (I/gm_1) gm/I) for the diode, K G (I/gm_1) gm/I for the copy; I/gm_1 = 99.6 mV,
       gm/I = 5.04 /V
     - 3.15
   * - PTAT resistor, 350 um of body
     - K times its drop, 403 mV
     - 1.76
   * - pair resistor, 400 um of body
     - K (403 mV + 1/gm_mirror) times the loop
     - 2.56
   * - divider diode
     - 1
     - 1.51
   * - divider ratio
     - K times the reference (1.584 V) times 2/51
     - 0.73
   * - comparator pair and load
     - K, with the load referred by its gm ratio, 0.27
     - 1.70
   * - total
     -
     - 10.40

``tests/test_por_sizing.py`` holds these terms to a hand calculation at one point. The threshold_spread
row measures the standard deviation of the rising threshold over 40 fixed-seed samples at tt, 27 C on
the 1 ms ramp, and ``python -m batten_tiles.por.montecarlo``, run by ``make test`` after ``signoff run``,
holds it within 30% of the prediction. In the ``signoff run`` of 2026-12-21 on the extracted block the
40 samples gave 10.11 mV, a ratio of 0.97. The first-order loop without the body term had given a
gain of 8.20 and a prediction of 11.27 mV for units of 12 um by 12 um, whose samples gave 7.42 mV and
9.01 mV on two layouts (design review, I10); with the body term the prediction accepts the
8 um by 8 um unit.

Threshold budget
~~~~~~~~~~~~~~~~

.. list-table:: Crossing of the tap and the reference, run of 2026-12-21 (``python -m batten_tiles.por.sizing``)
   :header-rows: 1

   * - Corner
     - -40 C (V)
     - 27 C (V)
     - 125 C (V)
   * - tt
     - 2.7847
     - 2.7704
     - 2.7768
   * - ss
     - 2.8052
     - 2.7763
     - 2.7609
   * - ff
     - 2.7810
     - 2.7867
     - 2.8223
   * - sf
     - 2.8200
     - 2.8067
     - 2.8136
   * - fs
     - 2.7493
     - 2.7357
     - 2.7400

The budget spans 2.736 V to 2.822 V, and its highest point plus 3 sigma is 2.853 V. At 27 C the
threshold sits 36 mV above tt at sf and 35 mV below it at fs, where a reference of nfet terms alone
would move by about 6%, some 165 mV.

Layout
------

``tile_por_cell`` places every block of the reset in two rows about one channel of met3 tracks. Each
block brings every net that leaves it to a met3 pin on one edge, and the channel router
(``batten_tiles.primitives.channel``, Primitives, Channel) turns the upper row upside down, carries each
pin 0.5 um past its block's edge, reaches the lower row's pins on met4 and the upper row's on met2, and
packs the nets onto tracks by their spans. vdd, vss, rst and rst_n are labelled on their tracks.

.. list-table:: Floor plan, lower row left to right, then the upper row
   :header-rows: 1

   * - Block
     - Holds
     - Size (um)
   * - ``tile_por_resistors``
     - every resistor, each as a string of bars turned on its side with a dummy bar at each end
     - 188.3 x 26.5
   * - ``pfet_units_w8_l8_ax1_bx8_rows3``
     - the reference pair, its single device at the centre of a 3 by 3 array inside one ring of
       dummies, in an n-well ring
     - 50.9 x 51.4
   * - ``nfet_units_w4_l8_px2_mx2_rows2_nodummy``
     - the comparator's input pair, each side two 4 um units, in a p-tap ring
     - 21.1 x 13.6
   * - ``pfet_units_w1_l20_px2_mx2_rows2_nodummy``
     - the comparator's load, each side two 1 um units, in an n-well ring
     - 46.0 x 8.4
   * - ``mirror_w2_l20_lc20_ref2_bx2_rows2_nodummy``
     - the reference mirror, each side two stacks, in a p-tap ring, its pins carried over the ring
     - 85.7 x 11.6
   * - ``tile_por_fall``
     - XFALL in an n-well of its own on the reservoir
     - 2.8 x 7.0
   * - ``tile_por_bias``
     - the devices of the bias, start-up, timer, supply and fall detectors, and the large capacitors
     - 312.1 x 28.1
   * - ``tile_por_logic``
     - the select switches, the comparator's inverters, the timer's Schmitt inverter, the release NAND
       and the output inverters with their hold capacitors
     - 32.6 x 10.2

The four arrays are placed by the unit-array placer, so the reference pair, the comparator's pair and
load and the two sides of the mirror each share one centroid, and the layout check finds all four
centroids within one grid step and all four guard rings closed. Only the reference pair's array has a
ring of dummies, because its single centre unit must see the same surroundings as the eight units
around it. In the 2 by 2 arrays every unit stands on the edge in the same way, and dropping their
rings took 48 transistors, each with every terminal on one rail, out of every simulation of the
extracted block. The resistor bank stacks the divider's top and bottom, the PTAT and pair resistors
and the reservoir's resistor, each string set 4 um further right than the one below, so that the ends
of all strings lie apart and each terminal runs up to its own pin. The parallel branches of one
resistor are the bars of one string, turned alternately, so that their joints fall on the resistor's
two nets. The bias and logic cells are drawn by the logic column generator from the schematic's names,
nets and sizes (``batten_tiles.por.blocks``), so a new ``sizes.toml`` redraws them.

The block is 409.7 um by 92.4 um, 37,865 um2. The specification sets no area for it. Most of the
lower row's height is that of the reference pair's array, and most of the upper row's width that of
the bias cell, whose 20 um long devices stand in one row.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - ramp
     - VDD from 0 to 3.0 V in trise (1 us or 1 ms), a 30 us plateau, a dip to 2.0 V held 20 us, a
       plateau, a dip to 1.0 V held 20 us and a last plateau, every edge at the slope of the rise; a sign
       latch cleared by rst, a second one that 100 fF on its qn makes power up at 1, and a register bit
       cleared by rst_n, the latch and the bit written with 1 by one load pulse and one clock pulse late
       in each of the first two plateaus
     - clears, vrise_v, vfall_v, hyst_mv, release_us, vrelease1_v, release1_us, vrelease2_v,
       release2_us, hold_error_pct
   * - quiescent
     - VDD ramped to the corner's supply in 50 us and held; the supply current averaged from 130 us to
       150 us
     - iq_ua, released

``batten_tiles.measure.ramp`` judges clears on the five items of the plan's ramp.clears. A release or
an assertion is where rst crosses half the supply at a supply of 1.0 V or more. rst is held within 10%
of VDD below VDD, and rst_n within 10% of VDD above vss, from 1.0 V on the rise until release and from
its assertion in each dip until its release, each output up to its own edge. An edge may not take
longer than 1/200 of the rise, or 0.25 us on the fast one, between an output's band and rst's crossing,
so that a release cannot drift down from a hold that ended long before it. rst must be asserted in each
dip before the supply starts to recover, must change state exactly once at each release and each
assertion, and must be released before VDD reaches 3.0 V on the slow rise, within 20 us after it on the
fast one, and on the slow recovery no lower than 50 mV below the power-up release. The biased latch must
read at most 10% of VDD before the first write, the latch and the bit at least 90% before each dip and
at most 10% after each dip, with rst released by then. vrise_v is the supply at the power-up release and
vfall_v the supply at the assertion on the fall into the first dip, both on the slow rise for the
rise_threshold and hysteresis rows. The supply's shape, both rise times, the plateaus, the holds and the
write pulses are checked against the deck, and a waveform of another shape, or one cut short or garbled,
gives no figure. ``tests/test_ramp.py`` holds every item to synthetic waveforms just inside and just
past each limit.

The deck steps at most trise/1000 on the slow rise and 100 ns on the fast one, with damped trapezoidal
integration (xmu 0.4) at a truncation error of 1. The deck's comment gives the numerical faults that
plain trapezoids, damping alone, the gear method and a truncation error of 2 showed on the extracted
block, each a flip or a ringing that a run at a shorter step did not reproduce.

Results
-------

Every figure below is from the ``signoff run signoff/tile_por.toml`` of 2026-12-21 on the extracted
block (commit of the block document's last change), which met every row. clears is 1 at all 30 points
of the clears row and in all 40 samples of clears_mismatch.

.. list-table:: The ramp bench at every point on the 1 ms rise and on the 1 us rise, and the quiescent current at 3.0, 3.3 and 3.6 V
   :header-rows: 1

   * - Point
     - clears, 1 ms and 1 us
     - vrise_v (V)
     - vfall_v (V)
     - hyst_mv
     - vrelease1_v, vrelease2_v (V)
     - release_us, release1_us, release2_us on 1 us
     - hold_error_pct, 1 ms and 1 us
     - iq_ua
   * - tt, -40 C
     - 1, 1
     - 2.785
     - 2.674
     - 111.3
     - 2.785, 2.785
     - 12.7, 10.8, 12.5
     - 1.0, 5.8
     - 1.58, 1.64, 1.69
   * - tt, 27 C
     - 1, 1
     - 2.771
     - 2.658
     - 113.2
     - 2.771, 2.771
     - 11.8, 9.8, 11.3
     - 0.9, 5.0
     - 1.87, 1.93, 1.99
   * - tt, 125 C
     - 1, 1
     - 2.777
     - 2.660
     - 116.4
     - 2.777, 2.777
     - 10.7, 1.8, 10.0
     - 0.7, 0.9
     - 2.33, 2.39, 2.44
   * - ss, -40 C
     - 1, 1
     - 2.805
     - 2.690
     - 115.1
     - 2.805, 2.805
     - 15.2, 12.6, 14.8
     - 0.8, 5.6
     - 1.32, 1.38, 1.43
   * - ss, 27 C
     - 1, 1
     - 2.777
     - 2.661
     - 116.7
     - 2.777, 2.777
     - 14.2, 11.6, 13.4
     - 0.8, 5.2
     - 1.57, 1.62, 1.67
   * - ss, 125 C
     - 1, 1
     - 2.762
     - 2.643
     - 118.8
     - 2.762, 2.762
     - 12.8, 10.3, 11.9
     - 0.6, 0.8
     - 1.95, 2.00, 2.05
   * - ff, -40 C
     - 1, 1
     - 2.780
     - 2.673
     - 107.7
     - 2.780, 2.780
     - 10.4, 8.9, 10.2
     - 0.9, 5.4
     - 1.94, 2.01, 2.08
   * - ff, 27 C
     - 1, 1
     - 2.785
     - 2.675
     - 110.7
     - 2.785, 2.785
     - 9.6, 8.0, 9.1
     - 1.0, 0.9
     - 2.31, 2.38, 2.45
   * - ff, 125 C
     - 1, 1
     - 2.822
     - 2.707
     - 114.9
     - 2.822, 2.822
     - 8.7, 1.9, 8.1
     - 1.0, 1.0
     - 2.89, 2.96, 3.03
   * - sf, -40 C
     - 1, 1
     - 2.820
     - 2.710
     - 110.0
     - 2.820, 2.820
     - 11.8, 9.9, 11.7
     - 0.7, 5.3
     - 1.58, 1.64, 1.70
   * - sf, 27 C
     - 1, 1
     - 2.806
     - 2.694
     - 112.2
     - 2.806, 2.806
     - 11.1, 9.1, 10.8
     - 0.8, 5.7
     - 1.87, 1.93, 1.99
   * - sf, 125 C
     - 1, 1
     - 2.813
     - 2.698
     - 115.2
     - 2.813, 2.813
     - 10.5, 5.4, 9.9
     - 0.9, 0.8
     - 2.36, 2.42, 2.48
   * - fs, -40 C
     - 1, 1
     - 2.750
     - 2.637
     - 112.6
     - 2.750, 2.750
     - 13.8, 11.6, 13.1
     - 0.8, 5.0
     - 1.57, 1.63, 1.69
   * - fs, 27 C
     - 1, 1
     - 2.735
     - 2.621
     - 114.7
     - 2.735, 2.735
     - 12.6, 10.5, 11.9
     - 0.9, 1.8
     - 1.87, 1.92, 1.98
   * - fs, 125 C
     - 1, 1
     - 2.740
     - 2.623
     - 117.4
     - 2.741, 2.741
     - 11.3, 1.6, 10.6
     - 1.0, 0.8
     - 2.32, 2.37, 2.43

The rising threshold spans 2.735 V (fs, 27 C) to 2.822 V (ff, 125 C), within the specification's 2.6 V
to 2.9 V at every sign-off point, and the hysteresis is 107.7 mV to 118.8 mV. The sign-off points take
the resistors and capacitors at the kit's typical corner with each process corner. In runs of the
extracted block on a 0.1 V/ms rise outside the project's benches, with the passives crossed against the
transistors, the rising threshold leaves the window: it falls below 2.6 V at ff,
125 C with high resistance and capacitance (res_high__cap_high), and rises above 2.9 V at ss, -40 C and
125 C and at sf, 125 C with low resistance and capacitance (res_low__cap_low). The res_xhigh_po
resistors set the reference current and the PTAT drop, so the threshold follows their corner. On the slow rise each release on
recovery, from 2.0 V and from 1.0 V, lies within 0.1 mV of the power-up release of the same run. On the
fast rise rst is released 8.7 us to 15.2 us after VDD reaches 3.0 V at power-up, 1.6 us to 12.6 us
after it is back at 3.0 V from 2.0 V, and 8.1 us to 14.8 us after it is back from 1.0 V, the latest at
ss, -40 C in each case, against 20 us. In the fast dip to 2.0 V rst is asserted on the fall at fs,
125 C, as VDD reaches 2.0 V at ff, 125 C, and within the first 1.8 us of the hold at the other 13
points, where the comparator decides at 2.0 V. In the fast dip to 1.0 V the fall detector asserts it
on the fall at every point, 0.14 us before the hold at the latest, with VDD at 1.41 V (sf, -40 C). In
both it is held until release. The largest hold error is 5.8% of VDD, on the 1 us rise at tt, -40 C,
where both outputs follow the supply by division against their wiring until the devices conduct. The
quiescent current is highest at ff, 125 C and 3.6 V, 3.03 uA against 5 uA.

The 40 samples give a threshold sigma of 10.11 mV against the row's 20 mV and a prediction of 10.40 mV,
a ratio of 0.97, mean 2.770 V, from 2.750 V to 2.793 V. Their hysteresis is at least 111.7 mV, and
their recovery releases lie within 0.1 mV of their power-up releases.

.. list-table:: Planted faults, each a patch in ``tests/faults/`` with ``fails = "spec:clears"``
   :header-rows: 1

   * - Fault
     - Planted as
     - Caught
   * - por_rst_tied
     - the output inverter that drives rst takes vdd at its input, so its nfet holds rst at vss
     - yes
   * - por_early_release
     - the inverter after the comparator takes vss, so the comparator reports VDD above the threshold
       at every supply and rst is released as soon as ready is set
     - yes
   * - por_high_threshold
     - 11 units above the tap in place of 2, K = 60/49, about 0.3 V more on the rising threshold
     - yes

Open items
----------

Every row of the block is met at the sign-off points, so none stands in ``signoff/pending``. With the
passives crossed against the transistors the rising threshold, a stretch row, falls below 2.6 V at ff,
125 C with high resistance and capacitance and rises above 2.9 V at ss, -40 C and 125 C and at sf,
125 C with low resistance and capacitance. These cases fail and stand under ``study:crossings``; the
other crossing runs of the specification (slow and cold, fast and hot at low supply) have not run on
this block. The sizing's 4.64% um resistor term is the kit's,
not the project's fit of 4.62% um. The bench writes the register bit with one clock pulse and idles its clock low, so the bit
is judged only while its keeper holds it, not with the clock running through a dip.
