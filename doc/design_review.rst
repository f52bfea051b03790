Design review
=============

The plan of boophase was reviewed before design work by reading and hand calculation, and the plan
was changed for each finding below. A second reading of the plan gave cases C1 to C3. Runs of the
first whole circuit gave findings M1 to M8. The clock delay line added for M7 changed the
architecture, so it was reviewed again the same way, by a reader given only the specification,
the plan and the change, which gave D1 to D5. The plan's sections on the whole macro, the offset
trim and the run time were reviewed once more in the same way, which gave T1 to T6, and a review
of the signed-off design and its runs gave N1 to N8, and its CI run N9. A look at the
waveforms of the whole circuit after a full-scale step and a review of the two-core CI gave F1
to F4, the runs of the drawn macro gave G1 to G4, and the decoder's timing against it H1. This table keeps each finding with its
failing case, its fix in the design and the bench or test that covers it. "Open" means that the
covering part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At 600 mV a unit pair with a gain of 1.5 is hard-limited at the I+Q and Q-I crossings, so
       the crossing slope falls to a few percent of its 100 mV value and a 1 % current imbalance
       moves the crossing by about 4.5 deg.
     - serious
     - Everything ahead of the sum is linear to 600 mV: the input buffer has a gain of 0.78, and
       each unit pair has 500 ohm from each source to a shared tail (unit gain 0.72; both from dc
       block runs at tt). The gain (about 3.2) comes from one stage per channel after the sum.
     - slope bench (row slope_600mv, stretch, every corner) and pa_600mv; the mismatch samples
       at 600 mV by ``make mismatch-range``
   * - R2
     - A fixed source EMF does not give the specified pin amplitude, because the 50 ohm poly
       termination moves by about 10 % over the resistor corners and temperature.
     - serious
     - Each bench measures the pin-to-EMF ratio at its operating point in the same run, sets its
       EMF from it and prints the pin amplitude that it reached.
     - the phasor, mismatch and decision benches fail a run whose pin amplitude misses its
       target by more than 2 % (check_pin_amplitude, with its tests in tests/test_measures.py);
       the slope bench prints its ratio only
   * - R3
     - With a fixed iref, every I R drop on res_high_po grows by 1.20 at ss_hot, so a clock high
       level of vdd - 0.4 V leaves the master tail 0.03 V above saturation.
     - serious
     - The clock high level is vdd - 0.3 V at tt (a 180 ohm shared level-shift resistor at
       1.67 mA), and the clock pairs may switch in triode.
     - skew and decision_1mv at ss_hot and ss_cold (decision bench); the headroom bench at the
       locked corners and the crossings of the ranges (``make crossings``)
   * - R4
     - Partial results can pass a row, for example a skew taken over six crossings or a search
       that never changed sign.
     - minor
     - The benches judge only complete results: eight timed crossings, 64 judged steps, four
       bracketed trip searches and eight bracketed trip angles per sample, or else they exit
       non-zero. The phasor bench exits non-zero when a counted clock has no captured word; a
       state that never appears counts as a code error, and without all eight states it prints
       no phase accuracy, so those rows fail as unmeasured.
     - tests of sector_widths, skew_ps, wrong_decisions, trip_widths and check_bracket with a
       missing code, crossing or decision and an unbracketed search
   * - R5
     - A clock converter on the level-shifted clock stops tracking the data converters at
       ss_cold, and the capture flip-flops drift from the middle of the data window.
     - minor
     - The clock converter takes the first clock stage's output, whose levels equal the
       comparator outputs.
     - capture setup and hold windows printed by the decision bench at every corner
   * - R6
     - Restarted transients for the trip searches cost far more than the CI time.
     - serious
     - Searches are successive approximation in one transient of one ngspice process, paused,
       altered and resumed at each step (two clocks a step).
     - CPU minutes of each bench and the CI wall time, recorded in README.md
   * - R7
     - The input buffer has no headroom at ss_cold with a 1.1 V input common mode, and settles
       too slowly at ss_hot.
     - serious
     - The buffer pair is nfet_01v8_lvt at L 0.5 um (80 um), 405 ohm loads; low-gain unit pairs
       load it with little Miller capacitance.
     - decision_1mv at ss_hot (the 600 mV step before each 1 mV decision)
   * - C1
     - The capture flip-flops launch code on clk_out while the decoder registers it after its
       own clock tree, so new code can reach a phase register before the edge meant for the old
       one.
     - serious
     - The decoder flow must constrain code[3:0] with minimum and maximum input delays against
       clk_out, taken from the capture flip-flops' simulated clock-to-output delay at the fast
       and slow corners, and time with the propagated clock.
     - flow bench (flow/run.py): code[3:0] constrained at 0.095 ns (fast) and 0.190 ns (slow)
       after clk_out from ngspice runs of the capture flip-flop with the routed pin load, timed
       with the propagated clock; decoder_hold_slack
   * - C2
     - The phasor run judges only code[3:0], so a decoder fed in reverse bit order turns
       backwards with bubble low and passes.
     - serious
     - The phasor bench must also compare phase[2:0] and bubble with the table's decoding of
       code[3:0] one clock earlier and count each difference in code_errors.
     - phasor bench with the decoder under d_cosim (decoder_differences, counted in code_errors);
       tests of decoder_differences with swapped bits, a reversed output and a stuck decoder
   * - C3
     - A trip-angle search bracketed at +/-12.8 deg can't return a crossing moved by 15 deg, and
       a stuck comparator reads as a bracket end.
     - serious
     - The mismatch search brackets each crossing by +/-25.6 deg, simulates both ends, exits
       non-zero when the decision does not change between them, and halves nine times to 0.1
       deg.
     - mismatch bench; test of check_bracket
   * - M1
     - The sign-off run of commit 8da1195 gave channel offsets of 6.2 to 11.2 mV sigma at the pins
       against the plan's 3.8 mV, a worst PA of 12.7 deg over the 20 samples, and 7 samples above
       10 deg. The input buffer's 2.85 um loads (contact-head mismatch at 0.75 mA) and the
       comparator's 1.41 um loads and L 0.15 pairs were the largest sources.
     - serious
     - Wider poly in every load and degeneration resistor, input buffer tails of 480/2 um, and the
       comparator cross pair at 16/0.3 um. Four attempts are recorded in the design notes. The
       worst PA is 8.9 deg; channels 0 and 1 still exceed 3.8 mV (4.4 and 6.5 mV).
     - pa_mismatch and the stretch row pa_mismatch_margin (10 deg) on the mismatch bench; the
       offsets bench and its stretch rows offset0_sigma to offset3_sigma
   * - M2
     - At the 600 mV peak the input buffer's low-side tail has no margin: vds - vdsat of 0.000 V at
       ss_hot and 0.034 V at ff 125 C with high passives (headroom bench), against the plan's
       0.1 V. The crossings do not move, because the channels cross where that buffer is near its
       balance.
     - minor
     - Tails of 1920/2 um and an input pair of 160/0.5 um, after four recorded attempts (design
       notes). The low-side tail keeps 0.113 V or more at all eight corners of the headroom
       bench, and the 1 mV decisions at ss_hot settle sooner.
     - the headroom bench of benches/crossings.toml (make crossings); decision_1mv and
       capture_setup at ss_hot
   * - M3
     - The command benches stepped their sources with alter, so each step's edge was set only by
       the 50 ohm source and the pin capacitance.
     - minor
     - Each EMF ramps in 75 ps (60 ps 10 to 90 %) ahead of the 50 ohm source resistors.
     - mismatch, offsets and decision benches, every sign-off run
   * - M4
     - boophase.measures.emf_amplitude served no bench, yet its tests were named as the cover of
       R2.
     - minor
     - emf_amplitude is removed. The benches check the pin amplitude they reached instead.
     - R2 above
   * - M5
     - ``tran 5p 424n`` held the phasor run to 5 ps steps (ngspice caps the step at the print
       step), and CI took 21.6 min for the rows before any layout or extraction.
     - minor
     - The phasor transient takes steps of up to 20 ps. At tt and both 30 mV and 100 mV the 200
       states were the same as with 5 ps and power moved by under 0.01 %, for 55 s of CPU time in
       place of 139 s at 100 mV. The mismatch bench runs on the core's schematic in CI, because
       each sample takes about 10 CPU minutes on the extracted core against 2.7.
     - the CPU table in README.md; benches/extracted.toml (make mismatch-extracted) for the
       extracted samples
   * - M6
     - The drawn core's wiring (35 to 39 fF on each sum node, 22 fF inside the preamplifier and
       the routes on each gain-stage output) left the gain-stage outputs short of settling 1.65 ns
       after a 600 mV step, and all 64 decisions at 1 mV were wrong at ss_hot and ss_cold on the
       extracted core. Schematic runs with 40 fF on the sum nodes or 25 fF on the gain outputs
       gave 32 wrong decisions.
     - serious
     - The comparator input pair is back at 16/0.15 um (a quarter of the gate area of the 32/0.3
       um pair tried for offset), and the gain stages run at 0.45 mA into 1.12 kohm, the same
       swing with two thirds of the output time constant.
     - decision_1mv at ss_hot and ss_cold on the extracted core
   * - M7
     - On the extracted core the capture setup window (data edge at a flip-flop input to the next
       rising clk_out) is 0.017 ns at ss_hot, 0.309 ns at ss_cold, 0.400 ns at tt and 0.502 ns
       at ff_cold in the sign-off run of commit 6dddf07, against the plan's 0.5 ns. The data path
       (latch clock, comparator, about 60 um of output route, converter) has grown slower than
       the clock converter's path to clk_out. No decision was lost in that run.
     - serious
     - A delay line of four inverters between the clock converter and clk_out
       (circuits/clock_delay.sp), first adding 0.59 ns at ss_hot and 0.27 ns at ff_cold, now
       0.48 ns and 0.22 ns (M8), so the capture edge follows the middle of the data window over
       the corners. The latest edges of that run in fact straddled clk_out (a hold window of
       0.008 ns), see D1.
     - rows capture_setup and capture_hold (0.5 ns, every corner, decision bench)
   * - M8
     - With the wider input buffer the 1 mV decisions settle sooner, and ``make crossings`` on
       commit e22b45a gave capture hold windows of 0.469 ns at ss -40 C with typical passives and
       0.463 ns with low passives (schematic core), under the plan's 0.5 ns. No decision was lost.
     - minor
     - The delay line's slow stages are at L 0.5 um in place of 0.6 um, about 0.1 ns less at the
       slow corners.
     - capture_hold at every locked corner; the decision bench of ``make crossings``
   * - D1
     - The 1 mV decisions at ss_hot reached the flip-flops up to 1.41 ns after the falling clock
       edge, after the old clk_out edge at 1.33 ns, so before the delay line they were caught only
       through the flip-flops' internal clock delay.
     - minor
     - M7 records both windows of that run (0.017 ns of setup and 0.008 ns of hold).
     - capture_setup and capture_hold at ss_hot
   * - D2
     - Code now changes about 2.1 ns (2.0 ns with the line of M8) after the sampling edge at
       ss_hot, after or near the next sampling edge, so a receiver that reads code at a fixed time
       after clk_p reads the previous sample.
     - minor
     - Receivers time code from clk_out, as the decoder and every bench do; the datasheet gives
       code and phase timing against clk_out only.
     - phasor and decision benches, which sample code from clk_out edges
   * - D3
     - At ss_hot both windows can be 0.5 ns only while clk_out lies within a 36 ps band, and the
       delay line moves by about 1 ps a fF of load on clk_out.
     - minor
     - The benches load clk_out with the four capture flip-flops, 20 fF of wire and 20 fF for
       the decoder's clock tree. The rows hold both windows at every corner on the extracted
       core.
     - capture_setup and capture_hold
   * - D4
     - The delay line speeds up by 0.17 ns from 1.62 to 1.98 V at ss 125 C while the data path
       hardly moves, so setup falls to about 0.34 ns there (computed), a supply and process
       crossing outside the locked corners.
     - minor
     - None needed now: with the faster input buffer and the shortened line (M8) the setup window
       at ss_hot is 0.704 ns, and the line's supply sensitivity scaled by its shorter delay
       (about 0.14 ns) leaves about 0.56 ns there (computed).
     - not run: the crossings configuration has no ss 1.98 V 125 C corner
   * - D5
     - The plan's port table still says clk_out rises one converter delay after clk_p, and its
       block table has no delay line.
     - minor
     - The datasheet and README give clk_out's delay with the delay line, from the model bench at
       each corner.
     - model bench (clk_out delay printed at every corner)
   * - T1
     - With the trimmed rows added, CI would take near 300 CPU minutes against the 180 that a
       two-core machine can finish in its 120 minutes.
     - serious
     - CI keeps one trimmed row in the mismatch bench's own run, the other trimmed figures are a
       recorded make target and model records, the decision bench is cut, and the planted faults
       aim at short benches.
     - the CPU table in README.md and the CPU time of ``bash .ci/run`` in a fresh clone (N1); the
       trimmed rows are open
   * - T2
     - Layout keys on every drawn leaf would move the statistical benches onto extracted netlists,
       about ten times the CPU time of a mismatch sample.
     - serious
     - The layout key goes on the top cell and the core only; the statistical benches keep
       schematic leaves.
     - signoff/boophase.toml: phasor, decision, front_end, model and agreement on the extracted
       macro, mismatch, offsets, slope and model_seeds on schematic blocks; the README's results
       table names each row's view
   * - T3
     - The top cell, its routes, pins and abstract would never be checked, since kind models runs
       no DRC, LVS or LEF check.
     - serious
     - The top cell gets its own analog configuration with DRC, LVS, the LEF check and one row.
     - signoff/macro.toml (DRC, LVS, pex, the LEF check of build/layout/boophase.lef and
       macro_code_errors at tt, ss_hot and ff_cold); the planted fault code_pins_exchanged is
       caught by its lvs
   * - T4
     - A second calibration from code 63 that needs 96 ends at 63 with cal_done raised.
     - serious
     - Calibration first sets every code to mid-scale.
     - open: the trim is not built yet
   * - T5
     - A +/-80 mV trim DAC costs 0.13 mW a channel and 48 mV of gain-stage common mode at ss_hot.
     - minor
     - Range +/-55 mV, about 50 uA and 33 mV of drop.
     - open: the trim is not built yet
   * - T6
     - cal_done as first worded rises only at code 127, and a two-clock wait has no margin.
     - minor
     - cal_done once bit 0 is decided; three clocks of wait a bit.
     - open: the trim is not built yet
   * - N1
     - ``bash .ci/run`` in a fresh clone of commit 387889d ended SIGNOFF FAIL after 35.7 min: the
       decision bench (17.4 min at tt beside seven other runs) had not finished within its 20
       minute time-out at three corners. Pinned to two cores the run took 82 min.
     - serious
     - The decision bench takes 128 clocks in place of 231 (searches of two channel pairs in
       alternate clocks, channels 0 and 2 alternating in their sequences), with the KLU solver
       and 40 ps steps: 5.5 to 6.5 CPU minutes a corner in scratch runs beside other work, 2.9
       to 3.5 and 4.0 to 4.7 in the CI runs of commits 5bd51c5 and 33a8b22, about the plan's 4
       (design notes). The CI run of commit 8e65e64 still took 206 CPU minutes, so the
       mismatch bench now uses KLU and the mismatch and phasor benches 40 ps steps (design
       notes). Every bench's time-out is at least three times its time in the CI run, and
       q_minus_i_sign reruns the core's delay bench alone in place of the whole-circuit phasor
       (N9).
     - the CPU table in README.md: ``bash .ci/run`` in fresh clones of commits 5bd51c5 and
       33a8b22 took 78 and 99 CPU minutes and 14.5 and 18.1 minutes of wall time on 8 cores
   * - N2
     - The core's vdd was strapped at its left edge only and vss at its right only, on 1.6 um met1
       carrying 4.2 mA: about 35 mV from end to end, which changes the weights of the combined
       channels' two units (estimated 1.5 deg at 100 mV and 5 deg at 30 mV on every die). The
       capacitance-only extraction can't show it.
     - serious
     - Every row's rails are 2.8 um of met1 strapped at both ends to both supplies. By hand
       estimate the two tails of a channel differ by 19 uV at most and the two loads of a pair by
       0.39 mV (design notes).
     - layout/rails.py and tests/test_rails.py (fails when a difference reaches 1 mV); not
       simulated
   * - N3
     - The mismatch rows run at 100 mV only. At 30 mV over the 20 samples a copy of the bench
       gave a worst PA of 28.9 deg, with 13 samples above 10 deg.
     - serious
     - The mismatch bench takes its amplitude from the run, and its bracket doubles where 25.6
       deg covers less than 20 mV of offset. ``make mismatch-range`` runs the 20 samples at 30 mV
       and 600 mV; the untrimmed converter misses 10 deg at 30 mV on most dice, which the offset
       trim is to close.
     - ``make mismatch-range`` on commit 0f0702d: 6.9 to 28.8 deg at 30 mV (13 of 20 above 10
       deg), 0.6 to 2.5 deg at 600 mV (README.md, datasheet, signoff/pending); the trimmed row is
       open
   * - N4
     - The model's noise estimate (0.58 to 0.65 mV rms at the pins) makes a 1 mV decision wrong
       about 5 % of the time, while decision_1mv holds only in noiseless transients.
     - medium
     - The datasheet gives that rate beside the row: with the extracted core's parameters, 3.9 to
       6.6 % at ss_hot and 1.3 to 1.5 % at ss_cold, channel by channel.
     - the model bench's noise parameter at ss_hot and ss_cold (CI run of commit 5bd51c5)
   * - N5
     - The model bench took its parameters from the schematic core (input pole 72 ps) while the
       drawn core's pole is 162 to 176 ps and its delays 204 to 213 ps, and it sampled each
       channel at its decision delay.
     - medium
     - The model bench takes its parameters from the extracted core, and each channel samples at
       its latch clock's falling edge.
     - pa_59m94_model at every corner (0.26 to 0.79 deg, CI run of commit 5bd51c5) and the PA
       against frequency curve of the datasheet
   * - N6
     - Comments and records that the netlists contradict: the comparator's cross pair and master
       tail, the clock buffer's first tail, the converter's tail and pair headroom, stale sum-node
       capacitances, xm10 and xm11 drawn with four fingers against two, and R1 and R3 still
       naming parts as not built.
     - medium
     - Every comment corrected to the netlist and the headroom bench; the converter's tail kept
       0.121 V or more above saturation at every corner, while the gain-side device of its pair
       stays in triode when it holds the gain node low, which doc/crossings.rst and the design
       notes state as a miss; each channel's sum tracks between grounded shields, with p and n
       within 0.7 fF; xm10 and xm11 drawn with two fingers.
     - the headroom bench of ``make crossings``, the core's LVS and extraction
   * - N7
     - The clock buffer sat below the comparator row, while a 50 um gap at the row's centre
       stayed empty.
     - minor
     - The buffer sits in the middle of the comparator row, and the core is 222 x 159 um in
       place of 218 x 210 um; its four clock routes are mirror images.
     - the core's sign-off (DRC, LVS, core_skew) and skew
   * - N8
     - ``make mismatch-extracted`` stopped with "the schematic of core has no .subckt preamp",
       since benches/extracted.toml did not list the core's blocks.
     - medium
     - The configuration lists them.
     - ``make mismatch-extracted`` on commit 0f0702d: 1.5 to 8.0 deg over the 20 samples, 49 CPU
       minutes (README.md)
   * - N9
     - In the CI run of commit 8e65e64 the core's planted fault q_minus_i_sign (channel 3 wired
       as Q+I) was not counted: with no input along its direction channel 3 never decided, the
       delay bench exited with an error, and core_skew had no value, while signoff counts a
       fault only where an item goes from pass to fail.
     - serious
     - The delay bench looks for each decision within one clock period, counts the decisions
       made, and leaves the skew unprinted when one is missing; the new row core_decisions (8
       of 8) takes the fault.
     - the core's faults in ``bash .ci/run``; at tt the faulted copy gave 6 decisions
   * - F1
     - After a 600 mV step to 2 mV on I at ss_hot (extracted core), the input buffer's output
       swung to -293 mV and channel 0's gain-stage output still had the wrong sign at the next
       latching instant, so both signs were decided wrong at ss_hot and ss_cold. decision_1mv
       passed, because its small steps follow full-scale steps of the opposite sign.
     - serious
     - The buffer's 1920/2 um split tails put 1.8 pF on each source, which bypassed the
       degeneration (4.9 dB of peaking near 1 GHz). The tails are 900/0.9375 um, sized so that
       the buffer's zero sits on the pole of the preamplifier's sum nodes (design notes). A
       buffer tail drawn at L 2 um is planted as the fault buffer_tail_length.
     - front_end_residual (0.3 mV at the pins, ss_hot and ss_cold, extracted core; 0.234 and
       0.239 mV in the CI run of commit fd69f42) with the front-end bench, and
       decision_1mv_same_sign (0 wrong, ss_hot and ss_cold)
   * - F2
     - The plan's converter row was listed as open in signoff/pending because the plan said the
       pair stays saturated, while the headroom bench finds the gain-side device in triode.
     - minor
     - The plan's converter row now states that triode is the converter's held state; the row
       is dropped from signoff/pending.
     - the headroom bench of ``make crossings``
   * - F3
     - The latch clock fell in about 134 ps (80 to 20 % of the differential swing) at ss_hot on
       the extracted core against the plan's 120 ps, because the drawn latch lines carry 57 to
       61 fF of wire a side against the 30 fF the second stage was sized for; the core's bench
       timed it 11 ps fast, with the first clock stage unloaded.
     - medium
     - Second stage at 1.67 mA into 205 ohm loads with a 20 um pair (180 ohm level shift); the
       core's bench loads the first stage as the whole circuit does and times both edges.
     - core_latch_rise and core_latch_fall (120 ps, every corner, extracted core); 113.3 and
       112.4 ps at ss_hot
   * - F4
     - The layout pictures drew outlines only, so devices could not be told from routes.
     - minor
     - layout/picture.py draws filled shapes in the kit's own KLayout colours and fill patterns,
       read from the kit's layer properties file, with the block names boxed.
     - doc/core_layout.png, made by ``python3 layout/picture.py``
   * - G1
     - The drawn input buffer adds about 200 fF of wire to each tail's drain, next to 352 fF of
       junction at ss_hot, which moved the buffer's zero below the sum nodes' pole: on the
       extracted macro the front-end residual was 2.18 mV at ss_hot, and 64 same-sign 1 mV
       decisions were wrong.
     - serious
     - Tail fingers of 8.45 um in place of 10 um (760.5 um a tail, the diode scaled with them);
       0.240 mV at ss_hot.
     - front_end_residual and decision_1mv_same_sign on the extracted macro (ss_hot, ss_cold)
   * - G2
     - The drawn clock path brought clk_out about 0.29 ns later than the schematic with wire
       estimates (the delay line alone 0.805 ns at ss_hot against 0.579 ns), so the capture hold
       window fell to 0.499 ns at ss_cold, and the decision bench's search read a code 53 ps after
       it switched and lost its bracket at ss_hot.
     - serious
     - The delay line's two slow stages at L 0.2 um in place of 0.5 um (0.41 ns at ss_hot
       drawn), which centres the capture edge again.
     - capture_setup and capture_hold on the extracted macro; clock_delay_edge in the delay
       line's configuration
   * - G3
     - The flat extraction of the macro names inner nets with underscores (xcore_latchp), so the
       benches' probes written for the hierarchical schematic found no node.
     - medium
     - boophase/bench.py names a net by its schematic path for the view the bench's netlist
       holds, and leaves out the include of the schematic top where the netlist holds the
       extracted one.
     - tests/test_bench_names.py
   * - G4
     - On their own extractions the flip-flop's clock-to-output time (291.5 ps at ss_hot), the
       converter's delay (264.6 ps at ss_cold) and the bias mirrors' error (6.7 % at ff_cold) miss
       their targets.
     - minor
     - none yet: each is open in signoff/pending with its attempts in the design notes (Rows
       of the drawn blocks); the whole-circuit rows that include them are met.
     - capture_clk_to_q, cml_to_cmos_delay and bias_output_error in the blocks' configurations
   * - H1
     - The routed decoder, timed at ss_n40C_1v60 with the drawn macro's code delay (0.349 ns),
       had -0.366 ns of setup slack.
     - serious
     - Decode as equations, no half adders, slow cells kept out, repair at both slow ends.
     - decoder_setup_slack_cold (flow bench)
