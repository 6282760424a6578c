Hand-over views
===============

The multiplier is handed over as a LEF abstract written from its GDS, a Verilog-A model compiled by
OpenVAF, and a datasheet generated from the sign-off and characterisation runs. The model is not
written yet and stands in ``signoff/pending``.

The model check runs ngspice at the same codes on the compiled model and on the netlist that
``signoff extract`` writes, and fails when any code differs by more than 1 LSB (2 uA of Y). It runs
both signs, at least two weight currents, and one point with iw1 and iw2 unequal, so that a model
which ignores the sign or holds the weight at 8 uA fails. A correct model whose full scale is off by
1.5 uA must still pass.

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
