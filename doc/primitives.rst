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
enclose a component given as ``content``, centred in the box with 0.5 um (p-tap) or 1.0 um (n-well)
to the ring. The body pin ``b`` of an nfet is the substrate, named ``vss``, the p-tap ring's own net.
A pfet's body is its n-well. Inside an n-well ring the whole box is filled with n-well, so that the
pfet's well and the ring's are one well on the ring's net ``vdd`` (two wells apart would have to keep
2.0 um, nwell.8). Inside a p-tap ring the pfet keeps its own well and its body stays a port ``b`` of
the ring.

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

Unit-array placer
-----------------

``common_centroid(groups, rows)`` returns the group of every site of an array of ``rows`` rows,
bottom row first, for a mapping of group name to unit count. Each site and its image through the
centre of the array hold the same group, so the centroid of every group is exactly the centre.
The site pairs are handed out from the centre outwards, each to the group that is furthest behind
an even share of the pairs, so that every group spreads over the whole radius of the array. Ties are
broken by unit count and then by name, so the order does not depend on the order in which the
groups are given.

A group with an odd unit count takes the centre site. An array has a centre site only when both
its row and column counts are odd, so an odd group in any other array is refused with an error
that names the group, and two or more odd groups are refused as well. An empty mapping, a count
that is not a whole number of 1 or more, a name that is not lower-case letters, digits and ``_``,
and a unit total that does not fill the rows are refused too.

``place_units(component, unit, order, pitch, dummies=True)`` places the unit cell at every site of the
order and of one ring of dummy sites around it. With ``dummies=False`` it places the sites of the
order alone. Each placed unit is a reference to the unit cell that carries its group name, or
``dummy``, as GDS property 1. The orders of the two multiplier arrays, top row first, are printed by
``common_centroid``:

.. code-block:: text

    segment 1, rows = 3          segment 2, rows = 4
    ref  b1  ref ref  b2         b6  b6  b3  b4  b6  b6  b5  b5
    ref  b2  b0  b2  ref         b6  b6  b5  b5  b6  b6  ref b4
    b2   ref ref b1  ref         b4  ref b6  b6  b5  b5  b6  b6
                                 b5  b5  b6  b6  b4  b3  b6  b6

Cascoded current mirror
-----------------------

``current_mirror(w, l, lc, reference, outputs, rows, kind="nfet")`` builds a mirror from parallel
identical stacked units (mirror device of length ``l``, cascode of length ``lc``) placed by the
array placer. The nfet form has its sources, body and dummies on vss and sits in a p-tap ring. The
pfet form (``kind="pfet"``) has them on vdd, and its units and an n-well ring share one n-well that
covers the array. The reference group has ``reference`` units and each output group the count given in
``outputs``. Every reference unit is diode-connected at its cascode drain, so the reference is
cascoded exactly like the outputs and its mirror devices sit at the same drain voltage as those of
every output.

Units abut at their hvi edges, and nsdm, hvntm and psdm are drawn as one rectangle a row. Each
active row carries one met3 track a net, ref lowest, then the outputs, and gc highest. A unit
reaches the ref track from a contact on its mirror gate bar, which is carried under the middle
column so that the contact's met1 pad stays clear of the source column at any gate length, the gc
track from its cascode gate pad, and its group's track from its drain bus, each through a met2 stub and via2. A reference unit
takes its drain to the ref track. The tracks of each net are joined by met4 trunks over the left and
right dummy columns, and the top end of every trunk carries the pin. Row pitch grows when the tracks
need more room than one unit height. The body strips of each row are joined on met1 into a rail,
and the rails are strapped to the guard ring, 0.5 um wide and 0.5 um from the array.

A dummy has every terminal on its body strip. Its gate pad and its source, middle and drain columns
(every met1 that crosses the diffusion, however short) are strapped to the strip on met1, and its
cascode gate bar is joined to its mirror gate bar in poly. Both devices of a dummy are written into
the subcircuit with every terminal on the rail, and netgen drops them as shorted devices on both
sides.

``dummies=False`` draws the mirror without its ring of dummy units and adds ``_nodummy`` to the
default name. The trunks then stand over the outer columns of active units, and the tracks run out to
the stubs of those units, which lie beyond the outermost trunks. The implants, body rails and guard
ring follow the smaller array. In a 2 x 2 array every unit stands at the edge in the same way, so a
dummy ring does not improve its matching, and its dummies only cost simulation time. A run while
designing drew nine nfet and nine pfet mirrors without dummies, with w from 0.42 um to 12 um, l from
0.5 um to 20 um and one to four rows. Two nfet sets were refused because their trunks did not fit at
m3.2 pitch, and the other 16 passed drc, lvs and the layout check.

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
   * - reference, outputs
     - whole unit counts, at most one odd group, and that only in an array with a centre site
     - common centroid
   * - output names
     - any but ref, gc, vss and vdd
     - port names
   * - dummies
     - True, or False for no ring of dummy units
     - two trunks a net across the columns at m3.2 pitch

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - ref
     - met4
     - reference current input and mirror gate
   * - gc
     - met4
     - cascode gate
   * - one per output group
     - met4
     - output drain of the group
   * - vss or vdd
     - met1
     - sources, body, dummies and guard ring: vss for nfet units, vdd for pfet units

The segment 1 mirror is simulated by ``benches/primitives/mirror.sp`` with 8 uA into ref, gc at
1.6 V and the outputs at 1.2 V. The bench prints each output current as a ratio of its nominal
value. On the extracted netlist at tt (``signoff sim signoff/tap_mdac.toml mirror --corner tt``)
every output current lay within 0.01% of its nominal value, with ref at 1.024 V. In 40 mismatch samples of the same
run (``--samples 40``) the standard deviations of the b0, b1 and b2 ratios were 1.33%, 1.04% and
0.90%.

Differential pair
-----------------

``diff_pair(kind, w, l, nf=2)`` draws two thick-oxide devices A and B with a common source on one
diffusion strip. Each side has ``nf`` fingers of width ``w``, and the gates are placed in the order
A B B A, repeated, so that both sides share one centroid along the strip. For that reason ``nf``
must be even. The diffusion columns alternate between drains and shared sources (da s db s da), and
every source column is shared by an A finger and a B finger. A dummy gate of the same length is
placed at each end of the strip with its gate tied to the body and its outer column tied to da, so
it is an off device with drain and source on da. The dummies are written into the subcircuit with
these connections, and LVS matches them as devices.

The source and both drains run on three met2 tracks above the strip (s nearest, then db, then da),
and each diffusion column reaches its own track through its met1 column. A track is 0.37 um tall,
so that a via2 lands on it with 0.085 um of met2 above and below, even where a track is no wider
than one via. The gate contacts are
placed in two rows below the strip, ga nearer and gb further down. Each row is joined on li under
a met1 strip that carries the pin, and it passes over the other side's poly without a contact. The
body tap strip is below the gate rows, and the dummy gates reach it on li.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - da
     - met2
     - drain of A, and both terminals of the dummies
   * - db
     - met2
     - drain of B
   * - ga
     - met1
     - gate of A
   * - gb
     - met1
     - gate of B
   * - s
     - met2
     - common source
   * - b
     - met1
     - body and dummy gates: the substrate for the nfet, the device's n-well for the pfet

Unit array
----------

``unit_array(kind, w, l, groups, rows, name=None)`` places parallel identical single units (``mos``
with one finger) in one common-centroid array, for matched devices whose groups each have nets of
their own. ``groups`` maps a group name to its unit count and its drain, gate and source nets, as
the power-on reset's pfet pair does:

.. code-block:: python

    unit_array(kind="pfet", w=12.0, l=12.0, rows=3, groups={
        "a": {"units": 1, "d": "pair_gate", "g": "pair_gate", "s": "vdd"},
        "b": {"units": 8, "d": "reference", "g": "pair_gate", "s": "pair_source"}})

The placer, the dummy ring, the group property on each unit reference and the guard ring are those
of the current mirror. nfet units sit in a p-tap ring with their bodies on vss, and pfet units share
one n-well with an n-well ring on vdd. That body net is the rail. A dummy has its gate pad and both
diffusion columns strapped to its body strip on met1, and it is written into the subcircuit with
every terminal on the rail, so that netgen drops it as a shorted device. The default name is the
kind, the sizes, the unit count of each group and the rows, so two arrays that differ only in their
nets need a ``name`` each.

``dummies=False`` places the groups' units without the dummy ring, as in the mirror, and the default
name ends in ``_nodummy``. The trunks and pins then stand over the outer columns of active units. The
top row carries tracks as well, so the cell grows above it where needed to keep m3.2 between those
tracks and the lower ends of the pins. The power-on reset draws its comparator's two 2 x 2 arrays this
way, and its 3 x 3 pair array keeps the ring so that the single centre unit has the same surroundings
as the eight around it.

Each active row carries one met3 track for every net but the rail. A unit reaches the tracks through
met2 stubs from its drain bus, from its source bus and from a via landing on its gate pad. The gate
and source stubs of one unit stand 0.4 um apart centre to centre, which leaves 0.02 um between
them, far less than m2.2, so they must not overlap in height. The tracks are therefore ordered with
sources lowest and gates highest, and every group's source track lies below its gate track. A
source on the rail gets no track, and its column is strapped on met1 to the body rail of its row. The tracks of each net are joined by met4 trunks over
the left and right dummy columns, and row pitch grows when the tracks need more room than a unit.

Every port has a met3 pin on the top edge of the cell above each trunk, two in all, each 0.38 um
wide. The top of a trunk reaches its pin through via3, and the rail's pins, the outermost on each
side, are joined to the top side of the ring's met1 through via2 and via. Pins stand 0.68 um apart
centre to centre, which leaves the 0.3 um of m3.2 between them, and each is at least 0.8 um tall.
The top of every pin is the top of the cell's bounding box, so nothing is drawn above the pins, and
met4 ends inside the array.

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
   * - l
     - 0.5 um to 20 um
     - poly.13 and the model bins
   * - units
     - whole unit counts, at most one odd group, and that only in an array with a centre site
     - common centroid
   * - d
     - a net of its own in each group, not the rail
     - the layout check's one drain net a group, apart from the dummies'
   * - g
     - not the rail, nor the group's source
     - a unit that is always off
   * - s
     - the rail or any net but the group's drain and gate
     - a shorted unit
   * - nets
     - two trunks a net and two for the rail at 0.68 um pitch across the array's width
     - m3.2 between the pins
   * - track order
     - no source below a gate that is in turn below that source, and each source track clear of the
       gate stubs of its units
     - m2.2

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - every net the groups name, in the order given
     - met3
     - drains, gates and sources other than the rail
   * - vss or vdd
     - met3
     - rail: bodies, dummies, the guard ring and any source on it

Besides the signed-off cells, a run while designing took nfet and pfet units at w by l of 0.42 by
0.5, 0.6 by 0.55, 1 by 2, 3 by 1, 12 by 0.5 and 2 by 20 um, each with five patterns of nets: a diode
with its sources on the rail, a pair with a common source, an odd group in the centre, a chain of
three groups in one row, and three groups on seven nets. Of these 60 sets, 15 were refused, by the
width of the trunks or by m2.2, and the other 45 passed drc, lvs and pex and the layout check. A
later run took the same six sizes and both kinds with ``dummies=False``, each with a diode, a
common-source pair, an odd group in the centre, a chain of three groups in one row and three groups
on seven nets. Without the dummy columns fewer trunks fit, and 34 of these 60 sets were refused, by
the width of the trunks or by m2.2. The other 26 passed drc, lvs and the layout check.

Logic columns
-------------

``logic_cell(name, ports, columns, pins, sizes)`` in ``batten_tiles.primitives.logic`` draws static
logic as a row of columns, each an nfet above a pfet, with a met1 channel between the two rows. A
device is given as (name, size, drain, gate, source), and its size names a {w, l} entry of
``sizes``. Either device of a column may be None, which leaves its place in that row empty, so a
cell may hold more devices of one type than of the other. vss and vdd run on met1 along the nfet
and the pfet body strips, across the whole cell, and each signal pin is a met3 strip on the top edge
above the gate or the drain of the nfet that ``pins`` names for it. A port that ``pins`` maps to
None is pinned from the channel instead. A via stack on its track takes it to met3, which runs
straight up to the top edge. vdd and vss mapped to None get such a pin from a via stack on their
body strip.

A source on the net of the drain of the device on its left in the same row meets that drain through
a met1 strap, so a series stack of any length keeps its inner nodes in the row. A source on the
row's rail is strapped to the body strip, and so is a drain on it, which makes a gate capacitor a
device with drain and source on its rail. Every gate, every other source, and every drain whose net
goes beyond its strap reaches a track of the channel on met2. A pfet's source wire keeps left of its
own gate wire. A pfet's gate via lies left of its own drain and of the drain of the nfet above it,
so a long pfet below a short nfet keeps its gate wire clear of that nfet's drain wire. A terminal on
the other row's rail, such as a gate tied to vdd, reaches a track of that rail, and the rail's pin
stack joins the track to the body strip. Each column stands as close to its neighbours in both rows
as met1, li, diffusion and gate contacts allow.

Where an nfet wire would pass a pfet wire of another net, the nfet's net takes a track at least
0.46 um above the other, so that their landings keep m2.2. A pin from the channel stands nearest
the middle of its track where its pads keep m2.2 from the wires of other nets at any height of the
channel. The pins keep m3.2 between them, so their centres are at least 0.68 um apart. The generator
raises ``ValueError`` for met2 wires of two nets closer than m2.2, for wires that would have to cross
in a loop, for a pin with no such place, for a column with no device, and for a device too wide for
its body tap. LU.2 and LU.3 hold diffusion within 15 um of a tap of the other type, and Magic checks
them by growing the tap's contacts by 14.915 um, so a device is at most 14.235 um wide.

The multiplier's bit slice and sign inverter, the tile's sign latch and register bit, and the power-on
reset's two blocks are drawn this way (Tap multiplier, Layout, Sign latch and register bit, and
Power-on reset, Layout).

Channel
-------

``Channel`` in ``batten_tiles.primitives.channel`` joins two rows of blocks over one channel of met3
tracks. Blocks are added left to right to each row, 3 um apart, and every block brings each net that
leaves it to a met3 pin that touches its top edge, or a met4 pin there in the lower row. The upper row is
drawn upside down, so its pins face the channel. Each pin is carried 0.5 um past its block's edge on
met3, where a via3 takes a lower-row pin to a met4 stub and a via2 takes an upper-row pin to a met2
stub, so the two rows' stubs never meet and no wire of the channel comes near a block's own shapes.
Each net's track spans its stubs, and the nets are packed onto tracks 0.68 um apart by the left-edge
rule, so nets whose spans lie apart share a track. Pins of two nets closer than 0.68 um in one row are
refused with an error that names m4.2. ``tests/test_channel.py`` holds the packing in both orders of the
nets, the refusal just past the pitch, and the two stub layers.

xhigh_po resistor
-----------------

``resistor(w, squares, segments, taps=False)`` draws a string of ``segments`` identical
res_xhigh_po bodies in series. Each body is a poly strip ``w`` wide under a poly.res marker (66/13)
of length l = w x squares, with a contact head of 2.08 um at each end. A head holds contact slots of
0.19 um by 2.0 um (licon.1b and licon.1c), 0.51 um apart on wider bodies (licon.2c), under li. The
bodies stand side by side 0.48 um apart (poly.9, the spacing of the kit's own device generator), and
li joins them at alternate ends, so that the string runs up the first segment and down the second. A
dummy segment of the same size is placed at each end of the string. Both heads of a dummy are
strapped on met1 to the p+ tap strip below the string, which carries ``b``. urpm (79/20), npc and
psdm cover every body and head by 0.2, 0.095 and 0.11 um, the enclosures that rpm.3, rpm.5 and
rpm.4 give for rpm.

Magic reads the body as the marker less 0.08 um at each end, reports l as that length plus 0.16 um,
which is the marker's length, and names the device after its width. The subcircuit therefore
instantiates the kit's binned model of the width with ``l`` alone, and the dummies with every
terminal on ``b``:

.. code-block:: text

    .subckt xhigh_po_w0p69_sq3_seg2_taps r0 t1 r1 b
    XR1 r0 t1 b sky130_fd_pr__res_xhigh_po_0p69 l=2.07
    XR2 t1 r1 b sky130_fd_pr__res_xhigh_po_0p69 l=2.07
    XD1 b b b sky130_fd_pr__res_xhigh_po_0p69 l=2.07
    XD2 b b b sky130_fd_pr__res_xhigh_po_0p69 l=2.07
    .ends

netgen merges resistors in series when their widths agree and adds their lengths. With only the ends
as ports, LVS therefore holds the width of every segment and the length of the whole string. With
``taps=True`` every joint is a port as well, on a met1 pad over its li, and LVS holds the length of
each segment. This was tried while designing on a copy of the schematics of
xhigh_po_w1p41_sq4_seg4 and xhigh_po_w1p41_sq10_seg2_taps in which two segments were 1 um longer
and shorter than drawn. ``signoff run --only lvs`` passed the first and failed the second.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - r0
     - met1
     - end of the first segment, at its lower head
   * - t1 to t(segments - 1)
     - met1
     - joints, t1 next to r0, with ``taps=True`` only
   * - r1
     - met1
     - end of the last segment
   * - b
     - met1
     - substrate terminal of every body, the tap strip and both dummies

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Limit
   * - w
     - 0.35, 0.69, 1.41, 2.85 or 5.73 um
     - P+ poly.1a (0.35 um) and the widths of the kit's binned models
   * - squares
     - any number for which l = w x squares is at least 0.51 um and on the grid
     - P+ poly.1a on the body that Magic reads, x.1b
   * - segments
     - 1 or more
     -
   * - taps
     - False or True
     -

Besides the signed-off cells, every width was run through drc and lvs while designing with one to
four segments, with and without taps, at l = 0.51 um, at 3 squares and at 40 squares. All 105 cells
were clean. At l = 0.5 um Magic reports a body of 0.34 um, under P+ poly.1a, so such a length is
refused.

The extracted xhigh_po_w0p35_sq143_seg9, nine segments of the divider's size, reads 3.320 Mohm at tt,
27 C and 1 V across it (one ngspice operating point on the netlist of the pex check).

Resistor mismatch
-----------------

The kit's Monte Carlo models draw an independent body error for every res_xhigh_po, with a sigma of
4.64 % / sqrt(W L) (W and L in um) for one resistor, and a smaller head error. ``make mismatch``
(``python -m batten_tiles.mismatch resistor``) simulates 1000 pairs of identical resistors at each
of 15 points, every width at l = 10, 50 and 200 um, with 0.1 V across each resistor and its body on
ground. It fits

.. math::

   \sigma(\Delta R / R) = \frac{A_R}{\sqrt{W L}}

to the standard deviation of the pair difference by weighted least squares, in the same way as the
MOS fit of the tap multiplier's mismatch model (Tap multiplier, Mismatch model). A_R is a pair value,
and the term of one resistor is A_R / sqrt(2). Each point is one ngspice run with one seed of its
own (201 to 215) and one thread, at tt and 27 C, and the run checks in every point that the members
of a pair are independent. At these lengths the heads carry at most 1.5% of the resistance, so the
body term alone describes the spread. On shorter bodies the heads dilute it. A run while designing
at l = 2, 10 and 50 um found pairs of 5.73 um by 2 um bodies, whose heads are 7% of their
0.74 kohm, 6% below the kit's body term. The coefficient, the points and their residuals are in
``batten_tiles/resistor_mismatch.toml``, which the run writes.

.. list-table:: Fit of the run of 2026-12-21 (``make mismatch-resistor MISMATCH_JOBS=2``)
   :header-rows: 1

   * - Device
     - A_R, a pair (% um)
     - A_R / sqrt(2) (% um)
     - The kit's term of one resistor (% um)
     - Largest residual
   * - res_xhigh_po
     - 6.536 +- 0.046
     - 4.621 +- 0.032
     - 4.64
     - 6.1% of the fitted sigma (1.41 um by 10 um)

The fit lies 0.4% below the kit's term, within its error. The largest residual is 2.7 standard
errors of a 1000-pair sigma. A pair of the divider's 0.35 um by 50.05 um segments differs by 1.56%
(one sigma).

Signed-off cells
----------------

The cells below are the catalogue in ``batten_tiles.catalogue``, listed in
``signoff/tap_mdac.toml``, with the multiplier's own cells at the end. Each passed drc, lvs and pex
in ``signoff run signoff/tap_mdac.toml`` on 2026-12-21, and its area is the bounding box that
``python -m batten_tiles.build`` prints, which is the figure CELL.area_um2 of that run. Each ring is
signed off around a device of the catalogue, because the command refuses a schematic that holds no
device. The mirrors at w = 0.42 um and at l = 0.5 um, the rings around a pfet and the pfet mirrors
are the edge sets of each primitive's ranges. The five xhigh_po cells were added later, and they
passed drc, lvs and pex with every other cell of the list in ``signoff run signoff/tap_mdac.toml
--only drc,lvs,pex`` on 2026-12-21. They are listed in that configuration until the power-on reset
has one of its own. The tile's sign latch and register bit are listed in ``signoff/tile_por.toml``,
and they passed drc, lvs and pex in ``signoff run signoff/tile_por.toml --only drc,lvs,pex`` on
2026-12-21. The arrays that follow them are listed there too. The first four are those that the
power-on reset places, where the pair array keeps its dummy ring and the comparator's two arrays and
the mirror are drawn without one. Three more unit arrays with dummies follow, and then three unit
arrays and three mirrors without dummies. Every cell of that list, the reset's two blocks and the
whole reset included, passed drc, lvs and pex in ``signoff run signoff/tile_por.toml --only
drc,lvs,pex``. Without dummies the comparator's nfet array takes 285.63 um2 instead of 984.65 um2,
its pfet load 384.08 um2 instead of 1,217.78 um2 and the reset's mirror 884.87 um2 instead of
3,091.97 um2.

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
   * - ptap_ring_5x5_t0p29_pfet_w0p42_l0p5
     - 35.28
   * - nwell_ring_6x6_t0p29_pfet_w0p42_l0p5
     - 52.42
   * - mirror_w3_l8_lc1_ref8_b0x1_b1x2_b2x4_rows3
     - 2,098.49
   * - mirror_w3_l8_lc1_ref2_b3x2_b4x4_b5x8_b6x16_rows4
     - 3,512.91
   * - mirror_w3_l8_lc1_ref2_outx2_rows2
     - 1,002.61
   * - mirror_w1p5_l2_lc0p5_ref4_ax2_bx2_rows2
     - 444.34
   * - mirror_w0p42_l2_lc1_ref2_ox2_rows2
     - 251.10
   * - mirror_w1_l0p5_lc1_ref2_ox2_rows2
     - 213.93
   * - mirror_w0p42_l0p5_lc0p5_ref2_ox2_rows2
     - 155.26
   * - pfet_mirror_w2_l4_lc1_ref2_ox2_rows2
     - 584.45
   * - pfet_mirror_w1_l2_lc0p5_ref4_ax2_bx2_rows2
     - 445.82
   * - pfet_mirror_w0p42_l0p5_lc0p5_ref2_ox2_rows2
     - 185.99
   * - pfet_mirror_w3_l8_lc1_ref8_b0x1_b1x2_b2x4_rows3
     - 2,246.26
   * - nfet_pair_w2_l0p5_nf2
     - 26.33
   * - nfet_pair_w1_l1_nf4
     - 51.87
   * - nfet_pair_w4_l0p5_nf4
     - 56.37
   * - pfet_pair_w2_l1_nf2
     - 43.67
   * - pfet_pair_w0p42_l0p5_nf2
     - 18.92
   * - xhigh_po_w0p35_sq143_seg9
     - 500.51
   * - xhigh_po_w0p35_sq143_seg9_taps
     - 500.51
   * - xhigh_po_w0p35_sq2_seg1
     - 14.35
   * - xhigh_po_w1p41_sq10_seg2_taps
     - 144.78
   * - xhigh_po_w1p41_sq4_seg4
     - 122.68
   * - tap_mdac_segment1
     - 1,922.97
   * - tap_mdac_segment2
     - 3,150.07
   * - tap_mdac_bit
     - 103.73
   * - tap_mdac_sign
     - 9.87
   * - tile_sign_latch
     - 82.59
   * - tile_register_bit
     - 91.43
   * - pfet_units_w8_l8_ax1_bx8_rows3
     - 2,617.29
   * - nfet_units_w4_l8_px2_mx2_rows2_nodummy
     - 285.63
   * - pfet_units_w1_l20_px2_mx2_rows2_nodummy
     - 384.08
   * - mirror_w2_l20_lc20_ref2_bx2_rows2_nodummy
     - 884.87
   * - nfet_units_w2_l1_ax2_bx2_cx4_rows2
     - 276.54
   * - pfet_units_w0p42_l0p5_px2_mx2_rows2
     - 127.69
   * - nfet_units_w0p42_l0p5_px2_mx2_rows2
     - 103.10
   * - nfet_units_w2_l1_ax2_bx2_cx4_rows2_nodummy
     - 113.22
   * - pfet_units_w1_l2_px2_mx2_rows2_nodummy
     - 86.54
   * - pfet_units_w0p42_l0p5_ax1_bx8_rows3_nodummy
     - 88.38
   * - mirror_w3_l8_lc1_ref2_outx2_rows2_nodummy
     - 291.73
   * - mirror_w1p5_l2_lc0p5_ref4_ax2_bx2_rows2_nodummy
     - 176.90
   * - pfet_mirror_w0p42_l0p5_lc0p5_ref2_ox2_rows2_nodummy
     - 66.43

The stacked 3 um by 8 um unit with a 1 um cascode takes 53.09 um2 with its own tap strip and gate
pads, against the 45 um2 unit site that the area budget assumes. The mirror keeps that site, because
its units abut at their hvi edges with their own tap strips. The segment 1 mirror (35 sites) takes
2,098.5 um2 against the 1,600 um2 of its budget line and the segment 2 mirror (60 sites) 3,512.9 um2
against 2,700 um2. Both figures include the routing and the guard ring, which the budget counts on
lines of their own.
