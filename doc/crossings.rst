Crossings of the ranges
=======================

The locked corners cover typical, slow at both temperature ends and fast cold. The specification's
ranges also allow the crossings below, which were run outside CI with ``make crossings``
(benches/crossings.toml), with the core's schematic. The phasor and decision benches are those
of the sign-off run, and the headroom bench (benches/headroom.py) takes an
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

Every crossing keeps the main function. ``make crossings`` on commit 5bd51c5 (decoder under
d_cosim) gave, for the phasor turn at 100 mV, no code error, no decoder difference and a phase
accuracy of 0 deg at all four, with 24.0 to 25.7 mW; and for the decision bench no wrong decision
at 1 mV after full scale, a skew of 6.1 to 10.4 ps, capture setup windows of 1.209 to 1.317 ns and
hold windows of 0.559 to 0.650 ns (least at ss_cold_passives_low). An earlier run on commit
e164fff, with the decision bench and circuit of that time, gave setup windows of 0.801 to 0.964
ns. With the longer delay line of
commit e22b45a the hold windows had been 0.469 ns at ss_cold_typ and 0.463 ns at
ss_cold_passives_low (design review, M8). The converter bench
(``make converter``) on commit cb56ffc gave 153 to 184 ps rising and 190 to 249 ps falling from
the comparator's crossing to the data converter's output at the four crossings, 162 to 192 ps and
181 to 248 ps for the clock converter, and a clock duty cycle of 50.9 to 52.8 %.

Headroom
--------

The table gives the least vds - vdsat (V) of the conducting devices of each group over both clock
phases, from the headroom bench of ``make crossings`` on commit cb56ffc, at the locked corners as
well. The same bench on commit 5bd51c5 gave the same least margins (every tail 0.113 V or more,
least at ss_cold; signal pairs 0.056 V or more, least at ff_hot_passives_high). A device that carries less than a tenth of its pair's current is left out.

.. list-table::
   :header-rows: 1

   * - corner
     - input buffer tails
     - other tails of the buffers, preamplifier, comparators and clock buffer
     - converter tails
     - converter pairs
     - signal pairs
     - clock pairs
   * - tt
     - 0.145
     - 0.277
     - 0.359
     - -0.203
     - 0.242
     - 0.016
   * - ss_hot
     - 0.120
     - 0.133
     - 0.121
     - -0.262
     - 0.098
     - -0.037
   * - ss_cold
     - 0.113
     - 0.193
     - 0.167
     - -0.182
     - 0.253
     - 0.006
   * - ff_cold
     - 0.173
     - 0.328
     - 0.601
     - -0.152
     - 0.324
     - 0.071
   * - ss_cold_typ
     - 0.126
     - 0.221
     - 0.203
     - -0.171
     - 0.323
     - 0.007
   * - ff_hot_low_supply
     - 0.167
     - 0.195
     - 0.229
     - -0.237
     - 0.130
     - -0.019
   * - ss_cold_passives_low
     - 0.149
     - 0.226
     - 0.242
     - -0.157
     - 0.398
     - 0.009
   * - ff_hot_passives_high
     - 0.157
     - 0.161
     - 0.184
     - -0.255
     - 0.056
     - -0.015

The clock pairs switch in triode by design. Every tail keeps 0.113 V or more above its saturation
voltage at all eight corners, so the tail_headroom row of benches/crossings.toml is met. The least
is the input buffer's low-side tail at ss_cold (design review, M2), and the converters' tails keep
0.121 V or more. The gain-side device of each converter's pair leaves saturation while it holds
the gain node low, because at dc it can carry only the copy of the other side's current that the
mirror supplies. The converter pairs column gives that state, and the conducting device of the
other state keeps 0.055 V or more. The signal pairs keep only 0.056 V at ff_hot_passives_high and
0.098 V at ss_hot, which moved no crossing or decision in these runs.

Ends of the input range
-----------------------

``make range`` ran the phasor at 30 mV and 600 mV at ss_hot, ss_cold and ff_cold on the extracted
core of commit 5bd51c5. All six runs had no code error, no decoder difference and a phase accuracy
of 0 deg, at 23.85 to 33.46 mW (the power row binds at tt only; ``signoff sim`` judges it at every
corner asked for, so the command ends with its two ff_cold runs over 30 mW and exits 1).

Front-end settling
------------------

The input buffer was re-designed after the runs above (design notes, Front-end memory after a
full-scale step), so the front-end bench was run at the four crossings with the core's schematic
(``signoff sim benches/crossings.toml front_end``, circuit of commit fd69f42, bench of commit
4501900). The phasor, decision and converter benches were not rerun at the crossings on this
circuit.

.. list-table::
   :header-rows: 1

   * - corner
     - residual at the pins (mV)
     - input buffer overshoot
     - buffer peaking (dB)
   * - ss_cold_typ
     - 0.177
     - 11.8 %
     - 1.47
   * - ff_hot_low_supply
     - 0.043
     - 2.9 %
     - 0.34
   * - ss_cold_passives_low
     - 0.046
     - 10.1 %
     - 1.38
   * - ff_hot_passives_high
     - 0.140
     - 2.6 %
     - 0.31

Every crossing keeps the plan's 0.3 mV.
