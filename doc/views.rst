Hand-over views
===============

The multiplier is handed over as a LEF abstract written from its GDS, a Verilog-A model compiled by
OpenVAF, and a datasheet generated from the sign-off and characterisation runs. None of them is
written yet, and each stands in ``signoff/pending``.

The model check runs ngspice at the same codes on the compiled model and on the netlist that
``signoff extract`` writes, and fails when any code differs by more than 1 LSB (2 uA of Y). It runs
both signs, at least two weight currents, and one point with iw1 and iw2 unequal, so that a model
which ignores the sign or holds the weight at 8 uA fails. A correct model whose full scale is off by
1.5 uA must still pass.
