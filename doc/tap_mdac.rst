Tap multiplier
==============

The tap multiplier is a 7-bit two-segment differential MDAC. Each bit of the offset-binary input is
corrected by an XOR with the weight sign s and steers its tail current onto ip or im. The tail
currents are mirrored from the weight currents iw1 (segment 1: I/8, I/4 and I/2) and iw2 (segment 2:
I, 2I, 4I and 8I) by cascoded mirrors of parallel identical units, with I = 8 uA. The schematic,
the benches and the layout are not built yet, and their rows stand in ``signoff/pending``. This page
holds the mismatch model and the sizing that the schematic will use.

Mismatch model
--------------

The kit's Monte Carlo models draw an independent threshold shift for every device.
``make mismatch`` (``python -m batten_tiles.mdac.mismatch``) simulates pairs of identical devices at a
common gate voltage in those models and fits the Pelgrom model

.. math::

   \sigma^2(\Delta I / I) = \frac{(g_m / I)^2 A_{VT}^2}{W L} + \frac{A_\beta^2}{W L}

to the standard deviation of the pair difference, for each device type, with scipy. The coefficients
are pair values, so a single device's relative current error has a sigma smaller by sqrt(2). Each
point is one ngspice run with 1000 pairs, one seed of its own (101 to 124) and one thread, at tt,
27 C and a drain voltage of 1.0 V. The run checks in every point that the two members of a pair
are uncorrelated and that the pair spread is sqrt(2) times the spread of single devices, so that the
1000 pairs are independent samples. The fitted coefficients, the points and their residuals are in
``batten_tiles/mdac/mismatch.toml``, which the run writes.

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

The steering switch of bit i is 0.42 x 2^i um wide and 0.5 um long, from 0.42 um for bit 0 to
26.88 um for bit 6. Every switch then carries its bit's current at one current density, so every
on-switch drops the same voltage and every cascode drain sits at the same voltage in both the
triode and the saturated state. The XOR gates are drawn at 0.42 um (nfet) and 0.84 um (pfet) by
0.5 um, since each drives one driver. The drivers are 1.0 um (nfet) and 2.0 um (pfet) by 0.5 um,
sized for the gate of the bit 6 switch, about 40 fF, within about 1 ns.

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

The standard error of a sigma from 40 samples is about 11%, so the three agree. The comparison of
the predicted major-carry sigma with 40 samples of the multiplier schematic comes with the schematic.
