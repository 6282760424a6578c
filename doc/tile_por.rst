Power-on reset
==============

The power-on reset holds the tile's delay-line registers and sign latches in reset while VDD is low,
and releases them once VDD has risen past its rising threshold. A res_xhigh_po divider scales VDD,
and a hysteretic comparator compares it with a reference that cancels the threshold voltage to first
order. The hysteresis switches a divider tap from the comparator's output. The block is not built
yet, and every item of it stands in ``signoff/pending``.

The functional row, ramp.clears, is judged on one VDD waveform with these conditions:

* rst is asserted, within 10% of VDD, from VDD = 1.0 V until release, and is released before VDD
  reaches 3.0 V, at the fastest and at the slowest stated rise of VDD. On the fast rise the rst
  pulse must be long enough to clear a latch that starts at 1.
* A sign latch and a clocked delay-line register bit, drawn from the project's devices, are set to 1
  and seen at 1 immediately before each of the dips to 2.0 V and to 1.0 V, and are found cleared
  after each dip and released afterwards.
* The row runs at every corner and over a fixed-seed Monte Carlo run, and the threshold budget holds
  the offset of the reference pair and of the comparator as well as the +-3% spread of the
  reference over corners and temperature.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - monitored supply
   * - vss
     - ground
     -
   * - rst
     - output
     - active high, clears the latches
   * - rst_n
     - output
     - active low
