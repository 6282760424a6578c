Hand-over views
===============

The multiplier is handed over as a LEF abstract written from its GDS, a Verilog-A model compiled by
OpenVAF, and a datasheet generated from the sign-off and characterisation runs.

Verilog-A model
---------------

``veriloga/tap_mdac.va`` is a behavioural model of the block with its ports in the same order
(Tap multiplier, Ports). ``make`` compiles it with OpenVAF into ``build/veriloga/tap_mdac.osdi`` for
any x86-64 processor, because OpenVAF compiles for the building machine's own processor by default.
ngspice loads the file with ``pre_osdi`` in a control block or in ``.spiceinit``, and an instance is
an N line on a model card of type ``tap_mdac``:

.. code-block:: text

   .model tap_mdac_model tap_mdac
   ndut x0 x1 x2 x3 x4 x5 x6 s iw1 iw2 ip im vdd vss tap_mdac_model

An input reads as 0 below 40% of the supply and as 1 above 60%, linear in between. Each weight pin
takes the current driven into it at a voltage that follows a square law through the extracted
block's pin voltages at 4 uA and 8 uA, and the model reads that pin current as the weight current of
its segment. Bit i is steered by b_i = x_i XOR s, and the settled outputs follow equation (9) of
A Mixed-Signal Approach to High-Performance Low-Power Linear Filters (Section IV-C), with iw1 feeding
bits 0 to 2 and iw2 feeding bits 3 to 6:

.. math::

   Y = I(ip) - I(im) = \frac{g}{8} \left( I_{w1} \sum_{i=0}^{2} (-1)^{b_i} 2^i
       + I_{w2} \sum_{i=3}^{6} (-1)^{b_i} 2^i \right)

where g is the full-scale gain of the block. Each output approaches its settled current with one
time constant, and loses current below about 1 V along an exponential knee. The supply pin draws no
static current. Each bit charges one of two internal nodes from vdd at every transition of b_i, so
that a transition of every bit draws the characterised charge, which scales with the supply.

The figures are those of the extracted block at tt, 27 C and 3.3 V. All but the pin voltages come
from the characterisation tables of the Tap multiplier datasheet (``make characterise``,
2026-12-21). The pin voltages were read from a DC sweep of each weight current on the extracted
block at the same point, and the model check prints the block's and the model's pin voltages for
every set (``make modelcheck``, 2026-12-21).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - pin1_v8, pin1_vt
     - 1.4132 V, 0.797 V
     - iw1 at 1.413 V with 8 uA and 1.233 V with 4 uA
   * - pin2_v8, pin2_vt
     - 1.7684 V, 0.749 V
     - iw2 at 1.768 V with 8 uA and 1.470 V with 4 uA
   * - gain
     - 1.000683
     - codes.fs_error_pct = 0.0685%, Y = 127.087 uA at code 0 with s = 0
   * - tau
     - 0.8151 ns
     - step.sign_settle_ns = 4.514 ns for the swing of 127 LSB into 0.5 LSB, divided by ln(254)
   * - knee_v, knee_drop_lsb
     - 0.75 V, 0.3885 LSB
     - compliance.vout_min_v and compliance.fs_drop_lsb
   * - knee_slope
     - 0.117 V
     - the drop grows by e every 0.117 V lower, fitted to the compliance run's points from 0.5 V to
       0.8 V
   * - idd_static
     - 0
     - codes.idd_ua = 143.087 uA is the two weight currents and the 127.087 uA of the outputs
   * - charge, charge_vdd
     - 0.7155 pC, 3.3 V
     - clocked.charge_pc, one transition of every bit

The model is meant for the tile's own simulations, and it leaves out much of what the benches show.
It holds the typical point only, with no dependence on corner, temperature or supply beyond the
supply's share in the logic thresholds and the switching charge. A single time constant settles the
full-scale swing of s in the characterised 4.514 ns, so every smaller step settles sooner than in the
block: the major carry, which the block settles in step.settle_ns = 3.80 ns through its glitch, takes
0.57 ns in the model. The model has no glitch, no output conductance above the knee (the block loses
0.24 uA of full scale between 2.0 V and 1.0 V) and no mismatch.

Model check
-----------

``make modelcheck`` (``python -m batten_tiles.views.modelcheck NETLIST MODEL``) runs
``benches/tap_mdac/modelcheck.sp`` twice at tt, 27 C and 3.3 V, once on the compiled model and once
on the netlist that ``signoff extract signoff/tap_mdac.toml tap_mdac`` writes, the same
capacitance-only netlist that the benches of ``signoff run`` simulate. Each run sweeps the 128 codes
at s = 0 and s = 1 for three sets of weight currents: 8 uA on both segments, 4 uA on both, and
iw1 = 8 uA with iw2 = 6 uA. The outputs are held at 2.0 V through 50 ohm, as in the benches. For every
point the check takes Y of the model less Y of the block, and it fails when any difference exceeds a
quarter of the smaller weight current of its set (2 uA, 1 uA and 1.5 uA). A missing netlist or
compiled model, a failed ngspice run, and a table that is garbled, cut short or made at other weight
currents fail the check as well.

For each set the check prints the worst difference with its code and s, and the least-squares gain
of the model's Y against the block's. The gain is 0.50 for a model with a halved LSB, -1.00 for a
model with ip and im swapped and 0.00 for a model that ignores s, so each planted fault fails on a
line of its own.

.. list-table:: Worst differences, model less extracted (``make modelcheck``, 2026-12-21)
   :header-rows: 1

   * - Set
     - Worst difference
     - At
     - Limit
     - Gain
   * - iw1 = iw2 = 8 uA
     - -0.013 uA
     - code 112, s = 0
     - 2 uA
     - 1.00
   * - iw1 = iw2 = 4 uA
     - -0.074 uA
     - code 0, s = 0
     - 1 uA
     - 1.00
   * - iw1 = 8 uA, iw2 = 6 uA
     - -0.038 uA
     - code 0, s = 0
     - 1.5 uA
     - 1.00

The largest difference lies at full scale with 4 uA, where the block's gain differs from the one that
the model takes at 8 uA. A correct model whose full scale is 1.5 uA off at 8 uA passes, since that
gain error gives 0.75 uA at 4 uA and 1.15 uA with 6 uA on segment 2. An offset of 1.5 uA at every
code fails the 4 uA set.

.. list-table:: Planted faults in the model (``signoff run signoff/tap_mdac.toml --only faults``, 2026-12-21)
   :header-rows: 1

   * - Fault
     - Worst difference at 8 uA
     - Gain
   * - model_half_lsb, each segment's weight divided by 16
     - -63.543 uA (31.8 LSB), code 0, s = 0
     - 0.50
   * - model_swapped, ip and im exchanged
     - -254.173 uA (127.1 LSB), code 0, s = 0
     - -1.00
   * - model_ignores_sign, s ignored and both weights held at 8 uA
     - -254.173 uA (127.1 LSB), code 127, s = 1
     - 0.00

Each fault fails all three sets. The model that ignores s matches the block at every code with s = 0
and 8 uA, and fails only at s = 1 there (design review, C4).

LEF abstract
------------

The abstract is one LEF 5.8 macro, ``tap_mdac``, of CLASS BLOCK with ORIGIN 0 0 and SYMMETRY X Y.
The macro is 179.27 um by 57.255 um and has 14 pins. Its SIZE is the box of the top cell's boundary
layer (235/4), or of the whole cell where none is drawn. Coordinates are in um to three decimals,
with 1000 database units to the micron, and the layers carry the names of the kit's technology LEF,
li1 and met1 to met4.

.. list-table:: Pins
   :header-rows: 1

   * - PIN
     - Layer
     - Direction
     - Use
     - Shapes (um)
   * - x0 to x6
     - met3
     - INPUT
     - SIGNAL
     - one pad each, 0.38 by 0.8, at y = 44.77 on the top edge of its bit slice, x0 at x = 6.515 and
       the others at a pitch of 16.785
   * - s
     - met2
     - INPUT
     - SIGNAL
     - the end of the s bus at the left edge, 0.38 by 0.38 at (0, 46.74)
   * - iw1
     - met4
     - INPUT
     - SIGNAL
     - the tops of two trunks of segment 1, 0.38 by 1.0, at x = 2.36 and 70.67, y = 20.105
   * - iw2
     - met4
     - INPUT
     - SIGNAL
     - the tops of two trunks of segment 2, 0.38 by 1.0, at x = 77.77 and 176.53, y = 24.66
   * - vss
     - met3
     - INOUT
     - GROUND
     - a 1.0 um rail across the whole width at y = 31.33
   * - vdd
     - met3
     - INOUT
     - POWER
     - a 1.0 um rail across the whole width at y = 37.39
   * - ip
     - met3
     - OUTPUT
     - SIGNAL
     - a 1.0 um rail across the whole width at y = 54.855
   * - im
     - met3
     - OUTPUT
     - SIGNAL
     - a 1.0 um rail across the whole width at y = 56.255, on the top edge

``make`` writes the abstract to ``build/lef/tap_mdac.lef`` with
``python -m batten_tiles.views.lef GDS OUTPUT``, which reads the GDS with the KLayout module. A
port's PIN shapes are the pin-purpose shapes (datatype 16) of the top cell that hold one of its
labels (datatype 5), on the highest metal from met2 to met4 that the port is labelled on. The lower
labels repeat the pins of the sub-cells inside the block (vss on the guard rings' met1, iw1 and iw2
on the source and well of each segment's bias pfet on met2 and met1), and their metal is left to the
obstruction. OBS holds all other metal of the flattened cell on li1 to met4, less the PIN shapes,
cut into rectangles.

The writer stops with a message that names the file or the port, and writes nothing, for a file
that is missing or not a GDS, another top cell, a shape past the boundary, a label that names no
port, a port with no label on met2 to met4, and a label on no pin shape.

The copy committed as ``lef/tap_mdac.lef`` says in its first line that it is generated, and the
sign-off's rebuilt check holds it to the one that ``make`` writes. The sign-off's lef check holds
the abstract to the layout: the SIZE against the drawn boundary, each PIN on the metal of its own
net, and every piece of metal from li1 to met4 under a PIN or an OBS shape.
``signoff run signoff/tap_mdac.toml --only lef,rebuilt`` passed both checks on this abstract, with
14 pins, a size of 179.27 by 57.255 um and no metal left uncovered. With the abstract in place,
``--only lvs`` matched the 376 devices and 14 ports of ``tap_mdac``.

``tests/test_lef.py`` reads the abstract back with KLayout's own LEF reader and compares each PIN
with the labelled pin shapes of the GDS, and PIN and OBS together with the drawn metal on every
layer. The vss and vdd rails, the size and the seven x pads are also computed by hand from the
generator's spacings: the vss rail lies 1.0 um over the taller segment (30.33 um), and vdd lies
1.0 + 0.3 + 6 x 0.68 + 0.38 + 0.3 = 6.06 um above it, at 37.39 um.

Datasheet
---------

``make datasheet`` (``python -m batten_tiles.views.datasheet``) writes the Tap multiplier datasheet
and its SVG plots from the tables that the characterisation and the sign-off command leave in
``doc/datasheets/tap_mdac/``. The first comment line of every table names the run that made it, and
the datasheet quotes it beside each table and plot built from that table. The limits and the kind of
each row are read from the sign-off configuration and the locked limits it includes.

The sign-off command writes a value of each row at each of its points, and the datasheet quotes the
worst of them by the row's bound, the greatest for an upper limit and the least for a lower one. A
figure's least and greatest value over the 45 points are given with their point. Where two points
tie, the first in the order tt, ss, ff, sf, fs, then -40, 27, 125 C, then 3.0, 3.3, 3.6 V is named.
A missing table, a point or sample missing or given twice, a row with the wrong number of fields or
a value that is not a finite number stops the generator with the file and line before anything is
written. The 500-sample table and the pin table may be absent, and the datasheet then says so.

The plots are drawn with a fixed SVG hash salt, no date and a pinned matplotlib, so that the page
and its plots regenerate byte for byte from the same tables. ``tests/test_datasheet.py`` holds the
committed datasheet to a regeneration from the committed tables.
