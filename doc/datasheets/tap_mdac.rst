Tap multiplier datasheet
========================

This page is generated. ``python -m batten_tiles.views.datasheet`` (``make datasheet``) writes it
and its plots from the tables in ``doc/datasheets/tap_mdac/``: codes.csv, sweep.csv, step.csv,
clocked.csv, clocked_stream.csv, compliance.csv, impulse8.csv, clock.csv, weight.csv, transfer.csv,
mc500.csv, signoff_values.csv, pins.csv. The characterisation writes the bench tables, and
signoff_values.csv is the sign-off command's table of row values. Sources names the run that made
each table. Edit the tables or the generator, not this page.

Function
--------

The tap multiplier, tap_mdac, is a 7-bit two-segment differential MDAC, the multiplier of one tap of
the equaliser tile. It multiplies the offset-binary word x0 to x6 by a signed weight. The weight
magnitude enters twice, as the currents iw1 and iw2 of the two segments, I = 8 uA each, and the
weight sign s corrects each bit by an XOR. Each bit steers its tail current onto ip or im, which
sink current and are held near 2.0 V by the tile's summing load. With b_i = x_i xor s the
differential output current is

.. math::

   Y = I(ip) - I(im) = \frac{I}{8} \sum_{i=0}^{6} (-1)^{b_i} 2^i

so x = 0 with s = 0 gives the positive full scale, +127/8 I = 127 uA, and s = 1 mirrors the
transfer. One code step is I/4, 2 uA. DNL and INL are given in LSB of the end-point step, and INL
against the end-point line.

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
     - weight currents I of the two segments, 8 uA, sourced into the pins
   * - ip, im
     - output
     - differential output currents, sunk, held near 2.0 V by the tile's summing load
   * - vdd
     - supply
     - 3.3 V, 3.0 V to 3.6 V
   * - vss
     - ground
     - substrate and source ground

Sign-off
--------

The table gives the value at which the sign-off command judged each row, with the row's limit from
the sign-off configuration. The verdict compares the two.

.. list-table:: Sign-off rows (signoff\_values.csv: copied by python -m batten\_tiles.mdac.characterise tables from the values of signoff run signoff/tap\_mdac.toml of commit 155102c on 2026-12-21)
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Where
     - Netlist
     - Verdict
   * - dnl (``codes.dnl_lsb``)
     - at most 0.5 LSB, binding
     - 0.02628 LSB
     - fs temp=125 vdd=3.0
     - layout
     - met
   * - inl (``codes.inl_lsb``)
     - at most 0.5 LSB, binding
     - 0.02233 LSB
     - fs temp=125 vdd=3.0
     - layout
     - met
   * - yield (``codes.linear_pass``)
     - mean of 40 samples at least 0.9, binding
     - 1
     - tt, mean of 40 samples
     - layout
     - met
   * - full_scale (``codes.fs_error_pct``)
     - at most 5%, binding
     - 0.1456%
     - fs temp=-40 vdd=3.6
     - layout
     - met
   * - settling (``step.settle_ns``)
     - at most 20 ns, binding
     - 5.535 ns
     - ss temp=125 vdd=3.0
     - layout
     - met
   * - supply (``codes.idd_ua``), the static current
     - at most 200 uA, binding
     - 143.2 uA
     - fs temp=-40 vdd=3.6
     - layout
     - met
   * - supply_clocked (``clocked.idd_ua``)
     - at most 200 uA, the specification's supply limit at the reference paper's 200 MHz clock
     - 308.9 uA
     - ff temp=125 vdd=3.6
     - layout
     - not met
   * - area (``tap_mdac.area_um2``)
     - at most 20,000 um2, binding
     - 10,264 um2
     - the bounding box of tap\_mdac
     - layout
     - met
   * - short_form (``sweep.rebuild_error_lsb``)
     - at most 0.05 LSB at tt, 27 C, 3.3 V, the project's own
     - 0.000597 LSB
     - tt
     - layout
     - met
   * - sign_settling (``step.sign_settle_ns``)
     - at most 20 ns, the project's own
     - 6.599 ns
     - ss temp=125 vdd=3.0
     - layout
     - met
   * - compliance (``compliance.vout_min_v``)
     - at most 1.0 V, stretch
     - 0.95 V
     - sf temp=125 vdd=3.0
     - layout
     - met
   * - impulse (``impulse8.error_lsb``)
     - at most 0.5 LSB at tt, 27 C, 3.3 V, stretch
     - 0.172 LSB
     - tt
     - layout
     - met
   * - sign_symmetry (``codes.sign_error_lsb``)
     - at most 0.5 LSB, stretch
     - 0.001743 LSB
     - ff temp=27 vdd=3.0
     - layout
     - met
   * - segment1_ratios (``segment1.ratio_error_pct``)
     - at most 0.5% at tt, 27 C, 3.3 V, the project's own
     - 0.1559%
     - tt
     - layout
     - met
   * - segment2_ratios (``segment2.ratio_error_pct``)
     - at most 0.5% at tt, 27 C, 3.3 V, the project's own
     - 0.09018%
     - tt
     - layout
     - met
   * - make_before_break (``step.overlap_v``)
     - at least 2.0 V, the project's own
     - 2.492 V
     - sf temp=125 vdd=3.0
     - layout
     - met

supply_clocked, the specification's supply limit at the reference paper's 200 MHz clock, holds at
most 200 uA with every bit toggling every period, and is not met: 308.9 uA at ff temp=125 vdd=3.6.

Electrical characteristics
--------------------------

Each table gives the least, the typical and the greatest value of every figure of a bench over the
45 points: the process corners tt, ss, ff, sf and fs, each at -40, 27 and 125 C and at 3.0, 3.3 and
3.6 V. The eight-tap impulse bench runs at 21 of them, each corner at -40 and 125 C and at 3.0 and
3.6 V, and tt, 27 C, 3.3 V. Typical is tt, 27 C, 3.3 V. Where two points share an extreme, the first
in the order of corners, temperatures and supplies above is named. A row's limit is judged at the
points that the row names.

.. list-table:: Codes bench, all 128 codes of both signs rebuilt from the bit currents (codes.csv: 40 runs of commit 150b79f on 2026-12-21; 1 run of commit 34cdaa6 on 2026-12-21; 44 runs of commit e73ffcf on 2026-12-21)
   :header-rows: 1

   * - Figure
     - Unit
     - Least
     - Typical
     - Greatest
     - Limit
   * - ``dnl_lsb``, largest \|DNL\| of both signs
     - LSB
     - 0.001697 (sf, -40 C, 3.6 V)
     - 0.007799
     - 0.02628 (fs, 125 C, 3.0 V)
     - at most 0.5 LSB, binding; met
   * - ``inl_lsb``, largest \|INL\| against the end-point line, both signs
     - LSB
     - 0.001432 (sf, -40 C, 3.6 V)
     - 0.00658
     - 0.02233 (fs, 125 C, 3.0 V)
     - at most 0.5 LSB, binding; met
   * - ``fs_error_pct``, full-scale error against 127 uA, worse sign
     - \%
     - 0.01177 (fs, 125 C, 3.0 V)
     - 0.06848
     - 0.1456 (fs, -40 C, 3.6 V)
     - at most 5%, binding; met
   * - ``idd_ua``, largest static current through vss over all codes
     - uA
     - 143 (fs, 125 C, 3.0 V)
     - 143.1
     - 143.2 (fs, -40 C, 3.6 V)
     - at most 200 uA, binding; met
   * - ``linear_pass``, 1 where \|DNL\| and \|INL\| are both within 0.5 LSB
     -
     - 1 (tt, -40 C, 3.0 V)
     - 1
     - 1 (tt, -40 C, 3.0 V)
     - mean of 40 samples at least 0.9, binding; judged under Monte Carlo
   * - ``sign_error_lsb``, largest \|Y(x, s = 0) + Y(x, s = 1)\|
     - LSB
     - 0.000037 (ss, -40 C, 3.3 V)
     - 0.000067
     - 0.001743 (ff, 27 C, 3.0 V)
     - at most 0.5 LSB, stretch; met
   * - ``carry_rebuild_lsb``, largest difference of the simulated carry codes from the rebuild
     - LSB
     - 0.000071 (sf, 27 C, 3.6 V)
     - 0.000148
     - 0.000993 (ff, 125 C, 3.3 V)
     -
   * - ``carry_dnl_lsb``, DNL of the major carry, 63 to 64
     - LSB
     - -0.02208 (fs, 125 C, 3.0 V)
     - -0.006505
     - -0.00091 (sf, -40 C, 3.6 V)
     -

.. list-table:: Sweep bench, operating points at all 128 codes of both signs (sweep.csv: 40 runs of commit 150b79f on 2026-12-21; 1 run of commit 34cdaa6 on 2026-12-21; 44 runs of commit e73ffcf on 2026-12-21)
   :header-rows: 1

   * - Figure
     - Unit
     - Least
     - Typical
     - Greatest
     - Limit
   * - ``dnl_full_lsb``, largest \|DNL\| of both signs
     - LSB
     - 0.001926 (sf, -40 C, 3.6 V)
     - 0.007779
     - 0.02543 (fs, 125 C, 3.3 V)
     -
   * - ``inl_full_lsb``, largest \|INL\| against the end-point line, both signs
     - LSB
     - 0.001527 (sf, -40 C, 3.6 V)
     - 0.006613
     - 0.02193 (fs, 125 C, 3.0 V)
     -
   * - ``rebuild_error_lsb``, largest difference of the short-form rebuild from the sweep
     - LSB
     - 0.000186 (ss, -40 C, 3.3 V)
     - 0.000597
     - 0.001188 (ff, 27 C, 3.0 V)
     - at most 0.05 LSB at tt, 27 C, 3.3 V, the project's own; met
   * - ``fs_error_full_pct``, full-scale error against 127 uA, worse sign
     - \%
     - 0.01177 (fs, 125 C, 3.0 V)
     - 0.06848
     - 0.1456 (fs, -40 C, 3.6 V)
     -
   * - ``idd_full_ua``, largest static current through vss over all codes
     - uA
     - 143 (fs, 125 C, 3.0 V)
     - 143.1
     - 143.2 (fs, -40 C, 3.6 V)
     -
   * - ``sign_error_full_lsb``, largest \|Y(x, s = 0) + Y(x, s = 1)\|
     - LSB
     - 0.0001 (tt, -40 C, 3.0 V)
     - 0.0001
     - 0.00065 (tt, 125 C, 3.3 V)
     -

.. list-table:: Step bench, the major carry both ways and both edges of s at full scale (step.csv: 40 runs of commit 150b79f on 2026-12-21; 1 run of commit 34cdaa6 on 2026-12-21; 15 runs of commit e73ffcf on 2026-12-21; 29 runs of commit fb770d6 on 2026-12-21)
   :header-rows: 1

   * - Figure
     - Unit
     - Least
     - Typical
     - Greatest
     - Limit
   * - ``settle_ns``, major carry to within 0.5 LSB, worse direction
     - ns
     - 2.457 (ff, -40 C, 3.6 V)
     - 3.8
     - 5.535 (ss, 125 C, 3.0 V)
     - at most 20 ns, binding; met
   * - ``sign_settle_ns``, edge of s at full scale to within 0.5 LSB, worse edge
     - ns
     - 2.985 (ff, -40 C, 3.6 V)
     - 4.514
     - 6.599 (ss, 125 C, 3.0 V)
     - at most 20 ns, the project's own; met
   * - ``sign_rise_ns``, rising edge of s
     - ns
     - 2.788 (ff, -40 C, 3.6 V)
     - 4.249
     - 6.336 (ss, 125 C, 3.0 V)
     -
   * - ``sign_fall_ns``, falling edge of s
     - ns
     - 2.985 (ff, -40 C, 3.6 V)
     - 4.514
     - 6.599 (ss, 125 C, 3.0 V)
     -
   * - ``carry_up_ns``, carry from 63 to 64
     - ns
     - 2.457 (ff, -40 C, 3.6 V)
     - 3.8
     - 5.403 (ss, 125 C, 3.0 V)
     -
   * - ``carry_down_ns``, carry from 64 to 63
     - ns
     - 2.305 (ff, -40 C, 3.6 V)
     - 3.797
     - 5.535 (ss, 125 C, 3.0 V)
     -
   * - ``overlap_v``, lowest value of the higher gate of any steering pair
     - V
     - 2.492 (sf, 125 C, 3.0 V)
     - 2.804
     - 3.163 (fs, -40 C, 3.6 V)
     - at least 2.0 V, the project's own; met

.. list-table:: Clocked bench, codes 63 and 64 alternating at 200 MHz (clocked.csv: 1 run of commit 34cdaa6 on 2026-12-21; 84 runs of commit fb770d6 on 2026-12-21)
   :header-rows: 1

   * - Figure
     - Unit
     - Least
     - Typical
     - Greatest
     - Limit
   * - ``idd_ua``, average current through vss over 8 periods
     - uA
     - 268.6 (ss, -40 C, 3.0 V)
     - 286.2
     - 308.9 (ff, 125 C, 3.6 V)
     - at most 200 uA, the specification's supply limit at the reference paper's 200 MHz clock; not met, 308.9 uA at ff, 125 C, 3.6 V
   * - ``charge_pc``, charge of one transition of every bit above the static current
     - pC
     - 0.6279 (ss, -40 C, 3.0 V)
     - 0.7155
     - 0.8288 (ff, 125 C, 3.6 V)
     -

.. list-table:: Clocked bench, a fixed pseudorandom code stream at 200 MHz (clocked\_stream.csv: 1 run of commit 34cdaa6 on 2026-12-21; 44 runs of commit fb770d6 on 2026-12-21)
   :header-rows: 1

   * - Figure
     - Unit
     - Least
     - Typical
     - Greatest
     - Limit
   * - ``idd_ua``, average current through vss
     - uA
     - 211.2 (ss, -40 C, 3.0 V)
     - 220.8
     - 233.1 (ff, 125 C, 3.6 V)
     -
   * - ``charge_pc``, charge of one clock period above the static current
     - pC
     - 0.3409 (ss, -40 C, 3.0 V)
     - 0.3886
     - 0.4497 (ff, 125 C, 3.6 V)
     -

.. list-table:: Compliance bench, full scale with both outputs lowered from 2.0 V (compliance.csv: 1 run of commit 34cdaa6 on 2026-12-21; 84 runs of commit fb770d6 on 2026-12-21)
   :header-rows: 1

   * - Figure
     - Unit
     - Least
     - Typical
     - Greatest
     - Limit
   * - ``vout_min_v``, lowest output voltage that holds full scale within 0.5 LSB
     - V
     - 0.65 (tt, -40 C, 3.0 V)
     - 0.75
     - 0.95 (sf, 125 C, 3.0 V)
     - at most 1.0 V, stretch; met
   * - ``fs_drop_lsb``, drop of full scale at that voltage
     - LSB
     - 0.347 (ff, -40 C, 3.0 V)
     - 0.3885
     - 0.496 (ss, 125 C, 3.0 V)
     -
   * - ``bottom_reached``, 1 where full scale holds down to the end of the sweep
     -
     - 0 (tt, -40 C, 3.0 V)
     - 0
     - 0 (tt, -40 C, 3.0 V)
     -

.. list-table:: Eight-tap impulse bench at 200 MHz (impulse8.csv: 4 runs of commit 155102c+ on 2026-12-21; 5 runs of commit 1d042a9 on 2026-12-21; 4 runs of commit 34cdaa6 on 2026-12-21; 40 runs of commit 84d596c+ on 2026-12-21; 8 runs of commit fb770d6 on 2026-12-21)
   :header-rows: 1

   * - Figure
     - Unit
     - Least
     - Typical
     - Greatest
     - Limit
   * - ``error_lsb``, largest difference of a tap's 200 MHz sample from its 10 MHz value
     - LSB
     - 0.0435 (ff, -40 C, 3.0 V)
     - 0.172
     - 1.391 (ss, 125 C, 3.0 V)
     - at most 0.5 LSB at tt, 27 C, 3.3 V, stretch; met

The stretch rows, compliance, impulse and sign_symmetry, do not gate sign-off. The rows short_form,
sign_settling, segment1_ratios, segment2_ratios and make_before_break are the project's own, beyond
the specification. Not met: supply_clocked, the specification's supply limit at the reference
paper's 200 MHz clock, reaches 308.9 uA at ff, 125 C, 3.6 V against at most 200 uA.

The worst point of ``sweep.dnl_full_lsb`` is fs, 125 C, 3.3 V, 0.02543 LSB. The transfer at that
point is plotted below.

.. figure:: tap_mdac/transfer.svg

   DNL and INL against code at the worst point of ``sweep.dnl_full_lsb`` (transfer.csv: 1 run of
   commit 34cdaa6 on 2026-12-21; 44 runs of commit e73ffcf on 2026-12-21; the worst point of
   sweep.dnl\_full\_lsb, fs, 125 C, 3.3 V).

.. figure:: tap_mdac/corners.svg

   ``codes.fs_error_pct`` and ``step.settle_ns`` over the 45 points (codes.csv: 40 runs of commit
   150b79f on 2026-12-21; 1 run of commit 34cdaa6 on 2026-12-21; 44 runs of commit e73ffcf on
   2026-12-21; step.csv: 40 runs of commit 150b79f on 2026-12-21; 1 run of commit 34cdaa6 on
   2026-12-21; 15 runs of commit e73ffcf on 2026-12-21; 29 runs of commit fb770d6 on 2026-12-21).

Supply current at the clock
---------------------------

At tt, 27 C, 3.3 V the block draws 220.8 uA at 200 MHz with the fixed pseudorandom code stream, the
typical supply current in use, and 0.3886 pC a period above the static current (clocked\_stream.csv:
1 run of commit 34cdaa6 on 2026-12-21; 44 runs of commit fb770d6 on 2026-12-21). The static current
there is 143.1 uA, and with every bit toggling every period it is 286.2 uA (clocked.csv: 1 run of
commit 34cdaa6 on 2026-12-21; 84 runs of commit fb770d6 on 2026-12-21).

Monte Carlo
-----------

Each bench except the code-stream run was run on 40 fixed-seed mismatch samples at tt, 27 C, 3.3 V.
The standard deviation is taken with n - 1 in the denominator. The worst is the value of greatest
magnitude, or the least value for a figure whose row sets a least value, with its sample.

.. list-table:: Codes bench, all 128 codes of both signs rebuilt from the bit currents, 40 samples (codes.csv: 40 runs of commit 150b79f on 2026-12-21; 1 run of commit 34cdaa6 on 2026-12-21; 44 runs of commit e73ffcf on 2026-12-21)
   :header-rows: 1

   * - Figure
     - Unit
     - Mean
     - Standard deviation
     - Worst
   * - ``dnl_lsb``
     - LSB
     - 0.1749
     - 0.0927
     - 0.4763 (sample 6)
   * - ``inl_lsb``
     - LSB
     - 0.1279
     - 0.05017
     - 0.3049 (sample 6)
   * - ``fs_error_pct``
     - \%
     - 0.4222
     - 0.3022
     - 1.122 (sample 6)
   * - ``idd_ua``
     - uA
     - 143.1
     - 0.6574
     - 144.3 (sample 10)
   * - ``linear_pass``
     -
     - 1
     - 0
     - 1 (sample 1)
   * - ``sign_error_lsb``
     - LSB
     - 0.000733
     - 0.000441
     - 0.001692 (sample 15)
   * - ``carry_rebuild_lsb``
     - LSB
     - 0.000634
     - 0.000195
     - 0.001152 (sample 15)
   * - ``carry_dnl_lsb``
     - LSB
     - -0.004877
     - 0.1577
     - 0.3662 (sample 13)

.. list-table:: Sweep bench, operating points at all 128 codes of both signs, 40 samples (sweep.csv: 40 runs of commit 150b79f on 2026-12-21; 1 run of commit 34cdaa6 on 2026-12-21; 44 runs of commit e73ffcf on 2026-12-21)
   :header-rows: 1

   * - Figure
     - Unit
     - Mean
     - Standard deviation
     - Worst
   * - ``dnl_full_lsb``
     - LSB
     - 0.1747
     - 0.0928
     - 0.4765 (sample 6)
   * - ``inl_full_lsb``
     - LSB
     - 0.1279
     - 0.05023
     - 0.3054 (sample 6)
   * - ``rebuild_error_lsb``
     - LSB
     - 0.000813
     - 0.000189
     - 0.001352 (sample 16)
   * - ``fs_error_full_pct``
     - \%
     - 0.4222
     - 0.3022
     - 1.122 (sample 6)
   * - ``idd_full_ua``
     - uA
     - 143.1
     - 0.6574
     - 144.3 (sample 10)
   * - ``sign_error_full_lsb``
     - LSB
     - 0.000572
     - 0.000167
     - 0.00105 (sample 4)

.. list-table:: Step bench, the major carry both ways and both edges of s at full scale, 40 samples (step.csv: 40 runs of commit 150b79f on 2026-12-21; 1 run of commit 34cdaa6 on 2026-12-21; 15 runs of commit e73ffcf on 2026-12-21; 29 runs of commit fb770d6 on 2026-12-21)
   :header-rows: 1

   * - Figure
     - Unit
     - Mean
     - Standard deviation
     - Worst
   * - ``settle_ns``
     - ns
     - 3.834
     - 0.04599
     - 3.933 (sample 17)
   * - ``sign_settle_ns``
     - ns
     - 4.509
     - 0.03957
     - 4.585 (sample 37)
   * - ``sign_rise_ns``
     - ns
     - 4.266
     - 0.05012
     - 4.361 (sample 19)
   * - ``sign_fall_ns``
     - ns
     - 4.509
     - 0.03957
     - 4.585 (sample 37)
   * - ``carry_up_ns``
     - ns
     - 3.823
     - 0.04571
     - 3.914 (sample 16)
   * - ``carry_down_ns``
     - ns
     - 3.809
     - 0.05264
     - 3.933 (sample 17)
   * - ``overlap_v``
     - V
     - 2.808
     - 0.01695
     - 2.771 (sample 25)

.. list-table:: Clocked bench, codes 63 and 64 alternating at 200 MHz, 40 samples (clocked.csv: 1 run of commit 34cdaa6 on 2026-12-21; 84 runs of commit fb770d6 on 2026-12-21)
   :header-rows: 1

   * - Figure
     - Unit
     - Mean
     - Standard deviation
     - Worst
   * - ``idd_ua``
     - uA
     - 286.2
     - 0.5973
     - 287.4 (sample 4)
   * - ``charge_pc``
     - pC
     - 0.7154
     - 0.000612
     - 0.7167 (sample 29)

.. list-table:: Compliance bench, full scale with both outputs lowered from 2.0 V, 40 samples (compliance.csv: 1 run of commit 34cdaa6 on 2026-12-21; 84 runs of commit fb770d6 on 2026-12-21)
   :header-rows: 1

   * - Figure
     - Unit
     - Mean
     - Standard deviation
     - Worst
   * - ``vout_min_v``
     - V
     - 0.75
     - 0
     - 0.75 (sample 1)
   * - ``fs_drop_lsb``
     - LSB
     - 0.3905
     - 0.01287
     - 0.433 (sample 13)
   * - ``bottom_reached``
     -
     - 0
     - 0
     -

.. list-table:: Eight-tap impulse bench at 200 MHz, 40 samples (impulse8.csv: 4 runs of commit 155102c+ on 2026-12-21; 5 runs of commit 1d042a9 on 2026-12-21; 4 runs of commit 34cdaa6 on 2026-12-21; 40 runs of commit 84d596c+ on 2026-12-21; 8 runs of commit fb770d6 on 2026-12-21)
   :header-rows: 1

   * - Figure
     - Unit
     - Mean
     - Standard deviation
     - Worst
   * - ``error_lsb``
     - LSB
     - 0.1851
     - 0.01463
     - 0.221 (sample 16)

40 of the 40 samples (100.0%) meet both linearity limits, \|DNL\| at most 0.5 LSB and \|INL\| at
most 0.5 LSB. The mean of ``linear_pass`` is 1.000, against the yield row's mean of 40 samples at
least 0.9: met.

.. list-table:: Codes bench, 500 samples at tt, 27 C, 3.3 V (mc500.csv: 500 samples of signoff sim signoff/tap\_mdac.toml codes of commit fb770d6 on 2026-12-21)
   :header-rows: 1

   * - Figure
     - Value
   * - Samples meeting both linearity limits
     - 500 of 500 (100.0%)
   * - Mean of ``linear_pass``
     - 1.000
   * - Worst \|DNL\|
     - 0.4763 LSB (sample 6)
   * - Worst \|INL\|
     - 0.3049 LSB (sample 6)
   * - Mean and standard deviation of ``carry_dnl_lsb``
     - -0.0096 LSB and 0.1455 LSB

.. figure:: tap_mdac/montecarlo.svg

   Largest \|DNL\| of each sample against the dnl row (codes.csv: 40 runs of commit 150b79f on
   2026-12-21; 1 run of commit 34cdaa6 on 2026-12-21; 44 runs of commit e73ffcf on 2026-12-21;
   mc500.csv: 500 samples of signoff sim signoff/tap\_mdac.toml codes of commit fb770d6 on
   2026-12-21).

Clock frequency
---------------

The eight-tap impulse bench was run at each clock below at two points. The highest clock of a point
is the highest at which every tap stays within 0.5 LSB of its 10 MHz value, with every lower clock
within it as well.

.. list-table:: Eight-tap impulse error (clock.csv: 1 run of commit 1d042a9 on 2026-12-21; 15 runs of commit e73ffcf on 2026-12-21)
   :header-rows: 1

   * - Clock (MHz)
     - error_lsb at tt, 27 C, 3.3 V
     - error_lsb at ss, 125 C, 3.0 V
   * - 100
     - 0.059
     - 0.0175
   * - 200
     - 0.172
     - 1.391
   * - 300
     - 1.784
     - 2.323
   * - 400
     - 5.931
     - 48.28
   * - 500
     - 12.39
     - 44.64
   * - 600
     - 50.58
     - 66.27
   * - 800
     - 44.07
     - 73.11
   * - 1000
     - 74.84
     - 65.28
   * - Highest clock within 0.5 LSB
     - 200 MHz
     - 100 MHz

.. figure:: tap_mdac/clock.svg

   Eight-tap impulse error against clock frequency (clock.csv: 1 run of commit 1d042a9 on
   2026-12-21; 15 runs of commit e73ffcf on 2026-12-21).

Weight current
--------------

The full 128-code sweep of both signs was run with iw1 = iw2 at 1, 2, 4 and 8 uA, at tt, 27 C, 3.3
V, ss, 125 C, 3.0 V and ff, -40 C, 3.6 V, and on the 40 mismatch samples. The LSB is I/4 at each
weight.

.. list-table:: Worst of the full sweep at each weight current (weight.csv: 12 runs of commit e73ffcf on 2026-12-21; 160 runs of commit fb770d6 on 2026-12-21)
   :header-rows: 1

   * - iw (uA)
     - Worst DNL, three points (LSB)
     - Worst INL, three points (LSB)
     - Worst DNL, 40 samples (LSB)
     - Worst INL, 40 samples (LSB)
     - Samples within both limits
     - Worst full-scale error, three points (%)
   * - 1
     - 0.009494 (tt, 27 C, 3.3 V)
     - 0.008193 (tt, 27 C, 3.3 V)
     - 1.196 (sample 6)
     - 0.7513 (sample 6)
     - 29 of 40
     - 0.6157 (ss, 125 C, 3.0 V)
   * - 2
     - 0.0106 (ss, 125 C, 3.0 V)
     - 0.008222 (ss, 125 C, 3.0 V)
     - 0.8999 (sample 6)
     - 0.5684 (sample 6)
     - 34 of 40
     - 0.3637 (tt, 27 C, 3.3 V)
   * - 4
     - 0.01396 (ss, 125 C, 3.0 V)
     - 0.01145 (ss, 125 C, 3.0 V)
     - 0.6601 (sample 6)
     - 0.4202 (sample 6)
     - 37 of 40
     - 0.1973 (ff, -40 C, 3.6 V)
   * - 8
     - 0.01176 (ss, 125 C, 3.0 V)
     - 0.01022 (ss, 125 C, 3.0 V)
     - 0.4765 (sample 6)
     - 0.3054 (sample 6)
     - 40 of 40
     - 0.09604 (ff, -40 C, 3.6 V)

The yield row, mean of 40 samples at least 0.9 of 1 where both linearity limits hold, is not met at
1 uA (29 of 40) and 2 uA (34 of 40). The row is set at the 8 uA weight, and the lower weights are a
study, so the misses gate nothing.

.. figure:: tap_mdac/weight.svg

   Worst \|DNL\| and \|INL\| against weight current (weight.csv: 12 runs of commit e73ffcf on
   2026-12-21; 160 runs of commit fb770d6 on 2026-12-21).

Area and pins
-------------

The block occupies 10,264 um2, the bounding box of tap\_mdac, against the area row's at most 20,000
um2 (signoff\_values.csv: copied by python -m batten\_tiles.mdac.characterise tables from the values
of signoff run signoff/tap\_mdac.toml of commit 155102c on 2026-12-21).

.. list-table:: Pin boxes (pins.csv: the pins of tap\_mdac as drawn at commit 84d596c+)
   :header-rows: 1

   * - Port
     - Layer
     - x0 (um)
     - y0 (um)
     - x1 (um)
     - y1 (um)
   * - x0
     - met3
     - 6.515
     - 44.770
     - 6.895
     - 45.570
   * - x1
     - met3
     - 23.300
     - 44.770
     - 23.680
     - 45.570
   * - x2
     - met3
     - 40.085
     - 44.770
     - 40.465
     - 45.570
   * - x3
     - met3
     - 56.870
     - 44.770
     - 57.250
     - 45.570
   * - x4
     - met3
     - 73.655
     - 44.770
     - 74.035
     - 45.570
   * - x5
     - met3
     - 90.440
     - 44.770
     - 90.820
     - 45.570
   * - x6
     - met3
     - 107.225
     - 44.770
     - 107.605
     - 45.570
   * - s
     - met2
     - 0.000
     - 46.740
     - 0.380
     - 47.120
   * - iw1
     - met4
     - 2.360
     - 20.105
     - 2.740
     - 21.105
   * - iw1
     - met4
     - 70.670
     - 20.105
     - 71.050
     - 21.105
   * - iw1
     - met2
     - 4.120
     - 24.395
     - 4.440
     - 24.655
   * - iw2
     - met4
     - 77.770
     - 24.660
     - 78.150
     - 25.660
   * - iw2
     - met4
     - 176.530
     - 24.660
     - 176.910
     - 25.660
   * - iw2
     - met2
     - 79.530
     - 28.950
     - 79.850
     - 29.210
   * - ip
     - met3
     - 0.000
     - 54.855
     - 179.270
     - 55.855
   * - im
     - met3
     - 0.000
     - 56.255
     - 179.270
     - 57.255
   * - vdd
     - met3
     - 0.000
     - 37.390
     - 179.270
     - 38.390
   * - vss
     - met3
     - 0.000
     - 31.330
     - 179.270
     - 32.330

Sources
-------

Each table names the run that made it in its first comment line, quoted here.

.. list-table::
   :header-rows: 1

   * - Table
     - Run
     - Further comments
   * - codes.csv
     - "generated by python -m batten\_tiles.mdac.characterise tables; 40 runs of commit 150b79f on 2026-12-21; 1 run of commit 34cdaa6 on 2026-12-21; 44 runs of commit e73ffcf on 2026-12-21"
     -
   * - sweep.csv
     - "generated by python -m batten\_tiles.mdac.characterise tables; 40 runs of commit 150b79f on 2026-12-21; 1 run of commit 34cdaa6 on 2026-12-21; 44 runs of commit e73ffcf on 2026-12-21"
     -
   * - step.csv
     - "generated by python -m batten\_tiles.mdac.characterise tables; 40 runs of commit 150b79f on 2026-12-21; 1 run of commit 34cdaa6 on 2026-12-21; 15 runs of commit e73ffcf on 2026-12-21; 29 runs of commit fb770d6 on 2026-12-21"
     -
   * - clocked.csv
     - "generated by python -m batten\_tiles.mdac.characterise tables; 1 run of commit 34cdaa6 on 2026-12-21; 84 runs of commit fb770d6 on 2026-12-21"
     -
   * - clocked_stream.csv
     - "generated by python -m batten\_tiles.mdac.characterise tables; 1 run of commit 34cdaa6 on 2026-12-21; 44 runs of commit fb770d6 on 2026-12-21"
     -
   * - compliance.csv
     - "generated by python -m batten\_tiles.mdac.characterise tables; 1 run of commit 34cdaa6 on 2026-12-21; 84 runs of commit fb770d6 on 2026-12-21"
     -
   * - impulse8.csv
     - "generated by python -m batten\_tiles.mdac.characterise tables; 4 runs of commit 155102c+ on 2026-12-21; 5 runs of commit 1d042a9 on 2026-12-21; 4 runs of commit 34cdaa6 on 2026-12-21; 40 runs of commit 84d596c+ on 2026-12-21; 8 runs of commit fb770d6 on 2026-12-21"
     -
   * - clock.csv
     - "generated by python -m batten\_tiles.mdac.characterise tables; 1 run of commit 1d042a9 on 2026-12-21; 15 runs of commit e73ffcf on 2026-12-21"
     -
   * - weight.csv
     - "generated by python -m batten\_tiles.mdac.characterise tables; 12 runs of commit e73ffcf on 2026-12-21; 160 runs of commit fb770d6 on 2026-12-21"
     -
   * - transfer.csv
     - "generated by python -m batten\_tiles.mdac.characterise tables; 1 run of commit 34cdaa6 on 2026-12-21; 44 runs of commit e73ffcf on 2026-12-21; the worst point of sweep.dnl\_full\_lsb, fs, 125 C, 3.3 V"
     -
   * - mc500.csv
     - "generated by python -m batten\_tiles.mdac.characterise mc500; 500 samples of signoff sim signoff/tap\_mdac.toml codes of commit fb770d6 on 2026-12-21"
     -
   * - signoff_values.csv
     - "copied by python -m batten\_tiles.mdac.characterise tables from the values of signoff run signoff/tap\_mdac.toml of commit 155102c on 2026-12-21"
     -
   * - pins.csv
     - "generated by python -m batten\_tiles.mdac.characterise tables; the pins of tap\_mdac as drawn at commit 84d596c+"
     -
