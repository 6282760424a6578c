Primitives
==========

Each primitive is a function that returns a ``Component``: a gdstk cell, its pins, its SPICE
subcircuit and its device groups. The subcircuit is written from the parameters alone. Coordinates
are integer steps of the 0.005 um grid, and the GDS is written with a 1 nm database unit. Rule values
are kept in ``batten_tiles.rules`` under their names in the kit's decks, and a parameter outside them
raises ``ValueError`` naming the rule.

Unit MOS
--------

``mos(kind, w, l, nf=1, lc=None)`` draws a thick-oxide device of ``nf`` fingers, each ``w`` wide,
with gates drawn vertically and contacted through poly bars. With ``lc`` each finger is a pair in
series on one diffusion strip: the mirror device of length ``l`` next to the source, and the
cascode of length ``lc`` next to the drain. The middle diffusion of each pair is contacted, so that
a dummy can tie it. Fingers alternate in mirror image and share their source and drain columns.

The drain bus runs on met2 above the diffusion and the source bus on met2 below it. Gate pins are
met1 pads at the left end of each poly bar. The body tap is a strip below the device (p+ for the
nfet, n+ in the device's n-well for the pfet), with hvi, hvntm and the implants drawn around it.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - d
     - met2
     - drain, the cascode's drain in the stacked form
   * - gc
     - met1
     - cascode gate, stacked form only
   * - g
     - met1
     - gate, the mirror device's gate in the stacked form
   * - s
     - met2
     - source
   * - b
     - met1
     - body: the substrate for the nfet, the device's n-well for the pfet

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Limit
   * - kind
     - nfet, pfet
     - the two g5v0d10v5 devices
   * - w
     - 0.42 um to 100 um
     - model bins
   * - l, lc
     - 0.5 um to 20 um
     - poly.13 and the model bins
   * - nf
     - 1 or more
     -

Guard rings
-----------

``ptap_ring(box, width)`` draws a closed p+ tap loop whose inner edge is ``box``, contacted to a
met1 loop of the same width. ``nwell_ring(box, width)`` draws a closed n+ tap loop inside a closed
n-well loop, which overlaps the tap by 0.33 um on both sides. Both are covered by hvi. A ring can
enclose a component given as ``content``, centred in the box. Its body pin ``b`` is then named
``vss``, which is the p-tap ring's own net.

.. list-table::
   :header-rows: 1

   * - Ring
     - Port
     - Narrowest box
     - Narrowest width
   * - ptap_ring
     - vss (met1)
     - 0.63 um (psd.1 across the hole)
     - 0.29 um (licon.1 and licon.5c)
   * - nwell_ring
     - vdd (met1)
     - 2.66 um (nwell.8 across the hole)
     - 0.29 um

Signed-off cells
----------------

The cells below are the catalogue in ``batten_tiles.catalogue``, listed in
``signoff/tap_mdac.toml``. Each passed drc, lvs and pex in ``signoff run signoff/tap_mdac.toml`` on
2026-12-20, and its area is the figure CELL.area_um2 of that run. Each ring is signed off around an
nfet of the catalogue, because the command refuses a schematic that holds no device.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - nfet_w0p42_l0p5
     - 3.75
   * - pfet_w0p42_l0p5
     - 4.67
   * - nfet_w3_l8_lc1
     - 53.09
   * - nfet_w2_l1_nf4
     - 22.40
   * - pfet_w1p5_l0p5_nf3
     - 12.12
   * - pfet_w1_l2_lc0p5_nf2
     - 23.59
   * - ptap_ring_3x3p1_t0p29_nfet_w0p42_l0p5
     - 15.92
   * - ptap_ring_10x10_t0p29_nfet_w2_l1_nf4
     - 119.68
   * - ptap_ring_12x6p5_t0p5_nfet_w3_l8_lc1
     - 105.01
   * - ptap_ring_4x25_t1_nfet_w0p42_l0p5
     - 174.01
   * - nwell_ring_4x4p1_t0p29_nfet_w0p42_l0p5
     - 27.98
   * - nwell_ring_10x10_t0p29_nfet_w2_l1_nf4
     - 126.34
   * - nwell_ring_13x7p5_t0p5_nfet_w3_l8_lc1
     - 134.29
   * - nwell_ring_6x25_t1_nfet_w0p42_l0p5
     - 239.54

The stacked 3 um by 8 um unit with a 1 um cascode takes 53.09 um2 with its own tap strip and gate
pads, against the 45 um2 unit site that the area budget assumes. In an array the units can share
taps and gate pads.
