Hand-over views
===============

The multiplier is handed over as a LEF abstract written from its GDS, a Verilog-A model compiled by
OpenVAF, and a datasheet generated from the sign-off and characterisation runs. The LEF abstract and
the model are not written yet, and each stands in ``signoff/pending``.

The model check runs ngspice at the same codes on the compiled model and on the netlist that
``signoff extract`` writes, and fails when any code differs by more than 1 LSB (2 uA of Y). It runs
both signs, at least two weight currents, and one point with iw1 and iw2 unequal, so that a model
which ignores the sign or holds the weight at 8 uA fails. A correct model whose full scale is off by
1.5 uA must still pass.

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
