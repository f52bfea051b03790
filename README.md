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

The figures below are from `signoff run signoff/boophase.toml` of commit 44eb11d, made on
2026-12-22 (its spec/table.md, rows in the specification's words). Every figure comes from the
schematic: the core is not drawn yet, so no extracted netlist is simulated, and the rows that the
specification sets on the extracted core (pa_100mv, skew) are judged on the schematic until then.
The verdict of that run was SIGNOFF OPEN: the rows of the model and the decoder have no bench yet
and stand in signoff/pending.

| row | limit | worst | where | range over corners or samples | status |
|---|---|---|---|---|---|
| code errors over one phasor turn at 100 mV, typical | at most 0 | 0 | tt | 0 to 0 | met, schematic |
| code errors over one phasor turn at 100 mV, every corner | at most 0 | 0 | tt | 0 to 0 | met, schematic |
| phase accuracy at 100 mV, every corner | at most 10 deg | 0 deg | tt | 0 to 0 | met, schematic |
| phase accuracy at 30 mV, typical | at most 10 deg | 0 deg | tt | | met, schematic |
| phase accuracy at 600 mV, typical | at most 10 deg | 0 deg | tt | | met, schematic |
| phase accuracy at 100 mV, typical (stretch) | at most 6 deg | 0 deg | tt | | met, schematic |
| supply power during the phasor turn at 100 mV, typical | at most 30 mW | 27.39 mW | tt | | met, schematic |
| worst phase accuracy at 100 mV over 20 mismatch samples, typical | at most 14 deg | 12.7 deg | sample 4 | 4.2 to 12.7 | met, schematic |
| clock-edge-to-decision skew at 10 mV, every corner | at most 100 ps | 6.6 ps | ss_hot | 2.8 to 6.6 | met, schematic |
| wrong decisions at 1 mV after full-scale opposite decisions, slow | at most 0 | 0 | ss_hot, ss_cold | 0 to 0 | met, schematic |
| slope of each combined channel at its crossing, 600 mV over 100 mV (project's own stretch row) | at least 0.4 | 0.502 | ff_cold | 0.502 to 0.78 | met, schematic |
| phase accuracy at 59.94 MHz by code density (model) | at most 10 deg | | | | not measured: no model yet |
| model against transistors on phase accuracy | at most 3 deg | | | | not measured: no model yet |
| decoder bench failures, unknown outputs after reset | at most 0 | | | | not measured: no decoder yet |
| decoder setup and hold slack, routing violations | at least 0 ns, at most 0 | | | | not measured: no flow yet |

A phase accuracy of 0 deg means that every sector held exactly 25 of the 200 clocks; the phasor turn
resolves each edge to 0.9 deg. In the same run the decision bench printed capture windows (data edge
at the flip-flop input to the next clk_out edge, and from the last clk_out edge to the data edge) of
at least 0.586 ns and 1.024 ns over the four corners, and the phasor power was 22.8 mW at ss_cold,
23.4 mW at ss_hot and 31.7 mW at ff_cold (1.98 V), where no limit applies. The planted fault (the -I
pair of the Q-I channel wired to +I) was caught by the first row with 55 code errors.

## Use

Two commands do all set-up on a fresh machine (a Python virtual environment in build/venv) and run
the work:

```
make phasor    # one phasor turn through the whole circuit at tt: figures, code sequence and PA
make test      # the tests of the phase measures, as .ci/run calls them
```

`make slope`, `make mismatch` and `make decision` run the other benches at one corner
(`CORNER=ss_hot` and so on), and `make signoff` runs the whole sign-off. `bash .ci/run` installs the
system packages, runs the tests and then `signoff run` on every configuration in signoff/.

The project needs ngspice 45, the SKY130 kit under PDK_ROOT, Python 3 with numpy and pytest, and the
sign-off command `signoff`, which judges every row of the specification at every corner. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items, signoff/pending, which CI prints.

## Benches

| bench | form | what it does | CPU time |
|---|---|---|---|
| phasor | deck with a post step | whole circuit, I and Q at 2.5 MHz, 10 warm-up and 200 counted clocks from a 0.9 deg start phase; code errors, sector widths, PA and supply power from the transient | 7.6 min a run, 6 runs |
| slope | deck with a post step | buffers and preamplifier swept in phasor angle at 100 mV and 600 mV; the slope per volt of each combined channel at its crossings, 600 mV over 100 mV | under 2.5 min a corner |
| mismatch | command | buffers, core and converters; for each of the eight crossings a successive-approximation search over +/-25.6 deg with both ends simulated and nine halvings, two clocks a step in one paused and resumed transient; PA from the eight trip angles | 2.7 min a sample, 20 samples |
| decision | command | whole circuit; a trip search for each channel to 0.05 mV, alternating 10 mV steps for the clock-to-decision skew, then [+600 mV, trip - 1 mV, -600 mV, trip + 1 mV] eight times a channel, judged at the capture flip-flops; also the capture setup and hold windows | 4.9 min a corner |

Every bench measures the pin-to-EMF ratio of the termination in the same run, sets its source EMF from
it and prints the pin amplitude that it reached. A bench judges only complete results (all eight
codes, eight timed crossings, 64 judged decisions, bracketed searches) and otherwise exits non-zero.

The CPU times above are the wall times of single-thread runs while eight ran at once, in the run
named under Results. That run took 17 min for the rows and 4 min for the planted fault on the
machine's 8 cores. `bash .ci/run` in a fresh clone of commit 243d19d took 26.5 min of wall time (21.6 min for the rows and
4.5 min for the planted fault, the rest for set-up and the tests), with the same figures.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file: input_buffer, preamp, comparator, clock_buffer, cml_to_cmos, capture_ff, bias, and core.sp and boophase.sp above them |
| benches/ | the ngspice decks and the command benches |
| boophase/ | the phase measures (measures.py, waveforms.py) and the pieces shared by the command benches |
| signoff/ | the configuration, the locked copy of the specification's limits and the list of open items |
| tests/ | pytest tests of the measures, synthetic cases (tests/cases), and planted faults (tests/faults) |
| doc/ | design review table and design notes |

The real-number model, the Johnson-to-binary decoder and its flow, the drawn core and the datasheet
are not built yet. They stand in signoff/pending with the rows that they serve.
