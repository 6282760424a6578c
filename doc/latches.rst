Sign latch and register bit
===========================

The tile keeps the sign of each tap in a static latch and shifts its samples through registers
clocked in true single phase, and the power-on reset clears both while VDD is low. The two cells,
``tile_sign_latch`` and ``tile_register_bit``, are written by ``batten_tiles.tile.latches`` from the
sizes in ``batten_tiles/tile/latches.toml`` and drawn by the logic column generator (Primitives,
Logic columns), so the GDS and the subcircuit come from one list of devices.

Ports
-----

.. list-table:: tile_sign_latch
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - d
     - input
     - data
   * - load
     - input
     - q follows d while load is high and holds while it is low
   * - rst
     - input
     - active high, clears q whatever load does
   * - q
     - output
     -
   * - qn
     - output
     - inverse of q, a node of the storage loop
   * - vdd
     - supply
     -
   * - vss
     - ground
     -

.. list-table:: tile_register_bit
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - d
     - input
     - data, taken on the rising edge of clk
   * - clk
     - input
     - clock, idles low; its edges must be sharp, as the cell is judged with 1 ns edges, because a slow
       falling edge can pass a change of d to q
   * - rst_n
     - input
     - active low, clears q at once at either level of clk
   * - q
     - output
     -
   * - vdd
     - supply
     -
   * - vss
     - ground
     -

Sign latch
----------

The latch holds its state in a loop of a NOR gate and an inverter. While load is high a
transmission gate passes dn, the inverse of d, to the node m. While load is low a second
transmission gate closes the loop from qn to m. q is NOR(m, rst) and qn is the inverse of q. rst
turns on one nfet of the NOR gate and turns off its pfet stack, so q falls whatever load and d do,
and the reset is not ratioed.

Because qn is a node of the loop, a capacitor from qn to vss holds the loop at q = 1 while the
supply rises. The clears bench of the power-on reset uses such an instance to show that rst clears
a latch that would otherwise start at 1. The off transmission gate from dn leaks towards q = 0 on a
slow rise, so the inverter that drives qn is skewed to switch low, with a 0.84 um nfet and a pfet
2 um long. With that inverter at the least size, a latch with 100 fF on qn powered up at 0 on a 1 ms
ramp at 125 C at ff and sf, on a 1 us ramp at fs and -40 C, and in 14 of 40 mismatch samples at tt
and 125 C, all on the schematic. With the skew, every corner at -40 C and 125 C powered up at 1 with
as little as 10 fF, and so did all 40 samples at tt at both temperatures with 100 fF, on ramps of
1 us and 1 ms.

Register bit
------------

The register bit is a positive-edge flip-flop of three stages on one clock. While clk is low the
first stage passes a = not d, the second precharges b high and the third is off. When clk rises the
first stage can only pull a low, the second evaluates b = not a and the third drives qb = not b, so q
takes the value that d had at the edge and a later change of d does not reach it. q is the inverse of
qb. rst_n low turns on XP5, which pulls qb high, and opens the third stage's nfet stack at its foot
(XN6), so q clears at either level of clk.

The third stage leaves qb floating while clk is low, and the delay line idles with clk low for up to
1.5 ms, so a weak inverter from q back to qb keeps the state. XP4 and XP5 must overwrite the keeper's
nfet. On the schematic at 3.0 V and -40 C, XP4 could not overwrite a keeper 1 um long at tt, ss, sf
or fs, and it overwrote one 1.5 um long at each of them. The keeper is 4 um long, and it still holds
q through 1.5 ms at ff and 125 C.

Devices
-------

.. list-table:: Sizes of ``batten_tiles/tile/latches.toml``
   :header-rows: 1

   * - Cell
     - Devices
     - Size (W x L, um)
   * - tile_sign_latch
     - every nfet but XNQN, every pfet but the NOR stack and XPQN
     - 0.42 x 0.5
   * - tile_sign_latch
     - XPR1 and XPR2, the NOR gate's pfet stack
     - 0.84 x 0.5
   * - tile_sign_latch
     - XNQN, the nfet of qn's inverter
     - 0.84 x 0.5
   * - tile_sign_latch
     - XPQN, the pfet of qn's inverter
     - 0.42 x 2
   * - tile_register_bit
     - every device but the keeper
     - 0.42 x 0.5
   * - tile_register_bit
     - XNK and XPK, the keeper
     - 0.42 x 4

Layout
------

Each cell is a row of columns, an nfet above a pfet over a met1 channel, with vss and vdd on met1
along the body strips and the signal pins on met3 at the top edge. A series node (x in the latch, n1
to n4 in the register bit) is a met1 strap between neighbouring columns. The register bit has one
more nfet than pfets, so the column of XN4 has no pfet.

.. list-table:: The drawn cells
   :header-rows: 1

   * - Cell
     - Devices
     - Width x height (um)
     - Area (um2)
   * - tile_sign_latch
     - 7 nfets, 7 pfets
     - 13.375 x 6.175
     - 82.59
   * - tile_register_bit
     - 8 nfets, 7 pfets
     - 16.995 x 5.38
     - 91.43

Verification
------------

Both cells are in the [library] list of ``signoff/tile_por.toml``. ``signoff run
signoff/tile_por.toml --only drc,lvs,pex`` passed both on 2026-12-21, with no violation in KLayout or
Magic and a match with sizes in LVS. Their extracted wiring is 26.33 fF and 26.38 fF.

The function bench ``benches/tile_por/latches.sp`` runs on the extracted cells with 5 fF on each q.
The latch is cleared, writes 1 and holds it while d falls, writes 0 and holds it while d rises, is
cleared by rst, and is cleared again by rst while load is high with d at 1. Four biased latches with
d = load = 0 and 100 fF on qn rise with their own supply in 1 us and in 1 ms, with rst at 0 or rst
following the supply until its release at 10 us or 1.2 ms. The register bit is cleared, captures 1,
holds it with clk low for 1.5 ms, captures 0, captures 1 while d falls during the high phase of clk,
and is cleared by rst_n. A second register bit holds 0 for the same 1.5 ms. Each state is read
against a third of the supply from its rail, and latch_pass, powerup_pass and register_pass are 1
only when every state of their group is right. Delays run from the controlling edge to q crossing
half the supply, and reg_glitch_v is the highest q while a 0 is clocked over a 0.

    signoff sim signoff/tile_por.toml latches --corner tt,ss,ff,sf,fs --at temp=-40,125 --at vdd=3.0 -j 8

All three pass figures were 1 at every point below, and at 27 C at the same corners. Every state
that the bench reads lay within 0.1 mV of its rail.

.. list-table:: Function bench at 3.0 V, delays in ns
   :header-rows: 1

   * - Corner
     - Temp (C)
     - load to q
     - rst to q
     - clk to q, 1
     - clk to q, 0
     - rst_n to q
     - reg_glitch_v (V)
   * - tt
     - -40
     - 0.77
     - 0.33
     - 1.08
     - 1.09
     - 0.97
     - 0.014
   * - tt
     - 125
     - 1.03
     - 0.41
     - 1.45
     - 1.37
     - 1.11
     - 0.018
   * - ss
     - -40
     - 0.89
     - 0.37
     - 1.24
     - 1.27
     - 1.11
     - 0.013
   * - ss
     - 125
     - 1.17
     - 0.47
     - 1.68
     - 1.59
     - 1.28
     - 0.017
   * - ff
     - -40
     - 0.67
     - 0.29
     - 0.94
     - 0.93
     - 0.85
     - 0.016
   * - ff
     - 125
     - 0.90
     - 0.36
     - 1.26
     - 1.16
     - 0.96
     - 0.018
   * - sf
     - -40
     - 0.79
     - 0.27
     - 1.08
     - 1.06
     - 1.01
     - 0.016
   * - sf
     - 125
     - 1.06
     - 0.35
     - 1.45
     - 1.31
     - 1.12
     - 0.019
   * - fs
     - -40
     - 0.76
     - 0.37
     - 1.09
     - 1.11
     - 0.94
     - 0.013
   * - fs
     - 125
     - 1.00
     - 0.46
     - 1.46
     - 1.42
     - 1.11
     - 0.017

``tests/test_latches.py`` holds each subcircuit to an expected netlist written in the test, the ports to their
pins on metal, and the sizes file to its limits.
