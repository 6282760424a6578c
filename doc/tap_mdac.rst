Tap multiplier
==============

The tap multiplier is a 7-bit two-segment differential MDAC. Each bit of the offset-binary input is
corrected by an XOR with the weight sign s and steers its tail current onto ip or im. The tail
currents are mirrored from the weight currents iw1 (segment 1: I/8, I/4 and I/2) and iw2 (segment 2:
I, 2I, 4I and 8I) by cascoded mirrors of parallel identical units, with I = 8 uA. With
b_i = x_i XOR s, a bit with b_i = 0 is steered to ip, so x = 0 with s = 0 gives the positive full
scale of +127/8 I. The block is drawn whole from the sizes below, and its subcircuit is the schematic. Every row of the
specification is met on the extracted layout at all 45 corner, temperature and supply points, with the supply
current taken as the static current. At the 200 MHz clock the block draws more than the specification's
200 uA, and that figure stands unmet in ``signoff/pending`` (Supply current at the clock).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - x0 to x6
     - input
     - offset-binary tap input, 0 V and VDD levels
   * - s
     - input
     - weight sign
   * - iw1, iw2
     - input
     - weight currents I of the two segments, sourced into the pins
   * - ip, im
     - output
     - differential output currents, sunk, held near 2.0 V by the tile's summing load
   * - vdd
     - supply
     - 3.3 V, 3.0 V to 3.6 V
   * - vss
     - ground
     - substrate and source ground

Circuit
-------

Every current source is the stacked unit of the sizing (a 2 um by 8 um mirror device under a
2 um by 0.5 um cascode on one diffusion strip), and a bit is a group of units in parallel. Each
segment is one instance of the cascoded current mirror primitive.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - Unit current
     - Group current
   * - segment 1 reference (iw1)
     - 8
     - I/8
     - I
   * - bits 0, 1, 2
     - 1, 2, 4
     - I/8
     - I/8, I/4, I/2
   * - segment 2 reference (iw2)
     - 2
     - I/2
     - I
   * - bits 3, 4, 5, 6
     - 2, 4, 8, 16
     - I/2
     - I, 2I, 4I, 8I

The weight current of each segment enters at the cascode gate and crosses a pfet to the mirror gate,
which is the drain of the reference units. The pfet has its gate on vss and its well on its source,
so its drop does not depend on VDD. It is in triode at every corner and temperature but one, where
the segment 1 pfet is saturated by 26 mV (sf, -40 C, ``signoff sim signoff/tap_mdac.toml shift
--schematic``, 2026-12-21), and the drop is set there by the same current all the same. Its IR drop sets the mirror drains at the
mirror gate voltage plus the drop less the cascode's VGS, and the reference is cascoded exactly like
the outputs. The pfet is 0.84 um by 0.5 um in segment 1 and 0.42 um by 0.5 um in segment 2, where
the unit current and the saturation voltage of the mirror device are larger. The bias draws no
current of its own, so the block takes iw1, iw2 and the output currents and nothing else from vss.

Each bit drives an interdigitated pair of nfet switches with its drains on ip and im. The sign
logic of each bit is a static CMOS XOR of x and s (b), with x inverted locally, s inverted once for
all bits, and bn made from b by an inverter. b and bn set a latch of two cross-coupled NAND gates,
gp = NAND(b, gm) and gm = NAND(bn, gp), whose outputs are the switch gates. A gate can fall only
while the other gate of its pair is high, so both switches conduct at every crossing (make before
break) on every edge of x and of s, and the tail node never loses its path.

The latch is needed because b and bn are not complements while an edge passes. bn lags b by one
inverter, and b itself passes through a false value whenever the complement of x or s lags its
input. While both are 0 the latch turns both switches on, and while both are 1 it holds its state.
The shared sign inverter drives 14 gates and lags s by far more than the local x inverter lags x.
In the first drawing, which had an XNOR for bn and plain inverting drivers, the false state on a
falling s turned both switches of every pair off, the tail nodes fell by up to 1.13 V and Y swung
about 354 uA away from its final value at ss, 125 C and 3.0 V (design review, E1).

The saturation margins (VDS less the model's VDSAT) of a reference unit and an output unit of each
segment, mirror device and cascode, are printed by ``benches/tap_mdac/bias.sp`` at full scale.

.. list-table:: Least saturation margin at 3.0 V (``signoff sim signoff/tap_mdac.toml bias --schematic``, 2026-12-20)
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 0.265 V
     - 0.256 V
     - 0.243 V
   * - ss
     - 0.276 V
     - 0.261 V
     - 0.245 V
   * - ff
     - 0.258 V
     - 0.255 V
     - 0.244 V
   * - sf
     - 0.391 V
     - 0.321 V
     - 0.214 V
   * - fs
     - 0.132 V
     - 0.134 V
     - 0.133 V

At ss, -40 C and 3.0 V the least margin is 0.276 V, on the segment 1 reference mirror device. The
least margin anywhere is 0.132 V, at fs and on the same device.

Layout
------

The block is laid out whole by ``batten_tiles.mdac.layout`` as ``tap_mdac``, and its subcircuit
is the schematic, so LVS holds the drawing to the netlist that the benches simulate. From the
bottom up the cell holds:

* both segment cells side by side, segment 1 on the left;
* a channel on met3 with the vss rail, one track for each bit current and the vdd rail;
* the sign inverter and the seven bit slices of the sign logic, abutted in one row;
* met2 buses for s and sn, and the met2 jogs from each bit's drivers to its steering pair's gates;
* the seven steering pairs, each centred over its bit slice, and bit 6 after the others;
* the ip and im rails on met3.

A bit slice (``tap_mdac_bit``, 16.785 um by 6.18 um, written by ``batten_tiles.mdac.logic``) holds
its 20 devices in ten columns of an nfet above a pfet over a met1 channel: the x inverter, the XOR,
the two NAND gates of the latch side by side, and the b inverter. Every net of the slice is charged
from vdd at every clock, so the order keeps each net short, and gp and gm cross between neighbouring
columns. Neighbouring columns keep met1 clear over the full height, and li, diffusion and gate
contacts clear of the shapes that face them, because the drain of a tall device comes level with
the gate contact of a short one beside it. One n-well covers the pfet row, vdd and vss run on met1
along the body strips, and x, s, sn, gp and gm are met3 pins on the top edge. The sign inverter
(``tap_mdac_sign``) is one column of the same form, 2.5 um to the left of the first bit, with its
rails joined to the bits' on met1.

Each bit current leaves its array on the right-hand met4 trunk, runs along its channel track and
climbs on met4 over the logic to its pair's source bus. Each pair's drain buses reach ip on met3
and im on met4. The logic row meets vdd at the right end of the row. Each segment's guard ring is
strapped to the vss rail in two places. The logic and the pairs' body taps return on their own met1
rail, which meets the vss rail only in a 1.5 um column at each edge of the cell, so that the
drivers' switching current never flows along the vss rail past the mirror sources (design review,
E5). In a row of abutted cells the edge columns of neighbours meet.

.. list-table:: Rails, from the drawn cell
   :header-rows: 1

   * - Port
     - Layer
     - y (um)
     - Width (um)
   * - vss
     - met3
     - 31.33 to 32.33
     - 1.0
   * - vdd
     - met3
     - 37.39 to 38.39
     - 1.0
   * - ip
     - met3
     - 54.855 to 55.855
     - 1.0
   * - im
     - met3
     - 56.255 to 57.255
     - 1.0

The rails run the full width of the cell, 179.27 um, a multiple of the 0.005 um grid, so that cells
placed side by side meet rail to rail. A row of abutted cells has not been run through DRC yet. The inputs x0 to x6 are met3 pins on the
top edge of the bit slices, s is the s bus on met2 at the left edge, and iw1 and iw2 are the met4
trunk tops of the segments' cascode gates.

.. list-table:: Area
   :header-rows: 1

   * - Part
     - um2
     - Budget (um2)
   * - tap_mdac, 179.27 um by 57.255 um
     - 10,264
     - 12,000 in the plan, 20,000 in the specification

Arrays
------

Each segment is one cell, ``tap_mdac_segment1`` and ``tap_mdac_segment2``, written by
``batten_tiles.mdac.layout`` from the same parameters as the schematic, which instantiates the same
cells. A cell holds the segment's mirror array in its p-tap guard ring and the bias pfet above the
ring. The ref and gc trunks of the array rise over the ring on met4 to the pfet's drain and source,
and the pfet's gate is strapped to the ring on met1. The ports are iw, the bit drains (met4 trunk
tops) and vss (the ring).

The floor plans are the placer's common-centroid orders, top row first, inside one ring of dummy
units.

.. code-block:: text

    segment 1, 3 x 5 units            segment 2, 4 x 8 units
    ref  b1  ref  ref  b2             b6  b6  b3  b4  b6  b6  b5  b5
    ref  b2  b0   b2   ref            b6  b6  b5  b5  b6  b6  ref b4
    b2   ref ref  b1   ref            b4  ref b6  b6  b5  b5  b6  b6
                                      b5  b5  b6  b6  b4  b3  b6  b6

A site is the unit cell, 10.15 um by 3.985 um. Segment 2 has six tracks a row (ref, four bits and gc)
at a 0.68 um pitch, so its rows grow to 4.08 um.

.. list-table:: Areas from the drawn cells (``python -m batten_tiles.build``)
   :header-rows: 1

   * - Cell
     - Sites
     - Array in its ring (um2)
     - With the bias pfet (um2)
     - Budget of the array (um2)
   * - tap_mdac_segment1
     - 5 x 7
     - 1,635.9
     - 1,923.0
     - 1,600
   * - tap_mdac_segment2
     - 6 x 10
     - 2,787.6
     - 3,150.1
     - 2,700

The budget lines of the plan count the arrays with their dummy ring but without the guard ring, the
bias or their spacing, which have budget lines of their own. Both cells pass drc, lvs and pex in
``signoff run signoff/tap_mdac.toml``, and the layout check finds every group of each array on one
centroid and each ring closed.

Both cells are extracted with wire resistance. The segment benches hold every bit drain at 1.965 V,
where the schematic holds them at full scale at tt, 27 C and 3.3 V, and print each bit current as a
ratio of its nominal value. The project's own rows segment1_ratios and segment2_ratios hold the
largest error within 0.5% at tt.

.. list-table:: Ratios on the extracted arrays at tt (``signoff sim signoff/tap_mdac.toml segmentN --corner tt``, 2026-12-20)
   :header-rows: 1

   * - Segment
     - Bit currents against their ratios
     - Largest error
   * - 1
     - b0 1.0015, b1 1.0015, b2 1.0016
     - 0.156% (b2)
   * - 2
     - b3, b4, b5 and b6 1.0009
     - 0.090%

The error is common to the bits of a segment, so it moves the full scale and not the linearity. The
schematic gives the same ratios within 0.002% (0.158% and 0.090% in the same bench with
``--schematic``), so the error comes from the circuit, where the reference units' drains sit at
the mirror gate and the bits' at 1.965 V, and the wire resistance of the 64 uA bit adds no visible
error.

Figures
-------

The codes bench runs, for each sign, the operating point at code 0, each bit moved alone and both
sides of every carry, with the outputs held at 2.0 V through 50 ohm and 0.5 pF and ideal 8 uA weight
currents. Its post step (``batten_tiles.measure.codes``) takes each bit current from code 0 and the
single-bit codes, rebuilds all 128 codes of both signs, and prints the figures. The sweep bench runs
all 256 operating points at tt and holds the rebuild to them.

The step bench drives the inputs from sources with 100 ps edges and reads Y across the 50 ohm loads.
At code 0, s rises at 5 ns and falls at 30 ns, so every bit moves to the other output and back and Y
swings by 254 uA each way. The code then steps to 63 at 55 ns, to 64 at 70 ns and back to 63 at
95 ns, the major carry both ways. Before the transient the deck runs the operating point of each
event's final code (code 0 with s = 1 and with s = 0, code 64, code 63), and that operating point is
the event's final value, so a slow tail counts against the settling time. The post step
(``batten_tiles.measure.step``) takes each edge at its 50% point and measures until Y stays within
0.5 LSB (1 uA) of the final value. A window ends 50 ps before the 50% point of the next input edge,
where the next input starts to move, or at the end of the run, so every judged window is 24.95 ns
long. An event that has not settled when its window ends is printed with its window's length, a
lower bound that fails its own row and no other, and a window no longer than the 20 ns limit is
refused. settle_ns is the worse carry, sign_settle_ns the worse edge of s, and overlap_v the lowest
value that the higher gate of any pair reaches in the run.

The transient's maximum time step is 80 ps. It was found by halving at the worst point of the
settling rows, ss, 125 C, 3.0 V, and then holding the choice at all 45 points.

.. list-table:: Step bench at ss, 125 C, 3.0 V against its maximum time step (``signoff sim signoff/tap_mdac.toml``, 2026-12-21)
   :header-rows: 1

   * - Maximum step
     - settle_ns
     - sign_settle_ns
   * - 10 ps
     - 6.926
     - 8.685
   * - 20 ps
     - 6.926
     - 8.684
   * - 40 ps
     - 6.925
     - 8.681
   * - 80 ps
     - 6.929
     - 8.684
   * - 160 ps
     - 6.934
     - 8.686
   * - 320 ps
     - 6.945
     - 8.663
   * - 640 ps
     - 8.190
     - 10.897

At the worst point every step up to 320 ps stays within 0.03 ns of the 10 ps run, and 640 ps does
not. Over all 45 points, 80 ps stays within 0.024 ns of 20 ps in every settling time of the bench,
while 160 ps moves sign_rise_ns by 0.63 ns at fs, -40 C, 3.6 V. 80 ps is therefore the coarsest step
at which the settling times of every point hold within 0.1 ns.

The clocked bench holds code 63 and then changes the code in the middle of every 5 ns period, to 64,
back to 63 and so on, so that every bit toggles in every period. The first period starts the pattern
and the next eight are averaged. The post step (``batten_tiles.measure.clocked``) finds the periods
from the edges of x6, refuses a pattern that is not one edge every 5 ns and a run that ends inside
the eight periods, and prints idd_ua, the average current returning through vss, and charge_pc, the
charge of one transition above the mean of the static currents of the two codes, which the deck takes
from their operating points. The maximum time step is 50 ps, the coarsest at which halving it moves
idd_ua by less than 0.2 uA: at ff, 125 C, 3.6 V on the extracted layout, 200, 100, 50 and 25 ps gave
311.25, 309.37, 308.91 and 308.73 uA (``signoff sim``, 2026-12-21).

The compliance bench holds the full-scale code and
lowers both outputs together from 2.0 V in 50 mV steps, and vout_min_v is the lowest voltage down to
which Y stays within 0.5 LSB of its value at 2.0 V. The impulse8 bench places eight multipliers of
equal weight on shared outputs. Every tap idles at code 64, and tap k is at code 0 in clock period
k + 1 at 200 MHz. The codes come from ideal sources whose 100 ps edges start at the beginning of each
period. The output at the end of each period is compared with the operating point of the same input,
the 10 MHz reference.

The table gives the worst point of each figure over the 45 corner, temperature and supply points
(tt only for the sweep and impulse8, 40 mismatch samples at tt for the yield), on the schematic with
``signoff sim signoff/tap_mdac.toml BENCH --schematic`` and on the extracted layout with
``signoff run signoff/tap_mdac.toml``, both of 2026-12-21 and both with the sizes of
``batten_tiles/mdac/sizes.toml`` of that day.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted layout
     - Worst point, extracted
     - Limit
   * - codes.dnl_lsb
     - 0.0260 LSB
     - 0.0263 LSB
     - fs, 125 C, 3.0 V
     - 0.5 LSB
   * - codes.inl_lsb
     - 0.0223 LSB
     - 0.0223 LSB
     - fs, 125 C, 3.0 V
     - 0.5 LSB
   * - codes.linear_pass
     - 1 in all 40 samples
     - 1 in all 40 samples
     - tt, mismatch
     - mean 0.9
   * - codes.fs_error_pct
     - 0.146%
     - 0.146%
     - fs, -40 C, 3.6 V
     - 5%
   * - codes.idd_ua
     - 143.2 uA
     - 143.2 uA
     - fs, -40 C, 3.6 V
     - 200 uA
   * - clocked.idd_ua
     - 199.3 uA
     - 308.9 uA
     - ff, 125 C, 3.6 V
     - 200 uA, the specification's at the 200 MHz clock, not met
   * - step.settle_ns
     - 1.55 ns
     - 5.53 ns
     - ss, 125 C, 3.0 V
     - 20 ns
   * - step.sign_settle_ns
     - 1.91 ns
     - 6.60 ns
     - ss, 125 C, 3.0 V
     - 20 ns, the project's own
   * - step.overlap_v
     - 2.42 V
     - 2.49 V
     - sf, 125 C, 3.0 V
     - at least 2.0 V, the project's own
   * - tap_mdac.area_um2
     - not drawn
     - 10,264 um2
     -
     - 20,000 um2
   * - sweep.rebuild_error_lsb
     - 0.00060 LSB
     - 0.00060 LSB
     - tt
     - 0.05 LSB
   * - sweep.dnl_full_lsb, inl_full_lsb
     - 0.0078 LSB, 0.0066 LSB
     - 0.0078 LSB, 0.0066 LSB
     - tt
     -
   * - codes.sign_error_lsb
     - 0.0017 LSB
     - 0.0017 LSB
     - ff, 27 C, 3.0 V
     - 0.5 LSB, stretch
   * - compliance.vout_min_v
     - 0.95 V
     - 0.95 V
     - sf, 125 C, 3.0 V and 3.3 V
     - 1.0 V, stretch
   * - impulse8.error_lsb
     - 0.008 LSB
     - 0.172 LSB
     - tt
     - 0.5 LSB, stretch

The static supply current is iw1 and iw2 with the 127 uA of the outputs, since the logic is static and
the bias draws nothing of its own. The extracted layout carries 1.25 pF of wiring capacitance
(tap_mdac.wiring_fF of the same run). Its worst settling time is 5.5 ns against 1.55 ns on the
schematic, and its clocked supply current 308.9 uA against 199.3 uA, while the static figures move
by less than 0.01 LSB and 0.01%. With the narrower switches and logic of the present sizes the block
settles faster than the first drawing (7.9 ns), impulse8.error_lsb rose from 0.054 LSB to 0.172 LSB,
whose cause was not traced, and the compliance point rose from 0.85 V to 0.95 V, since each switch
is now as narrow as its 0.1 V drop at 1.0 V allows. Before the driver latch the step bench gave
overlap_v = -0.01 V and a 0.51 uA tail at the end of the falling s window at ss, 125 C, 3.0 V
(``signoff sim``, 2026-12-21).

Supply current at the clock
---------------------------

The supply_clocked row holds the current of the clocked bench to the 200 uA of the supply row. The
static current is 143.2 uA, so switching may add 56.8 uA, which is 0.284 pC for each transition of
every bit at 200 MHz. The row is not met. The drawings below were each run with the clocked bench at
all 45 points (``signoff sim signoff/tap_mdac.toml clocked``, 2026-12-21), and the worst point of
each is at 3.6 V. All but the last were run at a 200 ps step, which reads about 2 uA high against the
converged 50 ps.

.. list-table::
   :header-rows: 1

   * - Drawing
     - Worst clocked.idd_ua
     - Worst charge_pc
   * - Driver latch, switches at one current density (0.84 x 2^i um a side), latch nfets 0.84 um
       and pfets 2.0 um, XOR and XNOR
     - 504.0 uA
     - 1.80 pC
   * - Attempt 1: switches of 0.84, 1.68, 3.36 and 6.72 um a side for bits 3 to 6, latch nfets
       0.42 um and pfets 0.84 um
     - 359.4 uA
     - not printed
   * - Attempt 2: as 1, with one XOR, bn from an inverter, and the slice reordered so that each net
       is short
     - 321.9 uA
     - 0.89 pC
   * - Attempt 3: as 2, with every pfet of the logic 0.42 um
     - 302.9 uA
     - 0.80 pC
   * - Signed off: as 2, with 0.42 um XOR and inverter pfets and the switches of the characterisation,
       at the 50 ps step
     - 308.9 uA (ff, 125 C, 3.6 V)
     - 0.83 pC

Attempt 3 reached the least current, but the higher gate of a pair then fell to 2.10 V, 0.10 V above
the make_before_break row, so the drawing keeps 0.84 um pfets in the latch.

On the schematic, where the devices carry no drain junctions and the nets no wiring, the clocked
bench gives 182.0 uA to 199.3 uA (worst at ff, 125 C, 3.6 V, 50 ps step), so the gates alone take
56.1 uA of the 56.8 uA. The extracted layout adds 109.6 uA at that point, 0.55 pC a transition, which
is the wiring and the drain junctions. The toggling nets of one bit slice and its pair's gate lines
carry about 34 fF of wiring (b 7.8 fF, gm 7.7 fF, gp 6.5 fF, xn 4.7 fF, bn 3.7 fF, p1 2.1 fF and four
inner nodes of 0.7 fF, from the extracted netlist), of which about half rises at each clock: about
113 fF for seven bits, or 81 uA at 3.6 V. A drawing that meets the row must switch less charge on the
layout than this logic switches on the schematic. A review of this drawing simulated one candidate,
the XOR merged into the latch as gp = NOT((x sn + xn s) gm) and gm = NOT((x s + xn sn) gp), at
182.0 uA on the schematic, which leaves 18 uA, about 25 fF a transition, for the junctions and wiring
of seven bits, a fifth of what this layout carries. It was not drawn. The row stays on the pending
list with its best figure, and the analysis shows only that this logic and this layout miss it.

Wire resistance
---------------

``signoff run`` extracts the arrays with wire resistance and the whole block with capacitance only,
because the block's RC netlist holds about 39,000 resistors and runs the benches about 39 times
slower. The step, clocked and codes benches were run once on the block extracted with wire resistance
(a scratch copy of the configuration with parasitics = "rc" on ``tap_mdac``, ``signoff sim``,
2026-12-21) at the worst point of each bench in the capacitance-only ``signoff run`` of the same day:
ss, 125 C, 3.0 V for settling, ff, 125 C, 3.6 V for the clocked supply, and fs, 125 C, 3.0 V for
linearity. The three benches took about 1,250 CPU s at each point, against about 32 CPU s without
wire resistance.

.. list-table::
   :header-rows: 1

   * - Figure
     - Point
     - Capacitance only
     - With wire resistance
     - A tenth of the row's margin
   * - step.settle_ns
     - ss, 125 C, 3.0 V
     - 5.53 ns
     - 5.75 ns
     - 1.45 ns
   * - step.sign_settle_ns
     - ss, 125 C, 3.0 V
     - 6.60 ns
     - 6.91 ns
     - 1.34 ns
   * - step.overlap_v
     - ss, 125 C, 3.0 V
     - 2.599 V
     - 2.563 V
     - 0.049 V
   * - clocked.idd_ua, at a 200 ps step
     - ff, 125 C, 3.6 V
     - 311.3 uA
     - 310.7 uA
     - row not met
   * - codes.dnl_lsb
     - fs, 125 C, 3.0 V
     - 0.0263 LSB
     - 0.0235 LSB
     - 0.047 LSB
   * - codes.inl_lsb
     - fs, 125 C, 3.0 V
     - 0.0223 LSB
     - 0.0202 LSB
     - 0.048 LSB
   * - codes.fs_error_pct
     - ff, 125 C, 3.6 V
     - 0.106%
     - 0.103%
     - 0.49%

No figure moved by more than a tenth of its row's margin, so the comparison adds nothing to the
pending list. The closest is overlap_v, which fell by 0.035 V against 0.049 V.

Weight pins
-----------

The weight pins are driven by the tile's weight cell, a current source of finite output resistance.
``benches/tap_mdac/weights.sp`` prints the pin voltages at full scale. They are the same at every
supply, because nothing in the reference branches reaches vdd or the outputs.

.. list-table:: Weight pin voltages over the 45 points (``signoff sim signoff/tap_mdac.toml weights``, 2026-12-21)
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
   * - iw1
     - 1.292 V (ff, 125 C)
     - 1.546 V (sf, -40 C)
   * - iw2
     - 1.650 V (ff, -40 C)
     - 1.913 V (ss, 125 C)
   * - iw2 less iw1
     - 0.238 V (sf, -40 C)
     - 0.483 V (ss, 125 C)

Two sources of output resistance R deliver currents that differ by the pin difference over R, so
iw2/iw1 stays within 0.2% only with R of at least 0.483 V / (0.002 x 8 uA) = 30.2 Mohm. iw2 1% above
iw1 costs 0.070 LSB of DNL (sizing).

``benches/tap_mdac/codes_pfet.sp`` and ``codes_pfet_cascode.sp`` run the codes bench with the weight
currents from kit pfet mirrors on vdd in place of the ideal sources: a diode-connected 16 um by 4 um
reference fed by an ideal 8 uA sink and one device of the same size to each pin, and the same with an
8 um by 1 um cascode on each branch, biased from a second diode of that size. They were run on 2026-12-21 on
the block as it stood before the switches and the logic were resized, which leaves the weight pins
and the arrays unchanged.

.. list-table:: Codes bench with pfet weight sources (``signoff sim ... --corner C --at temp=T --at vdd=V``)
   :header-rows: 1

   * - Point
     - Source
     - iw2/iw1 - 1
     - codes.dnl_lsb
     - codes.fs_error_pct
   * - ss, 125 C, 3.0 V
     - ideal
     - 0
     - 0.0076
     - 0.068%
   * -
     - simple
     - -0.91%
     - 0.071
     - 0.277%
   * -
     - cascoded
     - -0.53%
     - 0.044
     - 0.466%
   * - sf, -40 C, 3.0 V
     - ideal
     - 0
     - 0.0026
     - 0.047%
   * -
     - simple
     - -0.46%
     - 0.034
     - 0.462%
   * -
     - cascoded
     - -0.40%
     - 0.030
     - 0.543%
   * - ss, 125 C, 3.6 V
     - ideal
     - 0
     - 0.0075
     - 0.092%
   * -
     - simple
     - -0.71%
     - 0.057
     - 0.839%
   * -
     - cascoded
     - -0.016%
     - 0.0085
     - 0.068%
   * - sf, -40 C, 3.6 V
     - ideal
     - 0
     - 0.0009
     - 0.057%
   * -
     - simple
     - -0.39%
     - 0.030
     - 0.637%
   * -
     - cascoded
     - -0.008%
     - 0.0016
     - 0.033%

The simple mirror has an output resistance of about 6.5 to 8.5 Mohm and misses the 0.2% ratio at
both points. The cascoded mirror holds the ratio within 0.02% at 3.6 V, but at 3.0 V the bias of two
stacked diodes leaves its cascodes in triode, so a weight cell for the tile needs a low-voltage
cascode bias to hold 0.2% down to the 3.0 V supply. Every linearity and full-scale figure stays far
inside its limit with either source.

Characterisation
----------------

``make characterise`` ran every bench on the extracted block at the 45 points (impulse8 at the 21
that the specification names), every bench but the pseudorandom clocked run over the 40 samples of
the yield row, and the two studies below. ``make mc500`` ran the codes bench over 500 samples. Both
ran on 2026-12-21, at commits that draw the same block as the sign-off run of 155102c, and the
tables name each run. The Tap multiplier datasheet gives every figure at every point, and this
section records what the runs showed about the design.

The short form holds at every point. The largest difference between the codes bench's rebuild and
the full sweep is 0.0012 LSB over the 45 points (ff, 27 C, 3.0 V) and 0.0014 LSB over the 40 samples,
against the 0.05 LSB that the short_form row holds at tt. The full sweep agrees with the codes bench
of the sign-off run. Its worst DNL is 0.025 LSB (fs, 125 C, 3.3 V), its worst INL 0.022 LSB
(fs, 125 C, 3.0 V) and its full-scale error 0.146% (fs, -40 C, 3.6 V).

Over 500 samples every sample meets both linearity limits. The worst \|DNL\| is 0.476 LSB and the
worst \|INL\| 0.305 LSB. The standard deviation of DNL(63 to 64) is 0.145 LSB against the sizing's
0.160 LSB (ratio 0.91), and 0.158 LSB over the first 40 samples, which are the yield row's.

Clock frequency
~~~~~~~~~~~~~~~

The eight-tap impulse bench was run with its clock from 100 MHz to 1 GHz. The table gives the largest
error of any tap against its operating point, the 10 MHz value.

.. list-table::
   :header-rows: 1

   * - Clock
     - tt, 27 C, 3.3 V
     - ss, 125 C, 3.0 V
   * - 100 MHz
     - 0.059 LSB
     - 0.018 LSB
   * - 200 MHz
     - 0.172 LSB
     - 1.39 LSB
   * - 300 MHz
     - 1.78 LSB
     - 2.32 LSB
   * - 400 MHz
     - 5.93 LSB
     - 48.3 LSB
   * - 500 MHz
     - 12.4 LSB
     - 44.6 LSB
   * - 1 GHz
     - 74.8 LSB
     - 65.3 LSB

Every tap stays within 0.5 LSB up to 200 MHz at tt and up to 100 MHz at ss, 125 C, 3.0 V, against the
225 MHz measured and 500 MHz simulated after layout in the reference paper. At ss, 125 C, 3.0 V the
major carry settles in 5.5 ns, longer than the 5 ns period at 200 MHz. The tile's 200 MHz clock is
therefore met at tt only. From 400 MHz at ss and from 600 MHz at tt the error is tens of LSB, and
the output no longer follows the code. The bench's codes switch at the start of each period. A register
that drives the code delays it by its clock-to-q, so the output is to be read that much after the clock
edge, and the 200 MHz clock at tt holds only for an output read a clock-to-q after the edge.

Weight current
~~~~~~~~~~~~~~

The full sweep was run with iw1 and iw2 at 1, 2, 4 and 8 uA, at tt, 27 C, 3.3 V, at ss, 125 C, 3.0 V
and at ff, -40 C, 3.6 V, and over the 40 samples at tt. DNL and INL are in LSB of the weight used
(I/4).

.. list-table::
   :header-rows: 1

   * - Weight
     - Worst \|DNL\| at the three points
     - Worst \|DNL\| of 40 samples
     - Worst \|INL\| of 40 samples
     - Samples within 0.5 LSB
   * - 8 uA
     - 0.012 LSB
     - 0.477 LSB
     - 0.305 LSB
     - 40
   * - 4 uA
     - 0.014 LSB
     - 0.660 LSB
     - 0.420 LSB
     - 37
   * - 2 uA
     - 0.011 LSB
     - 0.900 LSB
     - 0.568 LSB
     - 34
   * - 1 uA
     - 0.0095 LSB
     - 1.196 LSB
     - 0.751 LSB
     - 29

The points themselves stay linear at every weight, so the loss is mismatch. The units run at lower
overdrive as the weight falls, and the relative error that a threshold mismatch makes grows with
gm/I. The yield row's 0.9 holds at 4 uA (37 of 40) but not at 2 uA (34 of 40) or 1 uA (29 of 40).
The datasheet gives both misses, and they stand in ``signoff/pending`` under ``study:weight_yield``. A
tap that must hold 0.5 LSB at a low weight needs larger units.

Cost
----

The CPU time of one run of each bench at tt, 27 C and 3.3 V was measured on 2026-12-20 with
``taskset -c 0,1`` and the sign-off command's own ngspice settings (one thread), once on the
schematic and once on the extracted layout. The step and clocked benches of the present form were
measured on 2026-12-21 on the present sizes by running the deck of each netlist again on one core
(``taskset -c 7``), from the run folders of ``signoff sim --schematic`` and ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in ``signoff run``
     - CPU s, schematic
     - CPU s, extracted
     - Budget CPU s
     - CPU min, extracted
   * - codes
     - 130 (45 points, 40 samples, 45 for the msb_unit fault)
     - 4.1
     - 4.2
     - 4
     - 9.2
   * - sweep
     - 1
     - 22.5
     - 33.1
     - 60
     - 0.6
   * - step
     - 45
     - not run
     - 9.8
     - 25
     - 7.4
   * - clocked
     - 45
     - not run
     - 5.7
     - 10
     - 4.3
   * - compliance
     - 45
     - 2.2
     - 3.1
     - 5
     - 2.3
   * - impulse8
     - 1
     - 244
     - 438
     - 300
     - 7.3

On the extracted layout the bench runs add up to 31.1 CPU min, against 46 CPU min that the plan
budgets for them (50 CPU min with the layout checks). impulse8 is over its budget. The step bench
fell from 32.4 to 18.0 CPU s with its time step, although its run grew from 100 ns to 120 ns and its
events from three to five, and to 9.8 CPU s with the narrower switches and logic. The measured times
of whole runs on two cores are in the design review table (R5 and E7).

Mismatch model
--------------

The kit's Monte Carlo models draw an independent threshold shift for every device.
``make mismatch`` (``python -m batten_tiles.mismatch mos``) simulates pairs of identical devices at a
common gate voltage in those models and fits the Pelgrom model

.. math::

   \sigma^2(\Delta I / I) = \frac{(g_m / I)^2 A_{VT}^2}{W L} + \frac{A_\beta^2}{W L}

to the standard deviation of the pair difference, for each device type, with scipy. The coefficients
are pair values, so a single device's relative current error has a sigma smaller by sqrt(2). Each
point is one ngspice run with 1000 pairs, one seed of its own (101 to 124) and one thread, at tt,
27 C and a drain voltage of 1.0 V. The run checks in every point that the two members of a pair
are uncorrelated and that the pair spread is sqrt(2) times the spread of single devices, so that the
1000 pairs are independent samples. The fitted coefficients, the points and their residuals are in
``batten_tiles/mismatch.toml``, which the run writes.

.. list-table:: Fit of the run of 2026-12-20 (``make mismatch``)
   :header-rows: 1

   * - Device
     - A_VT (mV um)
     - A_beta (% um)
     - Points
     - Largest residual
   * - nfet_g5v0d10v5
     - 11.67 +- 0.08
     - 0.71 +- 0.05
     - 5 geometries from 0.42 x 0.5 um to 6 x 16 um, at 1, 4 and 30 uA
     - 0.13% of dI/I
   * - pfet_g5v0d10v5
     - 17.12 +- 0.27
     - 1.07 +- 0.17
     - 3 geometries from 0.42 x 0.5 um to 4 x 4 um, at 0.3, 2 and 20 uA
     - 2.2% of dI/I (0.42 x 0.5 um at 0.3 uA)

The kit's own parameter file states 8.2 mV um for the nfet and 12.0 mV um for the pfet for a single
device, which is 11.6 and 17.0 mV um for a pair, in line with the fit. The kit draws no
current-factor mismatch, so A_beta is an effective term. It stands for the extra spread of a
threshold shift at high overdrive, and it holds only over the bias span fitted.

Sizing
------

``python -m batten_tiles.mdac.sizing`` (``make sizing``) evaluates candidate units that ``mos()`` can
draw, mirror devices of 1 to 6 um by 2 to 20 um with a cascode of 0.5 or 1 um, and takes each area
from the drawn cell. For each candidate it takes gm/I of the unit at its current (1 uA in segment 1,
4 uA in segment 2) from the fitted points, interpolated against I L / W, and refuses a candidate
outside the span of those points. The unit sigma then gives the linear sigma of the DNL of every code
step, including both reference errors. At the major carry it is

.. math::

   \mathrm{DNL}(63 \to 64) = \frac{I_6 - (I_0 + \dots + I_5) - I/8}{I/8},
   \qquad \sigma^2 = 512\,\sigma_2^2 + 13.125\,\sigma_1^2

with the unit sigmas of the two segments as fractions. A fixed-seed numpy draw of 20,000 sets of
unit errors gives the predicted joint yield of \|DNL\| <= 0.5 LSB and \|INL\| <= 0.5 LSB over all 128
codes with the end-point LSB. The sign only exchanges ip and im, so s = 1 has the same linearity.

A unit must also leave room for the compliance point. With 1.0 V at the outputs, less 0.1 V across
the on-switch, the saturation voltages 2 / (gm/I) of the segment 2 mirror device and cascode, with the
100 mV margin of the mirror device, must stay within 0.9 V. The smallest unit that reaches 99%
predicted yield within that headroom is chosen, and the sizes are written to
``batten_tiles/mdac/sizes.toml`` for the schematic.

.. list-table:: Chosen unit, run of 2026-12-20 (``python -m batten_tiles.mdac.sizing``)
   :header-rows: 1

   * - Figure
     - Value
   * - Mirror device W x L, cascode L
     - 2 um x 8 um, 0.5 um
   * - Unit cell area (drawn)
     - 40.45 um2
   * - Unit sigma, segment 1 (1 uA) and segment 2 (4 uA)
     - 1.43% and 0.67%
   * - Predicted sigma of DNL(63 to 64), the worst step
     - 0.160 LSB
   * - Predicted joint yield
     - 99.80%
   * - Stack voltage at 4 uA (limit 0.9 V)
     - 0.890 V
   * - Largest \|DNL\| and \|INL\| with iw2 1% above iw1
     - 0.070 LSB and 0.066 LSB

Smaller units that reach 99% yield (1.5 um x 8 um, 35.37 um2, stack 1.03 V) lack the headroom. The
3 um by 8 um unit of the plan predicts 0.161 LSB and 99.78% at 53.09 um2 with a 1 um cascode.

The steering switches and the logic are sized against the supply current at the 200 MHz clock as
well as against headroom, because the charge of every gate that rises at a clock is drawn from vdd.
``python -m batten_tiles.mdac.switch`` measures the current of a 1 um by 0.5 um switch with its gate at
3.0 V, its drain at the 1.0 V compliance point and its source 0.1 V below, at the five corners and
-40, 27 and 125 C, and writes ``batten_tiles/mdac/switch.toml``. The least is 15.86 uA per um, at
ss and 125 C. A side of the pair of bit i is the bit current over that figure, so that the on-switch
drops no more than 0.1 V at the compliance point, but no narrower than two 0.42 um fingers, which the
interdigitated pair needs.

.. list-table:: Steering switches, a side (``python -m batten_tiles.mdac.sizing``, 2026-12-21)
   :header-rows: 1

   * - Bits
     - Current
     - Needed width
     - Drawn
   * - 0 to 3
     - 1 to 8 uA
     - 0.06 to 0.50 um
     - two 0.42 um fingers
   * - 4
     - 16 uA
     - 1.01 um
     - two 0.51 um fingers
   * - 5
     - 32 uA
     - 2.02 um
     - two 1.01 um fingers
   * - 6
     - 64 uA
     - 4.03 um
     - two 2.02 um fingers

The first drawing sized every switch at one current density, 0.84 x 2^i um a side, so that bit 6 had
sixteen 3.36 um fingers a side. All logic devices are the least that the kit draws, 0.42 um by
0.5 um, except the NAND pfets of the latch, which are 0.84 um wide. With 0.42 um NAND pfets the
higher gate of a pair fell to 2.10 V, 0.10 V above the make_before_break row.

The sizing predicts the charge that vdd delivers at one transition of every bit as the supply voltage
times the gate capacitance that rises: half of xn, one of b and bn, one of gp and gm with the gates
they drive, and the gate of one side of each pair. The gate capacitance is the oxide capacitance of
the kit's model cards (toxe of 11.6 nm for the nfet and 11.75 nm for the pfet) with the overlap
capacitance at both edges. Drain junctions and wiring are left out, so the prediction is held to a
run of the schematic.

.. list-table:: Charge of one transition of every bit at tt, 27 C, 3.3 V
   :header-rows: 1

   * - Source
     - Charge
   * - Sizing, 66.6 fF at 3.3 V
     - 0.220 pC
   * - Schematic, ``signoff sim signoff/tap_mdac.toml clocked --schematic`` (2026-12-21)
     - 0.231 pC
   * - Extracted layout, ``signoff sim signoff/tap_mdac.toml clocked`` (2026-12-21)
     - 0.715 pC

The prediction lies 5% below the schematic, and ``tests/test_sizing.py`` holds it within 25%. At
3.6 V the prediction gives 190.9 uA of the 200 uA of the supply_clocked row before any wiring, and
the clocked bench on the schematic reaches 199.3 uA at its worst point (ff, 125 C, 3.6 V).

Comparison with Monte Carlo
---------------------------

The sizing's unit sigma was compared at one point with the 40-sample mismatch run of the segment 1
mirror cell (3 um x 8 um units with a 1 um cascode, extracted, tt) that
``signoff sim signoff/tap_mdac.toml mirror --corner tt --samples 40`` made on 2026-12-20. The unit
sigma at 1 uA is 1.327%, so a bit of n units against the 8-unit reference has a predicted ratio sigma
of 1.327% x sqrt(1/n + 1/8).

.. list-table::
   :header-rows: 1

   * - Output
     - Predicted sigma
     - 40 samples
   * - b0 (1 unit)
     - 1.41%
     - 1.33%
   * - b1 (2 units)
     - 1.05%
     - 1.04%
   * - b2 (4 units)
     - 0.81%
     - 0.90%

The standard error of a sigma from 40 samples is about 11%, so the three agree.

The predicted sigma of DNL(63 to 64) is held to the 40 mismatch samples of the codes bench in every
CI run. ``python -m batten_tiles.mdac.montecarlo`` reads the carry_dnl_lsb figure of each sample run
of ``signoff run`` and fails when the sample sigma lies more than 30% from the prediction.
``make mc500`` repeats the comparison with 500 samples of ``signoff sim`` outside CI.

.. list-table:: Major carry on the schematic, runs of 2026-12-20
   :header-rows: 1

   * - Samples
     - Predicted sigma
     - Sample sigma
     - Ratio
   * - 40
     - 0.1597 LSB
     - 0.1594 LSB
     - 0.998
   * - 500 (``make mc500``)
     - 0.1597 LSB
     - 0.1565 LSB
     - 0.980

All 500 samples met both linearity limits, with a worst \|DNL\| of 0.435 LSB and a worst \|INL\| of
0.271 LSB, where the sizing predicts 99.8% for the pair of limits.
