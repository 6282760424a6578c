Layout check
============

Extraction gives resistance and capacitance only, so it cannot show a broken common centroid or an
open guard ring. ``python -m batten_tiles.check GDS [GDS ...] [--declared FILE]`` reads each GDS
with the KLayout module and checks both. ``make check`` runs it on every built cell that holds an
array or a ring, and ``make test`` runs ``make check`` before pytest and sign-off.

Centroids
---------

An array is a cell that places units carrying a group property. For every array, and for every
placement of it in the top cell, the centroid of each group is the area-weighted centre of the gate
regions of that group's units, where a gate region is the unit's diffusion under any poly of the
layout, the unit's own or a parent's. Dummy units are left out. All groups of one array must share
one centroid within one grid step, 0.005 um, in x and in y, so the spread between the greatest and
the least group centroid is held on each axis. Every reference to a unit cell in an array must carry
a group property.

The units of one group must reach one drain net, no two groups may share a drain net, and no dummy's
drain may lie on the drain net of a group. The connectivity is KLayout's, extracted flat over source
and drain diffusion (diffusion not under poly), tap, poly, li, met1 to met4 and their contacts and
vias. Each unit's drain is probed on met2 at the ``d`` label of the unit cell, so a group property
that disagrees with the wiring fails.

Guard rings
-----------

A guard ring is found from the ring property on the shapes of its tap, met1 and n-well loops. The
check judges each ring kind of a cell, for every placement of the cell, on the tap and met1 loops,
and on the n-well loop as well for an n-well ring. A cell may hold both kinds, as a p-tap ring inside
an n-well ring does when both are drawn in one cell.

Shapes of one loop join only where a square of the layer's minimum width fits across the joint. The
check shrinks the shapes of each layer by just under half that width, which parts shapes that touch
only at a corner point and shapes that abut or overlap along less than the minimum width, and keeps
every part that is wide enough. Each part left must enclose at least one hole, so each closed loop
is judged on its own: two concentric loops of one kind pass as two loops, and a loop with a strap
across it passes as one loop with two holes. A layer with an open part, or with no part at all,
fails the ring. Every gate region inside the bounding box of the tap loops must lie in a hole of
one of them.

.. list-table::
   :header-rows: 1

   * - Layer
     - Narrowest joint that closes a loop
     - Rule
   * - tap
     - 0.15 um
     - diff/tap.1
   * - met1
     - 0.14 um
     - m1.1
   * - n-well
     - 0.84 um
     - nwell.1

The 0.29 um minimum width of diff/tap.14 holds thick-oxide diffusion only; the decks keep tap inside
hvi at the 0.15 um of diff/tap.1. The check's square measure is stricter than the deck's Euclidean
width check at a joint where two shapes overlap only at their corners.

Properties
----------

.. list-table::
   :header-rows: 1

   * - GDS attribute
     - On
     - Value
   * - 1
     - each unit reference placed by the array placer
     - the group name, or ``dummy``
   * - 2
     - each tap, met1 and n-well loop shape of a guard ring
     - ``ptap`` or ``nwell``

Output
------

The check prints one line for each array and for each ring kind of a placed cell, with its figures
and ``pass``, or ``FAIL centroid`` and ``FAIL ring`` with the reason, and its last line is ``PASS``
or ``FAIL``. A ring's figures are the loops and holes left on each layer and the gate regions inside.
The exit code is 0 only after ``PASS``.

A file in which the check finds no array and no ring fails, with or without ``--declared``, since
nothing in it was judged. The build therefore writes ``build/declared.txt`` with one line ``cell
arrays rings`` for every cell that holds an array or a ring, with the counts that the generators
drew, and ``make check`` passes exactly those cells. A line that declares neither is refused. Under
``--declared`` the top cell of every GDS must be declared once and hold exactly its declared counts,
and every declared cell must be among the files checked, so a cell that declares an array or a ring
and shows none fails. The catalogue test holds the other cells to having nothing to judge.

A missing, truncated or unreadable file, a file that does not begin with a GDS header, a property
that is not a string of the expected form, an arrayed unit reference, a unit with no gate region or
no single ``d`` label, a garbled declared file and an error inside the check all fail, and none of
them is ever a pass. So does a ring property anywhere but on a polygon, box or path of a layer that
its ring kind draws a loop on: on a text, on a reference, on li, or a p-tap ring property on n-well.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
   * - linear_order
     - ``tests/faults/linear_order.patch`` fills the array row by row, group after group
     - ``make check`` with ``FAIL centroid``
   * - open_ring
     - ``tests/faults/open_ring.patch`` starts the right side of every loop one ring width too high
     - ``make check`` with ``FAIL ring``

Both are ``[[fault]]`` entries of ``signoff/tap_mdac.toml``. In ``signoff run`` on 2026-12-20 the
linear order failed the four mirror cells on centroid (the segment 2 array with a spread of
53.25 um in x and 12.46 um in y), and the open ring failed all 12 rings on their tap and met1 loops
and the four n-well rings on their n-well loops as well.
