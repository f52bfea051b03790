# boophase

boophase is a 3-bit phase-digitizing ADC for SKY130. It samples a quadrature IF pair (I and Q) at
500 MS/s and gives the phase of the pair as one of eight 45-degree states. Four current-mode channels
form I, I+Q, Q and Q-I by summing the drain currents of two input pairs in one pair of loads, so their
zero crossings fall 45 degrees apart. Four track-and-latch comparators turn the channels into a
four-bit Johnson code, which CML-to-CMOS converters and capture flip-flops deliver on the rising edge
of clk_out. The signal path is current-mode logic in 1.8 V nfet_01v8 with res_high_po loads, and every
bias current is mirrored from one bench reference current (iref, 100 uA).

```
 i_p,i_n --[50R|50R]-- input buffer I --+-- unit pairs I, I   -- sum -- gain stage -- comparator 0 -- converter -- flip-flop -- code0
                                        +-- unit pairs I, Q   -- sum -- gain stage -- comparator 1 -- converter -- flip-flop -- code1
 q_p,q_n --[50R|50R]-- input buffer Q --+-- unit pairs Q, Q   -- sum -- gain stage -- comparator 2 -- converter -- flip-flop -- code2
                                        +-- unit pairs Q, -I  -- sum -- gain stage -- comparator 3 -- converter -- flip-flop -- code3
 clk_p,clk_n --[50R|50R]-- clock stage 1 -- clock stage 2 (level-shifted) -- four comparators
                                        +-- clock converter -- clk_out -- flip-flops
 iref -- bias -- a 50 uA reference to the local diode of each block
```

| phase (deg) | code0 (I) | code1 (I+Q) | code2 (Q) | code3 (Q-I) | state |
|---|---|---|---|---|---|
| 0 to 45 | 1 | 1 | 1 | 0 | 0 |
| 45 to 90 | 1 | 1 | 1 | 1 | 1 |
| 90 to 135 | 0 | 1 | 1 | 1 | 2 |
| 135 to 180 | 0 | 0 | 1 | 1 | 3 |
| 180 to 225 | 0 | 0 | 0 | 1 | 4 |
| 225 to 270 | 0 | 0 | 0 | 0 | 5 |
| 270 to 315 | 1 | 0 | 0 | 0 | 6 |
| 315 to 360 | 1 | 1 | 0 | 0 | 7 |

## Results

The figures below are from `signoff run signoff/boophase.toml` and `signoff run signoff/core.toml`
of commit 6dddf07, made on 2026-12-22 (their spec/table.md, rows in the specification's words). The
core (preamplifier, four comparators and clock buffer) is drawn by layout/core.py and simulated as
Magic's extraction with capacitance; the blocks outside it (bias, input buffers, converters,
capture flip-flops) are never drawn and stay schematic. signoff's table therefore marks every
row "on the schematic", and its note names those four blocks as the ones simulated from SPICE. The
mismatch bench alone simulates the core's schematic (see Benches). The verdicts were SIGNOFF OPEN
for boophase, because the rows of the model and the decoder have no bench yet, and SIGNOFF PASS for
the core.

| row | limit | worst | where | range | view |
|---|---|---|---|---|---|
| code errors over one phasor turn at 100 mV, typical | at most 0 | 0 | tt | | extracted core |
| code errors over one phasor turn at 100 mV, every corner | at most 0 | 0 | every corner | 0 to 0 | extracted core |
| phase accuracy at 100 mV, every corner | at most 10 deg | 0 deg | every corner | 0 to 0 | extracted core |
| phase accuracy at 30 mV, typical | at most 10 deg | 0 deg | tt | | extracted core |
| phase accuracy at 600 mV, typical | at most 10 deg | 0 deg | tt | | extracted core |
| phase accuracy at 100 mV, typical (stretch) | at most 6 deg | 0 deg | tt | | extracted core |
| supply power during the phasor turn at 100 mV, typical | at most 30 mW | 28.59 mW | tt | | extracted core |
| worst phase accuracy at 100 mV over 20 mismatch samples, typical | at most 14 deg | 8.9 deg | sample 13 | 2.5 to 8.9 | schematic core |
| the same against 10 deg (project's own stretch row) | at most 10 deg | 8.9 deg | sample 13 | 2.5 to 8.9 | schematic core |
| clock-edge-to-decision skew at 10 mV, every corner | at most 100 ps | 15.1 ps | ss_hot | 7.6 to 15.1 | extracted core |
| wrong decisions at 1 mV after full-scale opposite decisions, slow | at most 0 | 0 | ss_hot, ss_cold | 0 to 0 | extracted core |
| slope of each combined channel at its crossing, 600 mV over 100 mV (project's own stretch row) | at least 0.4 | 0.507 | ff_cold | 0.507 to 0.772 | schematic blocks |
| input-referred offset sigma at the pins, channels 0 to 3 (project's own stretch rows, plan budget) | at most 3.8 mV | 6.54 mV | channel 1 | 3.16, 3.58, 4.43 | schematic blocks |
| core alone: clock-edge-to-decision skew at 10 mV (core configuration) | at most 100 ps | 11.3 ps | ss_hot | 5.5 to 11.3 | extracted core |
| phase accuracy at 59.94 MHz by code density (model) | at most 10 deg | | | | not measured: no model yet |
| model against transistors on phase accuracy | at most 3 deg | | | | not measured: no model yet |
| decoder bench failures, unknown outputs after reset | at most 0 | | | | not measured: no decoder yet |
| decoder setup and hold slack, routing violations | at least 0 ns, at most 0 | | | | not measured: no flow yet |

A phase accuracy of 0 deg means that every sector held exactly 25 of the 200 clocks; the phasor
turn resolves each edge to 0.9 deg. The core passed the kit's KLayout DRC deck and Magic's full
rules with no error, and netgen matched it and each of its three blocks to their schematics. In the
same run the phasor power was 23.7 mW at ss_cold, 24.4 mW at ss_hot and 33.2 mW at ff_cold (1.98 V),
where no limit applies. The decision bench printed capture windows (data edge at the flip-flop input
to the next clk_out edge) of 0.017 ns at ss_hot, 0.309 ns at ss_cold, 0.400 ns at tt and 0.502 ns at
ff_cold before the edge, and at least 1.0 ns after the last one; the setup side is open in
signoff/pending. The planted faults were caught: the -I pair of the Q-I channel wired to +I in
schematic and layout (function_typical), and the comparator inputs exchanged in layout/core.py (LVS
of the core).

Outside CI, on the same commit:

| check | command | result |
|---|---|---|
| phasor at 30 mV and 600 mV at ss_hot, ss_cold and ff_cold, extracted core | `make range` | 0 code errors and 0 deg of phase accuracy in all six runs; 23.7 to 33.2 mW (the power row binds at tt only, but `signoff sim` judges it at every corner asked for, so the command ends with a miss at ff_cold and exits 1) |
| the crossings of the ranges (ss -40 C and ff 125 C at 1.62 V with typical passives, ss -40 C with low and ff 125 C with high passives), schematic core | `make crossings` | phasor at 100 mV: 0 code errors and 0 deg at all four; decision: 0 wrong decisions, skew 5.4 to 8.8 ps; the headroom table and the two plan targets it misses are in doc/crossings.rst |

The mismatch samples were simulated on the extracted core once, in the sign-off run of commit
afda597 (comparator input pair then 32/0.3 um, gain stages at 0.3 mA), and gave a worst PA of 7.3
deg over the 20 samples. They take about 10 CPU minutes a sample there, so CI runs them on the
core's schematic; `make mismatch-extracted` runs them extracted. It was not run on commit 6dddf07.

![The drawn core](doc/core_layout.png)

The core is 218 x 210 um. The eight unit pairs form one common-centroid array in the preamplifier
(units in the order 0 2 4 6 7 5 3 1, each channel's two units symmetric about the centre, with
dummies), its shared loads and gain stages alike in rows; four identical comparators (two mirrored)
sit below it, and the clock buffer at the bottom centre feeds them through an H tree on met3 and
met4 whose four routes are equal in length, width and load by symmetry. The supply rails of each
row run to a vdd strap on the left and a vss strap on the right. Wire resistance is not extracted,
so supply drop along the rails is not simulated.

## Use

Two commands do all set-up on a fresh machine (a Python virtual environment in build/venv) and run
the work:

```
make phasor    # one phasor turn through the whole circuit at tt: figures, code sequence and PA
make test      # the tests of the measures, as .ci/run calls them
```

`make layout` draws the core into build/layout, with KLayout's Python module from the virtual
environment. `make slope`, `make mismatch`, `make offsets` and `make decision` run the other benches at
one corner (`CORNER=ss_hot` and so on), and `make signoff` runs the whole sign-off of one
configuration (`CONFIG=signoff/core.toml` for the core). `make range`, `make crossings` and
`make mismatch-extracted` run the recorded checks that stay outside CI. `bash .ci/run` installs the
system packages, runs the tests, draws the core and then runs `signoff run` on every configuration
in signoff/.

The project needs ngspice 45, the SKY130 kit under PDK_ROOT, Python 3 with numpy, pytest and
klayout, and the sign-off command `signoff`, which judges every row of the specification at
every corner and checks the drawn core with the kit's KLayout deck, Magic and netgen. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items, signoff/pending, which CI prints.

## Benches

| bench | form | what it does | CPU time |
|---|---|---|---|
| phasor | deck with a post step | whole circuit, I and Q at 2.5 MHz, 10 warm-up and 200 counted clocks from a 0.9 deg start phase; code errors, sector widths, PA and supply power from the transient, steps of up to 20 ps | 5.6 min a run, 6 runs |
| slope | deck with a post step | buffers and preamplifier swept in phasor angle at 100 mV and 600 mV; the slope per volt of each combined channel at its crossings, 600 mV over 100 mV | under 1.5 min a corner |
| mismatch | command | buffers, core schematic and converters; for each of the eight crossings a successive-approximation search over +/-25.6 deg with both ends simulated and nine halvings, two clocks a step in one paused and resumed transient; PA from the eight trip angles | 0.9 min a sample, 20 samples |
| offsets | command | a dc sweep of the buffers and preamplifier along each channel's direction, and a trip search of the four comparators alone (from 1.68 kohm sources); each stage's share of every channel's offset at the pins | 8 s a sample, 20 samples |
| decision | command | whole circuit; a trip search for each channel to 0.05 mV, alternating 10 mV steps for the clock-to-decision skew, then [+600 mV, trip - 1 mV, -600 mV, trip + 1 mV] eight times a channel, judged at the capture flip-flops; also the capture setup and hold windows | 13.3 min a corner |
| core_delay | command (core configuration) | the core alone, driven from 405 ohm at vdd - 0.3 V and loaded by converter input pairs; clock-edge-to-decision delay of each channel at 10 mV | under 0.5 min a corner |
| headroom | command (outside CI) | operating point of the whole circuit with 600 mV on I and the clock static in each phase; vds - vdsat of every tail, signal pair and clock pair | seconds |

Every command bench ramps its differential sources in 75 ps (60 ps 10 to 90 %) ahead of the 50 ohm
source resistors. Every bench measures the pin-to-EMF ratio of the termination in the same run,
sets its source EMF from it, and fails a run whose pin amplitude misses its target by more than
2 %. A bench judges only complete results (all eight codes, eight timed crossings, 64 judged
decisions, bracketed searches) and otherwise exits non-zero.

The CPU times above are the wall times of single-thread runs while seven ran at once, in the
sign-off run named under Results, where the decision and phasor benches simulate the extracted core.
That run took 21 min for the rows and 5 min for the planted fault on 7 of the machine's 8 cores,
and the core's configuration 1 min. `bash .ci/run` in a fresh clone of commit 8fe4f01 with shared beside it took 26.7 min of
wall time (123.5 CPU minutes) and gave the same figures, with SIGNOFF OPEN for boophase and
SIGNOFF PASS for the core.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file: input_buffer, preamp, comparator, clock_buffer, cml_to_cmos, capture_ff, bias, and core.sp and boophase.sp above them |
| layout/ | the core script (core.py), the drawing of each block, the shared device helpers, and the script of the layout picture |
| benches/ | the ngspice decks, the command benches, and the configurations of the checks outside CI |
| boophase/ | the measures (measures.py, waveforms.py) and the pieces shared by the command benches |
| signoff/ | the configurations, the locked copy of the specification's limits and the list of open items |
| tests/ | pytest tests of the measures, synthetic cases (tests/cases), and planted faults (tests/faults) |
| doc/ | design review table, design notes, the crossings of the ranges, and the layout picture |

The real-number model, the Johnson-to-binary decoder and its flow, and the datasheet are not built
yet. They stand in signoff/pending with the rows that they serve.
