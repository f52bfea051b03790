Crossings of the ranges
=======================

The locked corners cover typical, slow at both temperature ends and fast cold. The specification's
ranges also allow the crossings below, which were run once outside CI with ``make crossings``
(benches/crossings.toml) on commit 6dddf07, with the core's schematic. The phasor and decision
benches are those of the sign-off run, and the headroom bench (benches/headroom.py) takes an
operating point of the whole circuit with 600 mV at the I pins and the clock held static in each
phase.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply (V)
     - temperature (C)
     - resistors and capacitors
   * - ss_cold_typ
     - ss
     - 1.62
     - -40
     - typical
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 125
     - typical
   * - ss_cold_passives_low
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_passives_high
     - ff
     - 1.62
     - 125
     - high

Function and timing
-------------------

Every crossing keeps the main function. The phasor turn at 100 mV had no code error and a phase
accuracy of 0 deg at all four, with 23.9 to 25.4 mW. The decision bench gave no wrong decision at
1 mV after full scale and a skew of 5.4 to 8.8 ps. The capture setup window was 0.214 ns at
ff_hot_low_supply, 0.265 ns at ss_cold_passives_low, 0.412 ns at ff_hot_passives_high and 0.577 ns
at ss_cold_typ, below the plan's 0.5 ns at three of them, as at ss_hot (design review, M7). The
hold window was 1.01 ns or more.

Headroom
--------

The table gives the least vds - vdsat (V) of the conducting devices of each group over both clock
phases, from the same run, at the locked corners as well. A device that carries less than a tenth
of its pair's current is left out.

.. list-table::
   :header-rows: 1

   * - corner
     - input buffer tails
     - other tails of the buffers, preamplifier, comparators and clock buffer
     - converter tails
     - signal pairs
     - clock pairs
   * - tt
     - 0.046
     - 0.277
     - 0.192
     - 0.246
     - 0.016
   * - ss_hot
     - 0.000
     - 0.133
     - -0.061
     - 0.104
     - -0.037
   * - ss_cold
     - 0.034
     - 0.193
     - 0.034
     - 0.254
     - 0.006
   * - ff_cold
     - 0.088
     - 0.328
     - 0.463
     - 0.324
     - 0.071
   * - ss_cold_typ
     - 0.046
     - 0.221
     - 0.066
     - 0.324
     - 0.007
   * - ff_hot_low_supply
     - 0.044
     - 0.195
     - 0.038
     - 0.137
     - -0.019
   * - ss_cold_passives_low
     - 0.064
     - 0.226
     - 0.103
     - 0.398
     - 0.009
   * - ff_hot_passives_high
     - 0.034
     - 0.166
     - -0.002
     - 0.064
     - -0.015

The clock pairs switch in triode by design. The converters' tails fall out of saturation while
the converter's mirror pulls its output low, which the converter's function allows. Two results
miss the plan: the input buffer's low-side tail at the 600 mV peak has 0.000 V of margin at ss_hot
and at most 0.088 V anywhere, against 0.1 V (design review, M2), and the signal pairs keep only
0.064 V at ff_hot_passives_high. Neither moved a crossing or a decision in these runs, and the
tail margin stands in signoff/pending.

Ends of the input range
-----------------------

``make range`` ran the phasor at 30 mV and 600 mV at ss_hot, ss_cold and ff_cold on the extracted
core of commit 6dddf07. All six runs had no code error and a phase accuracy of 0 deg, at 23.7 to
33.2 mW.
