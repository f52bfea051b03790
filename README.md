# boophase

boophase is a 3-bit phase-digitizing ADC for SKY130. It samples a quadrature IF pair (I and Q) at
500 MS/s and gives the phase of the pair as one of eight 45-degree states. Four current-mode channels
form I, I+Q, Q and Q-I by summing the drain currents of two input pairs in one pair of loads, so their
zero crossings fall 45 degrees apart. Four track-and-latch comparators turn the channels into a
four-bit Johnson code, which CML-to-CMOS converters and capture flip-flops deliver on the rising edge
of clk_out, and a decoder (rtl/decoder.sv) turns the code into a 3-bit binary phase with a bubble
flag. The signal path is current-mode logic in 1.8 V nfet_01v8 with res_high_po loads, and every
bias current is mirrored from one bench reference current (iref, 100 uA). A real-number model
(model/boophase_model.sv) takes its parameters from transistor benches of the blocks at each
corner and runs the records that are too long for the transistors. Every analog block is drawn,
and the macro boophase (layout/macro.py) places them with its pins on its edges and an abstract
written by Magic. doc/datasheet.rst is the reference manual of the IP.

```
 i_p,i_n --[50R|50R]-- input buffer I --+-- unit pairs I, I   -- sum -- gain stage -- comparator 0 -- converter -- flip-flop -- code0
                                        +-- unit pairs I, Q   -- sum -- gain stage -- comparator 1 -- converter -- flip-flop -- code1
 q_p,q_n --[50R|50R]-- input buffer Q --+-- unit pairs Q, Q   -- sum -- gain stage -- comparator 2 -- converter -- flip-flop -- code2
                                        +-- unit pairs Q, -I  -- sum -- gain stage -- comparator 3 -- converter -- flip-flop -- code3
                                                                            code[3:0] -- decoder -- phase[2:0], bubble
 clk_p,clk_n --[50R|50R]-- clock stage 1 -- clock stage 2 (level-shifted) -- four comparators
                                        +-- clock converter -- delay line -- clk_out -- flip-flops, decoder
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

The figures below are from `bash .ci/run` on commit 2e78df2 in a fresh clone with shared beside it
(`signoff run` of every configuration in signoff/, their spec/table.md and spec/values.csv, rows in
the specification's words), made on 2026-12-24. signoff/boophase.toml, signoff/core.toml and
signoff/macro.toml ended SIGNOFF PASS; the configurations of the drawn blocks ended SIGNOFF PASS
(input buffer, delay line) or SIGNOFF OPEN (bias, converter, flip-flop, each with its one row open
in signoff/pending). Later commits change documents, the wording of signoff/pending, and the code
in two refactors whose fresh-clone CI run (2a81a16, under the CPU table) gave the same verdicts and
an identical values.csv. The decoder's rows are from the fresh-clone CI run of 347f3a3, where the
flow bench times the decoder against the extracted macro's code and clk_out edges at the slow
Liberty of both temperature ends and the fast one. The decoder is written as its equations since
9ba38de, with the same function; the logic rows held in that run.

The whole macro is drawn (layout/macro.py) and passes the kit's KLayout deck, Magic's rules,
netgen and signoff's LEF check in its own configuration. The whole-circuit benches (phasor,
decision, front_end and agreement) simulate Magic's extraction of the macro with capacitance, and
signoff's table marks their rows "met" with no "on the schematic". The statistical benches
(mismatch, offsets, model_seeds), slope and the model bench simulate schematic blocks (the model
bench with the extracted core among them), as the plan has them for their run time, and signoff's
table marks those rows "on the schematic". The view column says which view each figure comes
from.

| row | limit | worst | where | range | view | run |
|---|---|---|---|---|---|---|
| code errors over one phasor turn at 100 mV, typical | at most 0 | 0 | tt | | extracted macro, decoder RTL | CI, 2e78df2 |
| code errors over one phasor turn at 100 mV, every corner | at most 0 | 0 | every corner | 0 to 0 | extracted macro, decoder RTL | CI, 2e78df2 |
| phase accuracy at 100 mV, every corner | at most 10 deg | 0 deg | every corner | 0 to 0 | extracted macro | CI, 2e78df2 |
| phase accuracy at 30 mV, typical | at most 10 deg | 0 deg | tt | | extracted macro | CI, 2e78df2 |
| phase accuracy at 600 mV, typical | at most 10 deg | 0 deg | tt | | extracted macro | CI, 2e78df2 |
| phase accuracy at 100 mV, typical (stretch) | at most 6 deg | 0 deg | tt | | extracted macro | CI, 2e78df2 |
| supply power during the phasor turn at 100 mV, typical | at most 30 mW | 29.43 mW | tt | | extracted macro | CI, 2e78df2 |
| worst phase accuracy at 100 mV over 20 mismatch samples, typical | at most 14 deg | 7.5 deg | sample 10 | 1.2 to 7.5 | schematic blocks | CI, 2e78df2 |
| the same against 10 deg (project's own stretch row) | at most 10 deg | 7.5 deg | sample 10 | 1.2 to 7.5 | schematic blocks | CI, 2e78df2 |
| the same on the extracted core (outside CI) | none | 8.0 deg | sample 18 | 1.5 to 8.0 | extracted core | `make mismatch-extracted`, 0f0702d (before the front-end repair) |
| worst phase accuracy at 30 mV over the 20 mismatch samples, untrimmed (outside CI) | 10 deg (input range) | 28.8 deg, missed | sample 13 | 6.9 to 28.8, 13 of 20 above 10 | schematic core | `make mismatch-range`, 0f0702d (before the front-end repair) |
| worst phase accuracy at 600 mV over the 20 mismatch samples (outside CI) | 10 deg (input range) | 2.5 deg | | 0.6 to 2.5 | schematic core | `make mismatch-range`, 0f0702d (before the front-end repair) |
| clock-edge-to-decision skew at 10 mV, every corner | at most 100 ps | 12.3 ps | ss_hot | 6.6 to 12.3 | extracted macro | CI, 2e78df2 |
| wrong decisions at 1 mV after full-scale opposite decisions, slow | at most 0 | 0 | ss_hot, ss_cold | 0 to 0 | extracted macro, noiseless | CI, 2e78df2 |
| wrong decisions at 1 mV after full-scale decisions of the same sign, slow (project's own row) | at most 0 | fails at ss_hot on channels 1 and 3: after a full-scale decision the comparator leans against it by about the 1 mV step; 0 at ss_cold (the decision bench's own sequence counts 0 at both) | ss_hot | | extracted macro, noiseless | CI, 2e78df2 |
| front-end residual at the pins at the latching instant after a full-scale step to zero, slow (project's own row, plan budget) | at most 0.3 mV | 0.239 mV | ss_hot | 0.177 to 0.239 | extracted macro | CI, 2e78df2 |
| the same at every corner (stretch) | at most 0.3 mV | 0.239 mV | ss_hot | 0.155 to 0.239 | extracted macro | CI, 2e78df2 |
| phase accuracy at 59.94 MHz by code density, every corner | at most 10 deg | 0.44 deg | ss_hot, ss_cold | 0.18 to 0.44 | model, parameters from schematic blocks around the extracted core | CI, 2e78df2 |
| model against transistors on phase accuracy at 100 mV, typical | at most 3 deg | 0 deg | tt | | model and transistors, both from the extracted macro | CI, 2e78df2 |
| model against the trip angles of the same mismatch sample, three samples (project's own row) | at most 3 deg | 0.6 deg | sample 1 | 0.3 to 0.6 | model and schematic blocks | CI, 2e78df2 |
| failures of the self-checking decoder bench | at most 0 | 0 | | | RTL | CI, 2e78df2 |
| unknown decoder outputs after reset | at most 0 | 0 | | | RTL | CI, 2e78df2 |
| worst setup slack of the routed decoder, slow Liberty at 100 C and -40 C and fast Liberty, code and clk_out from the extracted macro | at least 0 ns | 0.136 ns | slow, -40 C | 0.136 to 0.937 | routed decoder, extracted macro | CI, 347f3a3 |
| the same at the slow Liberty at -40 C alone (project's own row) | at least 0 ns | 0.136 ns | slow, -40 C | | routed decoder, extracted macro | CI, 347f3a3 |
| worst hold slack of the routed decoder, the same corners | at least 0 ns | 0.067 ns | fast | 0.067 to 0.215 | routed decoder, extracted macro | CI, 347f3a3 |
| routing violations of the decoder | at most 0 | 0 | | | routed decoder | CI, 347f3a3 |
| capture setup window (project's own row, plan margin) | at least 0.5 ns | 0.934 ns | ff_cold | 0.934 to 1.164 | extracted macro | CI, 2e78df2 |
| capture hold window (project's own row, plan margin) | at least 0.5 ns | 0.670 ns | ss_cold | 0.670 to 0.849 | extracted macro | CI, 2e78df2 |
| slope of each combined channel at its crossing, 600 mV over 100 mV (project's own stretch row) | at least 0.4 | 0.477 | ff_cold | 0.477 to 0.740 | schematic blocks | CI, 2e78df2 |
| input-referred offset sigma at the pins, channels 0 to 3 (project's own stretch rows, plan budget) | at most 3.8 mV | 3.97 mV, missed | channel 3 | 3.84, 3.95, 2.71, 3.97 | schematic blocks | CI, 2e78df2 |
| core alone: decisions made within a clock period of eight 10 mV steps (core configuration) | at least 8 | 8 | every corner | 8 to 8 | extracted core | CI, 2e78df2 |
| core alone: clock-edge-to-decision skew at 10 mV (core configuration) | at most 100 ps | 10.2 ps | ss_hot | 4.5 to 10.2 | extracted core | CI, 2e78df2 |
| core alone: latch clock rise (20 to 80 %) and fall (80 to 20 %) into the extracted latch lines (project's own rows, plan target) | at most 120 ps | 113.3 ps and 112.4 ps | ss_hot | 80.4 to 113.3 | extracted core | CI, 2e78df2 |
| macro: wrong code bits over the eight sector centres at about 100 mV, three clocks each (macro configuration) | at most 0 | 0 | tt | | extracted macro | CI, 2e78df2 |

Each drawn block has a configuration of its own, with DRC, LVS and one row on its extraction at
the four corners:

| block | size (um) | row | limit | worst | range | result |
|---|---|---|---|---|---|---|
| input buffer | 84.1 x 75.2 | dc differential gain, pins to outputs | 0.7 to 1 (plan) | 0.779 (ff_cold) | 0.779 to 0.821 | met |
| bias | 63.7 x 24.0 | largest error of a mirror output against 50 uA, outputs at 0.75 V | at most 5 % (project's own) | 6.69 % (ff_cold) | 1.28 to 6.69 % | open, signoff/pending |
| converter | 24.8 x 26.5 | delay from the input's crossing to out at vdd/2, driven as a comparator drives it, 8 fF | at most 250 ps (plan) | 264.6 ps (ss_cold) | 219.7 to 264.6 ps (245.7 at ss_hot) | open, signoff/pending |
| delay line | 14.9 x 13.8 | 20-80 % edge of clk_out into four flip-flop clocks and 40 fF | at most 120 ps (project's own) | 107.7 ps (ss_cold) | 62.4 to 107.7 ps | met |
| capture flip-flop | 18.9 x 13.7 | clock to q into 12 fF under a 120 ps 20-80 % clock ramp | at most 200 ps (plan) | 317.5 ps (ss_cold) | 163.7 to 317.5 ps (291.5 at ss_hot) | open, signoff/pending |

The three open rows are the blocks' own targets, missed on their extractions; the whole-circuit
rows that include those blocks (capture windows, decisions, code errors, power) are met on the
extracted macro. Their causes and attempts are in doc/design_notes.rst (Rows of the drawn blocks).

A phase accuracy of 0 deg means that every sector held exactly 25 of the 200 clocks; the phasor
turn resolves each edge to 0.9 deg. In the same run the phasor power was 25.30 mW at ss_hot, 24.40
mW at ss_cold and 34.14 mW at ff_cold (1.98 V), where no limit applies, and 29.42 to 29.47 mW at tt
from 30 to 600 mV.

The wrong-decision rows are judged in noiseless transients. With the model bench's noise estimate
of the same run (the tracking comparator's .noise referred to the pins through each channel's
gain along its direction, schematic blocks around the extracted core: 0.58 to 0.68 mV rms at
ss_hot, 0.45 to 0.47 mV at ss_cold), a decision 1 mV from the trip point is wrong with
probability 4.3 to 7.1 % at ss_hot and 1.4 to 1.8 % at ss_cold, channel by channel (Phi(-1 mV /
sigma)).

The front-end residual is the error of each channel's gain-stage output, referred to the pins, at
the latching instant about 1.75 ns after a step from 600 mV to zero. On the extracted macro it
was 2.18 mV at ss_hot with the input buffer's tails as tuned on the schematic, because the drawn
wiring adds about 200 fF to each tail's drain; the tails' fingers are now 8.45 um in place of 10
(doc/design_notes.rst, The drawn front end). The same run printed the input buffer's overshoot
after those steps as 3.6, 5.8, 6.4 and 0.9 % at tt, ss_hot, ss_cold and ff_cold, and its gain as
0.79 to 0.82 at 10 MHz with 0.08 to 0.71 dB of peaking near 1 GHz.

The planted faults were all caught in the same run. boophase: two code bits exchanged in the
decoder (logic_bench), both degeneration resistors of one unit pair drawn and netlisted 0.753 um
long in place of 7.53 um (pa_59m94_model, through the weights that the model takes from the
extracted core), and the input buffer's tails and diode drawn and netlisted at the schematic's
900/0.9375 and 60/0.9375 um, as if the drawn wiring had not been allowed for
(front_end_residual). The core: the comparator inputs exchanged in layout/core.py (lvs), and the
-I pair of the Q-I channel wired to +I in schematic and layout alike (core_decisions). The macro:
the code pins of channels 2 and 3 labelled on each other's flip-flop (lvs).

Open items (signoff/pending, printed by CI): the offset rows of channels 0, 1 and 3, stretch rows
of the plan's budget that gate nothing, with the attempts in doc/design_notes.rst; the mismatch at
30 mV, which the untrimmed converter misses on 13 of the 20 samples (the offset trim of the plan
is to close it and is not built); and the rows of the bias block, the converter and the
flip-flop above.

Outside CI, on the commits named. None of these was rerun on the drawn macro: they simulated the
schematic blocks with the wire estimates that circuits/boophase.sp then carried, and with the
input buffer's 10 um tail fingers and the delay line's L 0.5 um stages. The checks on commits
before fd69f42 ran with the input buffer and the clock buffer's second stage as they were before
the front-end repair:

| check | command | result |
|---|---|---|
| headroom at the 600 mV peak at the four locked corners, schematic blocks, circuit of commit 429de4d (tail fingers of 8.45 um; the later commits change the delay line only, which the bench's static clock leaves out) | `signoff sim benches/crossings.toml headroom --corner tt,ss_hot,ss_cold,ff_cold` | every tail 0.119 V or more above saturation, the input buffer's 0.135 V at ss_hot and 0.119 V at ss_cold (0.141 and 0.123 V with 10 um fingers); signal pairs 0.102 V or more |
| the front-end residual at the crossings of the ranges (ss -40 C and ff 125 C at 1.62 V with typical passives, ss -40 C with low and ff 125 C with high passives), core schematic, circuit of commit fd69f42 with the front-end bench of commit 4501900 (its ac sweep reaches 100 GHz; the transient and its figures are those of fd69f42) | `make crossings` (its front_end part) | 0.177, 0.043, 0.046 and 0.140 mV against the plan's 0.3 mV; buffer overshoot 11.8, 2.9, 10.1 and 2.6 %; the phasor, decision and headroom parts of the target were not rerun on this circuit, except the headroom bench at the four locked corners (every tail 0.123 V or more above saturation, the input buffer's 0.141 V at ss_hot and 0.123 V at ss_cold) |
| the 20 mismatch samples at 30 mV and 600 mV, tt, core schematic, commit 0f0702d | `make mismatch-range` | 30 mV: 6.9 to 28.8 deg, 13 of 20 samples above 10 deg (10 above 14), so the command ends with misses and exits 1; 600 mV: 0.6 to 2.5 deg; 15 CPU minutes |
| the 20 mismatch samples at 100 mV on the extracted core, tt, commit 0f0702d | `make mismatch-extracted` | 1.5 to 8.0 deg, 20 of 20 within 10 deg; 49 CPU minutes |
| phasor at 30 mV and 600 mV at ss_hot, ss_cold and ff_cold, extracted core, commit 5bd51c5 | `make range` | 0 code errors, 0 decoder differences and 0 deg of phase accuracy in all six runs; 23.85 to 33.46 mW (the power row binds at tt only, but `signoff sim` judges it at every corner asked for, so the command ends with a miss at ff_cold and exits 1) |
| the crossings of the ranges (ss -40 C and ff 125 C at 1.62 V with typical passives, ss -40 C with low and ff 125 C with high passives), core schematic, commit 5bd51c5 | `make crossings` | phasor at 100 mV: 0 code errors and 0 deg at all four, 24.0 to 25.7 mW; decision: 0 wrong decisions, skew 6.1 to 10.4 ps, capture windows of 1.209 ns or more before and 0.559 ns or more after clk_out; headroom: every tail 0.113 V or more above saturation, signal pairs 0.056 V or more; the table is in doc/crossings.rst |
| delays and duty cycle of a data converter and the clock converter at the eight corners of benches/crossings.toml, commit cb56ffc | `make converter` | from the input's crossing, 100 to 184 ps rising and 179 to 249 ps falling for the data converter and 107 to 192 ps and 177 to 248 ps for the clock converter (205, 223, 215 and 212 ps at ss_hot), clock duty cycle 49.9 to 53.5 % |
| the phasor at six amplitudes and the power of each block at tt, commit 5bd51c5 | `make datasheet-runs` | 0 code errors and 0 deg at 30, 50, 100, 200, 400 and 600 mV, 28.79 to 28.85 mW; block powers summing to 28.77 mW; the curves and the power table of doc/datasheet.rst; 30 CPU minutes |

![The drawn core](doc/core_layout.png)

![The drawn macro](doc/macro_layout.png)

The macro is 221.62 x 341.44 um (75,669 um2). layout/macro.py draws every block, places the two
input buffers above the core, the five converters and the delay line below it and the four
flip-flops either side of the bias block at the bottom, and routes between them on met3 drops and
met4 tracks in three channels, with a check that stops it when two nets' top-level shapes come
within 0.3 um. The vss and vdd straps of the core (met2 and met3, 4 um) run the whole height at
both sides, and every row's rails reach them at both ends. Magic writes its abstract,
build/layout/boophase.lef, with the pins as drawn on the macro's edges:

| pin | edge | metal | x of its centre (um) |
|---|---|---|---|
| i_p, i_n, q_p, q_n | top | met3, 0.6 um | 79.01, 80.51, 174.46, 175.96 |
| clk_p, clk_n | top | met4, 0.8 um | 1.40, 2.80 (over the left vss strap) |
| code0 to code3 | bottom | met3, 0.6 um | 28.29, 56.22, 177.23, 205.16 |
| clk_out | bottom | met3, 0.6 um | 64.60 |
| iref | bottom | met3, 0.6 um | 70.41 |
| vss | top and bottom | met3, 4 um | 2.00 and 219.62 |
| vdd | top and bottom | met3, 4 um | 7.00 and 214.62 |

The decoder is not in the macro; the integrator places its routed block beside it on clk_out.

The core is 222 x 159 um. The eight unit pairs form one common-centroid array in the preamplifier
(units in the order 0 2 4 6 7 5 3 1, each channel's two units symmetric about the centre, with
dummies), its shared loads and gain stages alike in rows, and each channel's two sum tracks run
over the same span between two grounded shield tracks. Four identical comparators sit below it,
with the clock buffer in the middle of their row. Comparators 0 and 2 are mirrored, so that each
faces its neighbour across a gap where their clock ports are joined, and a met4 trunk from the
buffer meets each join at its middle: the four clock routes are mirror images, equal in length,
width and load. Every row's rails are 2.8 um of met1, strapped at both ends to a vss and a vdd
strap (met2 and met3) at each side of the core. Wire resistance is not extracted, so supply drop is
not simulated; `python3 layout/rails.py` estimates the static drops of the core from the drawn
rails and the kit's sheet resistances, and `python3 layout/rails.py buffers` those of the input
buffers' load strips on their row's rail (59.5 uV between the two sides of a buffer).

## Use

Two commands do all set-up on a fresh machine (a Python virtual environment in build/venv) and run
the work:

```
make phasor    # one phasor turn through the whole circuit at tt: figures, code sequence and PA
make test      # the tests of the measures, as .ci/run calls them
```

`make layout` draws the macro and each of its blocks into build/layout with KLayout's Python module
from the virtual environment (layout/macro.py), writes the macro's abstract
build/layout/boophase.lef with Magic (layout/lef.tcl), and compiles the decoder for the
whole-circuit runs (build/cosim/decoder.vvp).
`make slope`, `make mismatch`, `make offsets`, `make decision`, `make model`, `make model_seeds` and
`make agreement` run the other benches at one corner (`CORNER=ss_hot` and so on), `make logic` and
`make flow` the decoder's testbenches and its flow, and `make signoff` runs the whole sign-off of one
configuration (`CONFIG=signoff/core.toml` for the core, `CONFIG=signoff/macro.toml` for the macro,
`CONFIG=signoff/input_buffer.toml` and so on for a drawn block). `make range`, `make crossings`,
`make converter`, `make mismatch-range`, `make mismatch-extracted` and `make datasheet-runs` run the
recorded checks that stay outside CI, and `make plots COMMIT=...` draws the datasheet's curves from them (it installs
matplotlib into the virtual environment). `bash .ci/run` installs the system packages, runs the
tests, draws the macro and then runs `signoff run` on every configuration in signoff/.

The project needs ngspice 45 (with its Icarus shim for d_cosim), Icarus Verilog 13, Yosys with
read_slang, OpenROAD and the OpenROAD flow scripts under FLOW_HOME, the SKY130 kit under PDK_ROOT,
Magic (for the macro's abstract), Python 3 with numpy, pytest and klayout, and the sign-off command
`signoff`, which judges every row of the specification at every corner and checks the drawn blocks
and the macro with the kit's KLayout deck, Magic and netgen. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list of open items, signoff/pending, which CI prints.

## Benches

| bench | form | what it does | CPU time |
|---|---|---|---|
| phasor | deck with a post step | whole circuit with the decoder under d_cosim (Icarus), I and Q at 2.5 MHz, 10 warm-up and 200 counted clocks from a 0.9 deg start phase; code errors (with every difference between phase and bubble and the decoding of the code one clock earlier), sector widths, PA and supply power from the transient, KLU and steps of up to 40 ps | 5.9 to 6.8 min a run, 6 runs |
| slope | deck with a post step | buffers and preamplifier swept in phasor angle at 100 mV and 600 mV; the slope per volt of each combined channel at its crossings, 600 mV over 100 mV | 0.1 to 1.5 min a corner |
| mismatch | command | buffers, core schematic and converters at the run's amplitude; for each of the eight crossings a successive-approximation search over +/-25.6 deg with both ends simulated and nine halvings (+/-51.2 deg and ten halvings where 25.6 deg covers less than 20 mV of offset), two clocks a step in one paused and resumed transient with KLU and steps of up to 40 ps; PA from the eight trip angles | 0.3 to 0.4 min a sample, 20 samples |
| offsets | command | a dc sweep of the buffers and preamplifier along each channel's direction, and a trip search of the four comparators alone (from 1.68 kohm sources); each stage's share of every channel's offset at the pins | 0.1 min a sample, 20 samples |
| decision | command | whole circuit, 225 clocks at the slow corners and 128 at the others; trip searches of channels 0 with 2 and 1 with 3 in alternate clocks to 0.05 mV, 10 mV steps a pair at a time for the clock-to-decision skew, then [+600 mV, trip - 1 mV, -600 mV, trip + 1 mV] eight times a channel (each small step after a full-scale step of the opposite sign) and, at the slow corners only, where its row is judged, [+600 mV, trip + 1 mV, -600 mV, trip - 1 mV] eight times a channel (of the same sign), channels 0 and 2 alternating, judged at the capture flip-flops; the capture setup and hold windows from the decisions taken 1 mV or more from the trip point | 5.3 to 8.3 min a corner |
| front_end | command | whole circuit; a step from 600 mV to zero along each channel's direction in both signs (three clocks at full scale, four at zero, each starting 0.35 ns after a sampling edge), each channel's gain-stage output at the latching instant less its value four clocks later, referred to the pins through its small-signal gain from dc points at +/-2 mV; the input buffers' overshoot, and an ac run of the I buffer's gain and of the front end from the pins to gain stage 0 | 3.4 to 3.9 min a corner |
| model | command | whole circuit of schematic blocks around the extracted core: dc sweeps for each channel's gains, a trip search along each channel's direction for its offset, 10 mV steps for its decision delay and its sampling delay (latch clock's falling crossing), and the clk_out delay in one transient; an ac and .noise run with the comparators tracking for the input pole and the noise estimate; then the model in Icarus at 59.94 MHz (491 cycles in 4096 samples, 100 mV) and PA by code density | 1.8 to 2.2 min a corner |
| agreement | command | the model's parameters and the transistor phasor turn at 100 mV, both on the extracted macro, and the model run on the same turn | 9.1 min, tt |
| model_seeds | command | the model bench's parameters and the mismatch bench's eight trip angles in one transient of the same mismatch sample, and the model on a slow turn of 3600 clocks (0.1 deg a clock) | 1.0 min a sample, 3 samples |
| logic | command, no corners | Icarus: tb/decoder_tb.sv (every valid word after every word, every bubble, reset from every state, a turning phasor from the model) and tb/reset_tb.sv (no unknown output at any clock edge after reset) | under 1 s |
| flow | command, no corners | the extracted macro at ss_hot, ss_cold and ff_cold (I and Q at sector centres 180 deg apart in alternate clocks, each code bit into the routed decoder's input cell and 10 fF, clk_out into its clock-tree root and 40 fF) for clk_p to clk_out, clk_out to code and their 20-80 % edges; the stock OpenROAD flow for sky130hd, repaired at the slow Liberty of both temperature ends and the fast one; OpenSTA with each Liberty alone against the macro's edges at the same corner, 5 % derate, propagated clock | 3.5 min |
| core_delay | command (core configuration) | the core alone, driven from 405 ohm at vdd - 0.3 V and loaded by converter input pairs, with the clock converter's input pair and its 10 fF wire estimate on the first clock stage's outputs; the decisions made within a clock period of eight 10 mV steps, each channel's clock-edge-to-decision delay, and the slowest 20-80 % rise and 80-20 % fall of the latch clock (latchp - latchn) over 16 clock periods | 0.5 min a corner |
| macro | deck (macro configuration) | the extracted macro with the pins' 50 ohm sources at about 100 mV, I and Q at the eight sector centres in turn for three clocks each; the code bits read at the end of each sector against the code table | 1.1 min, tt |
| buffer_gain | deck (input buffer configuration) | the extracted buffer from 50 ohm sources at 1.1 V with 50 uA into its diode; dc differential gain | seconds a corner |
| bias | deck (bias configuration) | the extracted bias block with 100 uA into iref and every output held at 0.75 V; the largest output error against 50 uA | seconds a corner |
| cml_to_cmos_delay | deck (converter configuration) | the extracted converter driven by 0.4 mA steered between two 1 kohm loads as the comparator drives it, 8 fF on out; the slower of the rising and falling delays | seconds a corner |
| clock_delay | deck (delay line configuration) | the extracted delay line driven by a 100 ps edge, loaded by four flip-flop clock inverters and 40 fF; the 20-80 % edges of clk_out and the delay | seconds a corner |
| capture_delay | deck (flip-flop configuration) | the extracted flip-flop clocked by a 200 ps ramp (120 ps 20-80 %), q into 12 fF, capturing 0, 1 and 0; the slower clock-to-q, or 1e6 ps where q misses d | seconds a corner |
| headroom | command (outside CI) | operating point of the whole circuit with 600 mV on I and the clock static in each phase; vds - vdsat of every tail, signal pair and clock pair | seconds |
| power | command (outside CI) | the blocks of the whole circuit on separate supplies during a 100 mV phasor, core blocks as schematics; mean power of each block | 1 min |
| converter | deck (outside CI) | bias, clock buffer, four comparators (one deciding alternate 100 mV inputs), a data converter into a flip-flop's D pin, the clock converter into the delay line and four clock pins; each converter's rising and falling delay from its input's crossing, duty cycle, the sampling edge to D, clk_out after clk_p and each converter's supply power | 8 s a corner |

Every command bench ramps its differential sources in 75 ps (60 ps 10 to 90 %) ahead of the 50 ohm
source resistors. Every bench measures the pin-to-EMF ratio of the termination in the same run,
sets its source EMF from it, and fails a run whose pin amplitude misses its target by more than
2 %. A bench judges only complete results (all eight codes, eight timed crossings, 64 judged
decisions, bracketed searches) and otherwise exits non-zero.

The CPU times above are the wall times of single-thread runs while up to seven others ran at once,
in the fresh-clone CI run of commit 2e78df2 on the machine's 8 cores, where the phasor, decision,
front-end and agreement benches simulate the extracted macro (2,227 transistors, against 1,234 in
the extracted core, because the extraction lists every finger as a device). The time-outs in
signoff/ are at least three times the longest run on a loaded machine: the working runs of commit
429de4d with eleven runs sharing the 8 cores took up to 14.2 min (decision, against 45), 10.4 min
(phasor, against 35), 13.5 min (agreement, against 45) and 4.6 min (front_end, against 20); in CI
the model bench took 2.2 min against 30, model_seeds 1.0 against 15, mismatch 0.4 against 20,
flow 3.5 against 30 (CI run of 347f3a3), core_delay 0.5 against 5, and the macro bench 1.1 min against 10.

| run | wall time | CPU time (user and system) |
|---|---|---|
| `bash .ci/run` in a fresh clone of commit 2e78df2, shared beside it, 8 cores, `/usr/bin/time -v` | 25.7 min | 135.9 min (8,051 s user, 102 s system); exit 0 |
| `bash .ci/run` in a fresh clone of commit ad4c152 (documents since 2e78df2), the same way | 30.2 min | 156.0 min (9,241 s user, 117 s system); exit 0, the same verdicts, boophase's values.csv identical to 2e78df2's |
| `bash .ci/run` in a fresh clone of commit 9ba38de (the flow bench on the extracted macro, the decoder mended), shared beside it, 8 cores, `/usr/bin/time -v` | 35.3 min | 181.4 min (10,743 s user, 140 s system); exit 0, every configuration PASS or OPEN as before, boophase's rows as 2e78df2's but for the decoder's |
| `bash .ci/run` in a fresh clone of commit 347f3a3 (the drawing made once, the flow bench's macro runs a clock shorter), the same way | 34.5 min | 181.6 min (10,755 s user, 140 s system); exit 0, the same verdicts, boophase's values.csv identical to 9ba38de's; 1.6 CPU minutes over the 180 of a two-core machine, open in signoff/pending |
| `bash .ci/run` in a fresh clone of commit 2a81a16 (two refactors that leave the drawn GDS and the benches' outputs unchanged), the same way | 32.5 min | 171.1 min (10,140 s user, 127 s system); exit 0, the same verdicts, boophase's values.csv identical to 2e78df2's; the phasor runs took up to 9.8 min and decision up to 10.5 min |
| of it (2e78df2), `signoff run signoff/boophase.toml`: rows / planted faults | 17.2 min / 4.1 min | |
| of it (2e78df2), `signoff run signoff/macro.toml`: DRC, LVS and pex / row / planted fault | 0.7 min / 1.1 min / 0.3 min | |
| of it (2e78df2), `signoff run signoff/core.toml`: rows / planted faults | 0.5 min / 0.7 min | |
| `bash .ci/run` in a fresh clone of commit 73a8cb1, with the model bench on the extracted macro and the same-sign decision sequences at every corner, the same way | 37.8 min | 193.9 min (11,524 s user, 119 s system); boophase SIGNOFF FAIL, its buffer fault's patch no longer applying |
| `bash .ci/run` in a fresh clone of commit fd69f42 (extracted core, the other blocks schematic), the same way | 21.2 min | 110.1 min (6,530 s user, 75 s system) |
| `bash .ci/run` in a fresh clone of commit 8e65e64 (before the mismatch and phasor step limits) | 35.3 min | 206 min (12,260 s user, 106 s system) |

The extracted macro made the whole-circuit benches about 1.5 times slower than on the extracted
core, and the first CI run of the macro took 193.9 CPU minutes against the 180 that a two-core
machine finishes in CI's 120 minutes (during that run other simulations shared the machine for
part of the time). The model bench went back to schematic blocks around the extracted core, as
the plan has it for the statistical benches, and the decision bench runs its same-sign sequences,
43 % of its clocks, only at the slow corners where their row is judged; the macro's own row runs
at tt. The same work took 136, 156 and 171 CPU minutes in three fresh-clone runs on this machine,
with no other work on it, so the margin to the 180 minutes is thin; at two runs at a time, 171 CPU
minutes come to about 86 minutes of wall time, inside CI's 120 (an estimate; no run was pinned to
two cores). Every time-out is at least three times the longest run of the slowest of those runs.
The flow bench on the extracted macro added about 2.6 CPU minutes (3.5 min against 0.9), and the
two fresh-clone runs of 9ba38de and 347f3a3 took 181.4 and 181.6 CPU minutes, 1 % over the 180;
at two runs at a time that is about 91 minutes of wall time (an estimate, as above). Drawing the
layout once in place of once a configuration did not show in the second run. The overrun is
open in signoff/pending (ci_cpu_budget).

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file: input_buffer, preamp, comparator, clock_buffer, cml_to_cmos, clock_delay, capture_ff, bias, and core.sp and boophase.sp (the drawn macro's netlist) above them |
| rtl/ | the decoder |
| model/ | the real-number model |
| tb/ | the decoder's testbenches |
| flow/ | the decoder's flow script, its configuration and constraints |
| layout/ | the macro script (boophase.py), which draws every block and places them, the core's assembly (core.py), the drawing of each block, the shared device helpers, the Magic script of the abstract (lef.tcl), the supply drop estimate of the core (rails.py) and the script of the layout pictures |
| benches/ | the ngspice decks, the command benches, the model's Icarus top level, and the configurations of the checks outside CI |
| boophase/ | the measures (measures.py, waveforms.py) and the pieces shared by the command benches |
| signoff/ | the configurations, the locked copy of the specification's limits and the list of open items |
| tests/ | pytest tests of the measures, synthetic cases (tests/cases), and planted faults (tests/faults) |
| doc/ | the datasheet, design review table, design notes, the crossings of the ranges, the curves with their generator (plots.py) and the layout pictures of the core and the macro |
