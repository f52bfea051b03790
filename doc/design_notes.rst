Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and the fix that is in
the circuit or bench now. Figures named as block or device runs come from short ngspice decks run
outside the project while designing (with the kit's models of the named corner), which are not
committed; the others name the sign-off run that made them.

Input buffer pair out of headroom at ss_cold
--------------------------------------------

The 1.1 V input common mode is fixed by the ports. In a device run, nfet_01v8 at L 0.5 um and
10 um carried only 20 uA at ss -40 C with its gate at 1.1 V and its source at 0.3 V, so 0.75 mA a side
would need a pair of about 380 um and, by hand estimate, 1 pF of gate capacitance. The buffer pair
is nfet_01v8_lvt at L 0.5 um, where 80 um carries 0.75 mA with the source at 0.365 V at tt and
0.328 V at ss_cold (operating-point block run of the buffers and preamplifier). The rest of the signal path stays in nfet_01v8, because its gates sit near
vdd - 0.3 V.

Slave kickback flipped 1 mV decisions
-------------------------------------

When the slave latch turns transparent, its output step couples back through the slave input
pair's gate-drain capacitance into the master outputs just as the master starts to regenerate.
In a block run of the clock buffer and four comparators, all eight 1 mV decisions after an opposite full-scale decision were wrong
at tt. Two 4 um devices, each with its gate on a master output and its drain and source on the
opposite slave output, cancel that charge (xm16 and xm17 of the comparator). Their width matters:
6 um and 8 um overcorrect, so the layout must match them to the slave input pair.

Control-language vectors lost between analyses
----------------------------------------------

In ngspice, a vector made with let belongs to the plot that is current, so the pin-to-EMF ratio
taken after the operating point was not found once the dc sweep or transient had started, and
alterparam received an empty value. The benches copy such values into control variables with set,
which outlive the plot. In the same control language ">" redirects output, so comparisons are
written with gt.

Bias currents 30 % low at the slow corners
------------------------------------------

The first bias block mirrored iref into a pfet_01v8 diode of 10/1 um. That diode needed a
source-gate voltage of about 1.5 V at tt, which pulled the nmos mirror below it into triode: every
block received 45 uA instead of 50 uA at tt and 32 uA at ss_cold (block run of the bias), and the
whole circuit drew 15.4 mW at ss_cold against 23.9 mW at tt in the phasor runs of the sign-off run
of commit 2f06d9a. The pmos diode and outputs are now pfet_01v8_lvt at a quarter of the
current density, which gave 49 to 53 uA over the four corners in the same block run.

Phase accuracy over mismatch: tail mismatch through the degeneration
--------------------------------------------------------------------

The first unit pairs and the input buffer had split tails with the degeneration resistor between
the sources. A mismatch between the two tail currents then flows through the degeneration and
appears as input offset, about (delta I / 2) (R + 2 / gm), which for 12 um^2 tails at 0.15 mA is
near 8 mV at the pins by hand estimate. The mismatch bench over the 20 seeds, in the sign-off run of
commit 2f06d9a, gave a worst PA of 21.3 deg, with five samples above 14 deg (schematic). The unit pairs now have one shared tail with 500 ohm from each source to it,
so the tail current carries no offset, and a wider pair (24/0.5 um) for a unit gain of 0.72 (dc
sweep of the buffers and preamplifier at tt), which
also lowers the offset of the gain stage and comparator referred to the pins. The input buffer keeps
its split tail for headroom, with tails of 240/1 um. The sign-off run of commit 44eb11d then gave a
worst PA of 12.7 deg over the same seeds (schematic).

Phase accuracy over mismatch: where the offset came from
--------------------------------------------------------

The sign-off run of commit 8da1195 met pa_mismatch with 12.7 deg against 14, but 7 of its 20
samples exceeded 10 deg. The offsets bench (benches/offsets.py) now splits each channel's
input-referred offset at the pins into the steps of its zero crossing along the chain: input
buffer, unit pairs with the shared loads, gain stage, and the comparator's own trip point found by
successive approximation and divided by the measured gain ahead of it. Because ngspice draws the
mismatch of a sample in the order the instances are expanded, two benches with the same seed do
not see the same devices, so the breakdown is statistical (sigma over the samples), never sample
by sample.

A dc block run outside the project (the buffers and preamplifier swept along each channel's
direction over seeds 1 to 20, on the circuits of commit 8da1195) gave these sigmas at the pins, in
mV for channels 0 to 3: input buffer 9.7, 7.5, 4.9 and 7.9; unit pairs and loads 2.8, 3.2, 3.0 and
3.3; gain stage 1.6, 1.6, 1.3 and 2.0. Repeated with the transistor mismatch switched off, and
then with the resistor mismatch switched off, it showed the input buffer's 405 ohm loads as the
largest single source: at 2.85 um the contact heads of res_high_po vary by 6.3 % over the square
root of the width, about 4.5 ohm a head, and at 0.75 mA each ohm of load mismatch is about 1 mV at
the pins. The same bench on the comparator alone (24 seeds, the comparator of commit 8da1195) gave
8.6 to 11.4 mV at the comparator input, shared by its 1.41 um loads, its 16/0.15 input pair and
its 8/0.15 cross pair in about equal parts.

The fixes, in the circuit now:

- input buffer loads: two 5.73 um strips a side (w 5.73, l 12.99) in place of one 2.85 um strip,
- input buffer tails 480/2 um with a 32/2 um diode (four times the area at the same density),
- unit-pair degeneration and shared loads at 5.73 um, gain-stage loads at 2.85 um,
- comparator master loads at 2.85 um (l 4.59) and cross pair 16/0.3 um, whose longer channel
  also removes the short-channel growth of the threshold mismatch.

The comparator input pair stays at 16/0.15 um, and the gain stages run at 0.45 mA into 1.12 kohm
(see the next two entries). The offsets bench over the 20 samples in the sign-off run of commit
6dddf07 (``signoff run signoff/boophase.toml``, schematic blocks) gave these sigmas at the pins:

.. list-table::
   :header-rows: 1

   * - channel
     - buffer
     - pairs and loads
     - gain stage
     - comparator
     - total (mV)
   * - 0 (I)
     - 2.43
     - 2.06
     - 1.02
     - 1.66
     - 4.43
   * - 1 (I+Q)
     - 2.56
     - 2.95
     - 1.82
     - 2.25
     - 6.54
   * - 2 (Q)
     - 1.92
     - 2.25
     - 0.91
     - 1.54
     - 3.58
   * - 3 (Q-I)
     - 1.75
     - 2.31
     - 1.82
     - 2.20
     - 3.16

The comparator's own offset is 5.4 to 5.9 mV sigma at its input, and the gain from the pins to
the comparator is 3.6 for channels 0 and 2 and 2.5 for the combined channels 1 and 3, which see
each unit pair through cos 45 deg. Channel 1's total is raised by one sample near 17 mV. The same
run gave a worst trip-angle PA of 8.9 deg (sample 13) over the 20 samples, against 12.7 deg before.
Channels 0 and 1 still exceed the plan's 3.8 mV budget, which stands in signoff/pending.

Four attempts were recorded against the 10 deg margin row (pa_mismatch_margin), all on the
schematic:

1. the resistor and buffer-tail changes with the gain-stage pair doubled to 80/0.5 um: worst PA 9.8
   deg (sample 7), but every 1 mV decision after a full-scale one was wrong at ss_hot,
2. the same with the comparator input pair at 32/0.3 um as well: comparator offset 3.0 to 3.6 mV
   sigma at its input, still 64 wrong decisions at ss_hot,
3. the gain-stage pair back at 40/0.5 um: worst PA 7.2 deg (sample 13) and 0 wrong decisions at
   ss_hot and ss_cold on the schematic, but 64 wrong decisions at both on the extracted core,
4. the comparator input pair back at 16/0.15 um and the gain stages at 0.45 mA: worst PA 8.9 deg
   and 0 wrong decisions on the extracted core, the circuit now.

Doubled gain-stage pair broke the 1 mV decisions
------------------------------------------------

With the gain-stage pair at 80/0.5 um, the decision bench at ss_hot counted 64 wrong decisions of
64: each 1 mV decision repeated the full-scale decision before it. Runs at ss_hot that reverted
one change at a time (the buffer loads, the buffer tails, the comparator, the gain stage) showed
that only the gain stage mattered. Its doubled gate capacitance on the 838 ohm sum nodes, with
the Miller capacitance of a stage that saturates on a 600 mV step, leaves the sum nodes short of
settling 1.65 ns after the step. The pair is back at 40/0.5 um, drawn as eight 5 um fingers.

Extracted wiring broke the 1 mV decisions of the combined channels
------------------------------------------------------------------

The first sign-off run on the extracted core (commit afda597) counted 64 wrong decisions at ss_hot
and ss_cold. Schematic runs at ss_hot with 40 fF added on each sum node, or 25 fF on each
gain-stage output (the drawn core has 35 to 39 fF and about 30 fF there), gave 32 wrong decisions:
channels 1 and 3, whose gain is 0.7 of the others', repeated every full-scale decision, and
channels 0 and 2 decided right. A faster gain stage alone (0.45 mA into 1.12 kohm, two thirds of
the output time constant at the same swing) still gave 32. Returning the comparator input pair
from 32/0.3 to 16/0.15 um, a quarter of the gate area on the gain-stage outputs, gave 0 with the
added capacitance, and 0 at ss_hot and ss_cold on the extracted core in the sign-off run of commit
6dddf07. Both changes are kept: the gain stages cost 1.1 mW more at tt.

Ideal steps in the command benches
----------------------------------

The command benches stepped their sources with ``alter ... dc``, so each step's edge was set only
by the 50 ohm source and the pin capacitance. Each differential EMF now ramps linearly in 75 ps
(60 ps 10 to 90 %) from its last level to the new one, through a behavioural source ahead of the
50 ohm source resistors, starting at the time the search pauses. The first version kept the
levels in vectors made with let, which belong to the plot of the operating point and are lost
once the transient starts; they are control variables now, as for the pin-to-EMF ratio.

Core assembly
-------------

Two faults of the first core assembly were found by the core's LVS. The preamplifier bias and the
inner comparators' bias routes ran over the clock buffer's latch ports, whose via stacks reach
met3, and shorted them. The preamplifier bias now runs down the core's centre line over the
middle of the buffer, which has no met3, clear of the latch ports and their via stacks at its two
ends. The supply rails ran to their straps without vias, because the via loop sat outside the
loop over the rails, so each block's loads formed a net of their own.

Capture edge at the slow corner
-------------------------------

On the extracted core the 1 mV decisions at ss_hot regenerate slowly: their data edges reached
the capture flip-flops up to 1.41 ns after the sampling (falling) clock edge, while clk_out rose
1.33 ns after it, one converter delay after the rising edge of clk_p. The sign-off run of commit
6dddf07 printed a setup window of 0.017 ns and a hold window of 0.008 ns there, so the latest
edges straddled clk_out and were caught only through the flip-flops' own clock inverters.
Ordinary decisions arrive 0.44 to 0.55 ns after the falling edge, so the data window runs from
1.41 ns to 2.44 ns and its middle lies about 0.6 ns after the old clk_out edge.

A delay line of four static inverters (circuits/clock_delay.sp) now sits between the clock
converter and clk_out: two long-channel stages of 0.84/0.6 and 1.68/0.6 um set the delay, a
minimum stage sharpens the edge and a 4/8 um driver takes the flip-flops and the decoder's clock
tree. A scratch bench of the line alone (not kept) gave 0.59 ns of added delay at ss_hot, 0.55 ns
at ss_cold, 0.40 ns at tt and 0.27 ns at ff_cold. CMOS delay grows at the slow corners as the
comparators' regeneration time does, so the edge follows the window's middle over the corners.
In the sign-off run of commit db6052c clk_out rose 0.609 ns after clk_p at tt, 0.894 ns at
ss_hot, 0.825 ns at ss_cold and 0.424 ns at ff_cold (model bench). The decision bench on the
extracted core at ss_hot first gave 0.512 ns of setup and 0.524 ns of hold, and with the input
buffer change below the sign-off run of commit db6052c gave 0.691 to 1.164 ns of setup and 0.533
to 0.824 ns of hold over the four corners. The faster 1 mV decisions had moved the window's
middle earlier: ``make crossings`` on that commit gave hold windows of 0.469 ns at ss -40 C with
typical passives and 0.463 ns with low passives (schematic core), under the plan's 0.5 ns with
no decision lost. The slow stages were therefore shortened to L 0.5 um, which takes the added
delay to 0.48 ns at ss_hot, 0.45 ns at ss_cold, 0.32 ns at tt and 0.22 ns at ff_cold in the same
scratch bench. In the CI run of commit 1475bcf clk_out rose 0.535 ns after clk_p at tt, 0.783 ns at
ss_hot, 0.726 ns at ss_cold and 0.374 ns at ff_cold, and the windows were 0.617 to 1.065 ns before
and 0.645 to 0.873 ns after clk_out; the crossings gave 0.801 and 0.561 ns or more. The rows
capture_setup and capture_hold (0.5 ns, every corner) keep the windows at the locked corners, and
``make crossings`` outside them.

Input buffer tail headroom at the 600 mV peak
---------------------------------------------

At the 600 mV peak the input buffer's low-side tail had no margin above its saturation voltage
(0.000 V at ss_hot, headroom bench of benches/crossings.toml). The low side's source sits one
gate-source voltage below the low input, 0.3 V under the common mode, and the tail needs its
saturation voltage plus the plan's 0.1 V. Four attempts were run with the headroom bench at the
four locked corners, on a scratch copy of the project (least margin of the low-side tail, V; the
kept sizes gave the same figures in ``make crossings`` on commit db6052c):

.. list-table::
   :header-rows: 1

   * - attempt
     - ss_hot
     - ss_cold
     - tt
     - ff_cold
   * - tails 480/2 um, pair 80/0.5 um (before)
     - 0.000
     - 0.034
     - 0.046
     - 0.088
   * - tails 960/2 um and the diode alike
     - 0.042
     - 0.061
     - 0.081
     - 0.117
   * - tails 1920/2 um and the diode alike
     - 0.072
     - 0.080
     - 0.105
     - 0.138
   * - tails 960/2 um, pair 160/0.5 um
     - 0.089
     - 0.093
     - 0.120
     - 0.152
   * - tails 1920/2 um, pair 160/0.5 um (kept)
     - 0.120
     - 0.113
     - 0.145
     - 0.173

The tails' saturation voltage falls with the square root of their width, and the wider pair
holds the high side's source up, which sets the low side's source through the degeneration
resistor once the pair is steered far. The kept sizes quadruple the tails' gate area and double
the pair's, so their offset falls too: the offsets bench at tt gave channel sigmas of 3.90, 5.90,
3.11 and 2.78 mV against 4.43, 6.54, 3.58 and 3.16 mV. The larger source capacitance did not slow
the 1 mV decisions: the decision bench at ss_hot on the extracted core gave no wrong decision and
a setup window of 0.819 ns against 0.512 ns with the old buffer, as in the sign-off run of commit
db6052c, where the offsets bench gave the sigmas above.

Model bench
-----------

Two faults of the first model bench were found before its first recorded run. Icarus compares a
string variable wrongly in a case statement, so every parameter of the file went to one array;
the file is now a plain table of numbers read with $fscanf. The noise estimate took the square
root of ngspice's onoise_total, which is already an rms voltage (a 1 kohm and 1 pF test gives
64 uV, the kT/C value), so the first noise figure was 16 times too large.

Supply rails of the core
------------------------

The first drawn core strapped vdd only at its left edge and vss only at its right, on 1.6 um met1
rails that carry the preamplifier's 4.2 mA, about 35 mV from end to end by hand estimate. The two
units of a combined channel carry different inputs (I and Q), so a linear gradient along the
unit-pair array changes their weights, which common-centroid placement cannot cancel, and rotates
the I+Q and Q-I crossings on every die (estimated at 1.5 deg at 100 mV and 5 deg at 30 mV). The
extraction holds capacitance only, so no row saw it.

Every row's rails are now 2.8 um of met1 (3 um rails break the kit's wide-metal spacing rule),
and each runs at both sides of the core to a 4 um vss strap and a 4 um vdd strap of met2 and met3.
The clock buffer's vdd rail hangs from the comparator row's by a 2.8 um strap at each end, and the
comparator's tail rows reach vss on both sides of its tap ring (they did on one side only, about
2.6 mV of rise at the top rows).

The static drop is a hand estimate, made by nodal analysis of the drawn rails, straps, links and
via arrays in layout/rails.py (``python3 layout/rails.py``), with each tail and load as a point
tap where it meets its rail. Sheet and cut resistances are the largest of Magic's technology file
for sky130A: 145 mohm/sq for met1 and met2, 56 mohm/sq for met3, and 15 ohm a via cut (8 ohm for
via2). The currents are the static ones at balance from the drawn mirror ratios with 50 uA into
each block's diode: unit tails 0.3 mA, shared loads 0.3 mA a side, gain-stage tails 0.45 mA,
comparator tails 1.0 mA, clock stages 0.6 and 1.67 mA. With the straps held at the supply
(figures of the drawing after the clock buffer's re-size below):

.. list-table::
   :header-rows: 1

   * - quantity
     - worst
     - where
   * - difference between the two tails of one channel
     - 19 uV
     - channel 0
   * - difference between the two loads of one pair
     - 0.41 mV
     - master loads of comparator 3
   * - the same for the shared loads and the gain-stage loads
     - 0.29 mV and 0.32 mV
     - channels 0 and 3
   * - largest drop from the straps to the middle of a row
     - 14.6 mV
     - clock buffer vdd rail (preamplifier 12.9 mV vdd, 9.0 mV vss)

Each channel's two units sit symmetrically about the array's centre and the rails are fed from
both ends, so the tails of one channel see almost the same rise; the residue comes from the gain
stages, which are repeated rather than mirrored. Straps fed only at their foot add up to 5.6 mV
common to a row and leave the differences unchanged. The shared loads' 0.29 mV on channels 0 and
3 is a systematic offset of about 0.3 mV at the pins (the gain from the pins to the sum node
is 1.08 for channel 0 and 0.82 for channel 3, from the model bench's weights), under the plan's 1 mV.

Decision bench past its time-out
--------------------------------

``bash .ci/run`` in a fresh clone of commit 387889d ended SIGNOFF FAIL: the decision bench had not
finished within its 20 minute time-out at tt, ss_cold and ff_cold, and run beside seven other
single-thread runs it took 17.4 minutes at tt. Its transient ran 231 clocks at 10 ps steps (the
command benches gave ngspice no maximum step, so it capped the step at the print step), and the
extracted core holds 1,167 transistors, because every finger of a drawn device is extracted as a
device of its own, against about a hundred multi-finger devices in the schematic core. A step of
the whole circuit cost about 40 ms with ngspice's default solver.

The bench now takes 128 clocks. The trip searches run as two pairs of channels, 0 with 2 (which
see only I and only Q) and 1 with 3 (which lie at right angles), and the pairs take alternate
one-clock steps, so each search still reads its decision at the capture flip-flops two clocks
after setting its input (22 clocks against 88). The 10 mV steps are taken a pair at a time (6
against 12). In the sequences channels 0 and 2 alternate, each deciding at 1 mV while the other
takes its full-scale step on its own buffer (33 clocks against 64). Channels 1 and 3 keep their
sequences one after the other, because a full-scale step along one puts the other at its 600 mV
crossing, where compression ahead of the sum lowers its slope and its trip point moves. The
transient uses the KLU solver and steps of up to 40 ps.

Each change was checked against the one before at tt with ``signoff sim signoff/boophase.toml
decision``, in scratch copies that differed only in the named setting:

.. list-table::
   :header-rows: 1

   * - change
     - figures
     - CPU minutes at tt
   * - pairs searched together in two-clock steps, 10 ps against 20 ps steps
     - same trip points, delays within 1 ps, skew 9.9 ps in both
     - 18.2 and 11.6
   * - alternate one-clock searches, KLU against the default solver (commit 498d9f3)
     - identical output
     - 7.6 and 10.0
   * - 40 ps against 20 ps steps (tt and ss_hot)
     - trip points within one search step (0.05 mV), delays within 2 ps, skew 0.3 ps lower,
       capture windows within 7 ps, the same 64 decisions
     - 5.3 and 8.3

Steps of 50 and 100 ps took 8.7 and 8.6 minutes in the two-clock version, so the step size is no
longer the cost past 40 ps. The alternate searches moved the trip points at tt by up to 0.15 mV
from the two-clock searches (-0.075, -0.075, +0.025 and -0.125 mV against +0.025, -0.225, +0.025
and -0.275 mV), because each decision now follows one taken on the other pair's input; the
comparator remembers its last decision at about the 0.1 mV level. The times above were taken
in scratch runs beside other work on the machine, and the final bench gave 5.5 to 6.5 CPU minutes
a corner there with its four corners run at once, over the plan's 4. In the fresh-clone CI runs of commits
5bd51c5 and 33a8b22, with no other work on the machine, the four decision runs took 2.9 to 3.5
and 4.0 to 4.7 minutes each as single-thread runs beside the rest of the sign-off, about the
plan's 4 CPU minutes a corner.

Capture windows set by channels at their trip point
---------------------------------------------------

The first run of the shortened bench gave a capture setup window of 0.302 ns at ss_hot. The
latest data edge was channel 3's, 1.5 ns after its sampling edge, while channel 1 took its
-600 mV steps, which leave channel 3 at its trip point. The windows counted every data edge
after the searches, and a channel that close to its trip point regenerates for as long as it
likes, so no window can hold for it and the figure depended on where the other channels' steps
happened to leave it. The decisions that the bench drives, 1 mV or more from the trip point, reach
the flip-flops 0.47 to 0.51 ns after their sampling edge in these runs. The slower edges behind
the windows near 0.6 ns of earlier sign-off runs were most likely of channels near their trip
point, but the waveforms of those runs were not kept, so this was not checked.

The windows now count only the data edges of decisions taken with the channel 1 mV or more from
its trip point at the pins (the 64 judged decisions, the 10 mV steps, the full-scale steps and
the other channels' decisions that those steps drive). The bench prints how many edges it leaves
out and exits non-zero if fewer edges count than it judged decisions. The rows capture_setup and
capture_hold keep their 0.5 ns. With the fast 1 mV decisions of the present circuit, clk_out now
sits about 0.3 ns after the middle of the data window, where the delay line, sized for 1 mV
decisions that took up to 1.41 ns, placed it.

Step limits of the mismatch and phasor benches
----------------------------------------------

The fresh-clone CI run of commit 8e65e64 passed the boophase configuration but used 206 CPU
minutes (12,260 s user and 106 s system by ``/usr/bin/time``) in 35.3 minutes of wall time, over
the plan's 180 and 30. The six phasor runs took 68 minutes and the 20 mismatch samples 44. The
mismatch bench opened its transient with no maximum step, so ngspice capped every step at the
10 ps print step. With KLU and steps of up to 40 ps, as in the decision bench, a scratch copy of
the same commit run over the 20 samples at 100 mV gave every trip angle within 0.1 deg of the
sign-off run, the same worst PA (8.2 deg), in 12.1 CPU minutes against 43.7. The phasor deck
already used KLU at 20 ps steps; at 40 ps (``signoff sim signoff/boophase.toml phasor --corner
tt`` on two scratch copies of commit 8e65e64 differing only in the step) the three amplitudes
gave identical phase-state records and power within 0.03 % (28.795 against 28.788 mW at 100 mV),
in 12.1 CPU minutes against 17.2.

A planted fault that left its row without a value
-------------------------------------------------

The core's planted fault q_minus_i_sign wires the -I pair of channel 3 to +I, so the channel forms
Q+I. It was aimed at core_skew, and in the CI run of commit 8e65e64 it was not counted: a step
along channel 3's own direction gives Q+I no input, so channel 3 never decided, its measures found
no crossing, ngspice printed errors and the delay bench exited 1. signoff counts a fault only
where an item goes from pass to fail, and a row with no value is neither. The delay bench now
looks for each decision up to the next sampling edge, reads a measure that finds no crossing as a
decision not made (every other ngspice error still fails the run), prints the number of decisions
made, and prints no skew when one is missing. The core's row core_decisions asks for all eight. In
a scratch copy of commit 8e65e64 with the fault and the new bench, ``signoff sim signoff/core.toml
core_delay --corner tt`` gave 6 decisions (channel 3's rising and falling ones missing); without
the fault it gave 8 and a skew of 7.3 ps.

Converter tail out of saturation
--------------------------------

The headroom bench put the converters' tails 0.061 V below saturation at ss_hot, while the
converter's comments claimed headroom at ss. While the gain node is low the tail sits one
gate-source voltage below the low input, a comparator swing (0.4 to 0.48 V) under vdd. The tail
and its diode are now eight times wider at the same 4 um fingers and 0.25 mA (160/0.5 and 32/0.5
um), and the pair is 3/0.15 um: a narrower pair pulls the tail lower, and a wider one leaves the
mirror-side device unsaturated at ss_cold, which the 12/0.35 um mirror (was 8/0.35) holds up. The
first inverter's pull-up is 7 um (was 4) to raise its trip point and win back part of the slower
falling edge. Every converter tail now keeps 0.121 V or more above vdsat over the eight corners of
benches/crossings.toml (headroom bench on commit cb56ffc, doc/crossings.rst). In the converter bench
(``make converter``) rising edges are about 10 ps slower and falling edges 20 to 42 ps slower
(worst at ss_cold), and the clock converter's duty cycle moves by under 0.5 point.

The gain-side device of the pair still leaves saturation while it holds the gain node low, by
0.15 to 0.26 V. The gain node's only pull-up is m6, which copies m3's current, so at dc m4 carries
no more than m3 and sits in triode with the gain node near the tail. Keeping it saturated needs a
source into the gain node about one threshold below vdd, which lies within 0.1 to 0.2 V of the
first inverter's trip point. A static clamp on the gain node (244 to 316 ps at ss_hot and up to
0.3 mA at ff_cold), a clamp switched on after the output edge (238 and 260 ps at ss_hot, no margin
at ff_cold) and a symmetric load with an NMOS mirror (230 to 280 ps at tt) all reached the margin
but broke the delay, in scratch copies of the converter bench. The triode state is the converter's
held output and no row of the plan covers it; the converter pairs' column of the headroom table
shows it.

Front-end memory after a full-scale step
----------------------------------------

With I stepped from +600 mV to +2 mV at the pins on the extracted core at ss_hot, the input
buffer's output swung from +482 mV to -293 mV 0.3 ns after the step, and at the next latching
instant channel 0's gain-stage output still held the sign of the full-scale input, so comparator
0 decided wrong in both signs at ss_hot and ss_cold. decision_1mv did not see it, because each of
its 1 mV steps follows a full-scale step of the opposite sign, to which an overshoot adds
overdrive. The plan's budget is 0.3 mV of error at the pins 1.8 ns after a 600 mV step.

The front-end bench (benches/front_end.py) steps the pins from 600 mV to zero along each channel's
direction in both signs, three clocks at full scale and four at zero, starting 0.35 ns after a
falling clock edge as the decision bench does. It takes each channel's gain-stage output at the
latching instant (the falling crossing of the latch clock) less its value four clocks later, and
refers it to the pins through the channel's small-signal gain from dc points at +/-2 mV. It also
prints the buffer's overshoot after each step and its gain against frequency from an ac run with
the whole circuit as its load. On commit 0822c70 at ss_hot it gave a residual of 15.8 mV (channel
0), a buffer overshoot of 61 % and a buffer gain that peaked 4.9 dB above its low-frequency 0.82
near 1 GHz.

The cause is the buffer's split tail. Each 1920/2 um tail put 1.8 pF of drain junction on its
source (operating point at ss_hot), which bypasses the degeneration resistor above a few hundred
megahertz, so the buffer's gain rose to about gm RL. After a full-scale step the source
capacitance holds the old source voltages, one side of the pair turns off and the other
overdrives. The tails' width was set for headroom at the 600 mV peak, and their length for
matching: at a given saturation voltage the drain capacitance grows with the length, while the
tail-current mismatch, which the degeneration turns into offset, falls with it.

An ac run of the whole front end on the extracted core at ss_hot then showed the remaining slow
pole. With the tails shrunk until the buffer no longer peaked, the sum nodes of the preamplifier
(838 ohm loads, the gain stages' 40/0.5 um gates and 35 to 39 fF of extracted wire) limited the
front end to 0.69 GHz (unit pairs to sum, 0.68 GHz; gain stage, 1.43 GHz), and the residual
stayed near 1 mV. Speeding up the sum nodes would need more unit current (the power row has 1.2
mW left), smaller gain-stage gates (more offset) or lower loads (less gain ahead of the
comparator, more offset at the pins), and a change to the drawn core. The buffer's tail
capacitance is therefore kept on purpose, at the size whose zero lies on the sum nodes' pole, so
that the buffer's small high-frequency lift cancels their slow settling. Both time constants are
res_high_po resistance times capacitance, so they move together over the resistor corners.

Every attempt below was run with ``signoff sim signoff/boophase.toml front_end`` on scratch copies
that differ only in the input buffer, with the extracted core (residual in mV at the pins, largest
over the four channels and eight steps; overshoot of the buffer output). The buffer also took a
240/0.5 um pair, a 2.85/5.4 um degeneration resistor (the gain of 0.8 kept at the 600 mV peak) and
four 5.73/27.25 um load strips a side, chosen in a scratch Monte Carlo run of the buffer alone over
60 seeds at tt, where they keep its own offset at 1.29 mV sigma against 1.30 mV before.

.. list-table::
   :header-rows: 1

   * - tails
     - residual ss_hot
     - residual ss_cold
     - overshoot ss_hot
   * - 1920/2 um (commit 0822c70)
     - 15.8
     - 9.88
     - 61 %
   * - 780/0.8 um
     - 1.37
     - 0.83
     - 1.6 %
   * - 820/0.85 um
     - 0.94
     - 0.56
     - 3.5 %
   * - 860/0.9 um
     - 0.51
     - 0.29
     - 5.6 %
   * - 888/0.925 um
     - 0.275
     - 0.173
     - 7.0 %
   * - 900/0.9375 um
     - 0.276
     - 0.261
     - 7.6 %
   * - 960/1 um
     - 0.94
     - not run
     - 10.7 %
   * - 1060/1.1 um
     - 2.12
     - not run
     - 15.9 %

The clock buffer's second stage was then re-sized (next entry), which moves the latching instant
and the comparators' kickback, and the three best lengths were run again on the re-sized core:

.. list-table::
   :header-rows: 1

   * - tails
     - residual ss_hot
     - residual ss_cold
     - overshoot ss_hot
   * - 888/0.925 um
     - 0.293
     - 0.149
     - 7.0 %
   * - 894/0.93125 um
     - 0.243
     - 0.193
     - 7.3 %
   * - 900/0.9375 um (kept)
     - 0.234
     - 0.239
     - 7.6 %

The kept tails also leave more headroom at the 600 mV peak (0.141 V above saturation at ss_hot
and 0.123 V at ss_cold, against 0.120 and 0.113 V, headroom bench of benches/crossings.toml), and the buffer's lower small-signal
gain (0.80 against 0.82 at ss_hot) raised the slope ratio at 600 mV to 0.476 or more at the four
corners (sign-off run of commit fd69f42), against 0.418. The residual changes by about 1 mV at the pins for 0.1 um of tail length
at ss_hot, and its best value is set by the spread between channels (the I and Q buffers see
different extracted wiring), so the margin to 0.3 mV is small. The drawing of the buffer must
keep wire capacitance on the source nodes small against the 0.85 pF of each tail's drain, and the
front-end bench must be run again on the drawn buffer.

In the offsets bench the buffer's share of each channel's offset fell from 1.99, 2.12, 1.58 and
1.39 mV sigma at the pins to 1.19, 1.19, 1.05 and 1.04 mV (tt, 20 samples; ``signoff sim
signoff/boophase.toml offsets`` on commit 0822c70, and the sign-off run of commit fd69f42). The
two extra load strips a side change the order in which ngspice draws the mismatch of every later
device, so the shares of the preamplifier and comparators are a fresh draw: the channel totals
moved from 3.90, 5.89, 3.11 and 2.78 mV to 3.83, 3.93, 2.69 and 3.96 mV, channel 3 through its
unit pairs and loads (2.15 to 2.94 mV sigma).

Latch clock edges too slow into the extracted load
--------------------------------------------------

The clock buffer's second stage was sized for 30 fF of wire a side, while the drawn core puts 57
to 61 fF of wire on each latch line, 16.6 fF of it between latchp and latchn, which counts twice
for a differential edge. With the eight clock-pair gates that is about 220 fF a side, and at 1.4
mA into 286 ohm the latch clock took 134 ps (20 to 80 % of the differential swing) at ss_hot in
the whole circuit (model bench), against the plan's 120 ps. The core's delay bench read 11 ps less,
because it left the first clock stage without the clock converter's input and its wire estimate;
it now carries both, times both edges over 16 periods, and the core configuration bounds them at
120 ps (rows core_latch_rise and core_latch_fall).

Scratch runs of the core bench at ss_hot on copies of the extracted netlist with the stage's
devices scaled showed that the edge follows the load resistor and the first stage's own edge.
More current alone mostly restores swing, a wider pair slows the first stage, and a lower resistor
alone leaves a 0.33 V swing with 4.3 % leakage in the off clock pair. The kept point was the
first attempt:

.. list-table::
   :header-rows: 1

   * - tail (mA)
     - load (ohm)
     - pair (um)
     - rise and fall at ss_hot (ps)
     - swing at ss_hot (V)
   * - 1.4 (before)
     - 286
     - 16
     - 133.2 and 132.4
     - 0.422
   * - 1.4
     - 240
     - 16
     - 120.7 and 120.3
     - 0.356
   * - 1.4
     - 210
     - 24
     - 110.1 and 109.5
     - 0.329
   * - 1.8
     - 210
     - 20
     - 117.6 and 116.9
     - 0.407
   * - 1.67 (kept)
     - 205
     - 20
     - 113.4 and 112.7
     - 0.373

The second stage now runs at 1.67 mA into 205 ohm loads with a 20 um pair, and a 180 ohm level
shift keeps the clock high level at vdd - 0.3 V at tt. In ``signoff run signoff/core.toml`` on the
re-sized core the edges are 113.3 and 112.4 ps at ss_hot, 95.9 and 95.5 ps at tt, 100.0 and 98.7 ps
at ss_cold and 80.4 and 80.6 ps at ff_cold, and the model bench at ss_hot measured 114.4 and 113.4
ps in the whole circuit. The phasor power at tt rose to 29.30 mW (0.51 mW more), the swing at
ss_hot fell from 0.42 to 0.37 V, and the comparator tails keep 0.135 V or more above saturation at
ss_hot (headroom bench). The decision bench at ss_hot gave no wrong decision, a skew of 11.8 ps
and a hold window of 0.586 ns, which shrank because decisions now come about 12 ps earlier.

A transient operating point that did not converge
-------------------------------------------------

With the repaired input buffer, the model_seeds bench of one mismatch sample did not finish: its
transient's operating point failed dynamic and true gmin stepping and source stepping, fell back
to ngspice's pseudo-transient operating point, and ran for over ten CPU minutes against the
bench's 15 minute time-out (sample 3 with the final buffer, sample 2 with the 888/0.925 um
tails, in the first CI run of this change, which was stopped). The same deck finished in under
two minutes with any of three changes: 1 Tohm from every node to ground (rshunt), a reset ahead
of the transient, or gmin at 1e-13 S. The comparators' latches give the circuit more than one dc
solution, and which sample fails moves with small changes of the netlist. The model bench's deck
(shared by model_seeds and agreement) now carries rshunt=1e12, whose 1 pA per volt is far below
any bias current of the design.

Macro assembly
--------------

layout/macro.py places the drawn blocks around the core and joins them with met3 drops and met4
tracks in three channels: under the core (core to converters, bias to the core), between the
converter row and the flip-flop row (converters to flip-flops, bias to the converters, clk_out),
and above the core (buffers to the core). The first assemblies failed in three ways, each fixed
in the script:

- Two drops of different nets at nearly one x crossed the same stretch of a channel (c0n with c0p,
  clk_out with the bias drop to a converter, ib_clock with ib_comparator2). The script now keeps
  each net's top-level shapes and stops with the names of any two nets that come within 0.3 um on
  one metal, before DRC and LVS are run. Each pair of converter inputs takes its two tracks in the
  order that keeps its drops apart, and the bias block is slid along its row until none of its
  ports shares an x with a port of the converter row or a core port.
- The macro's straps were drawn over the core's own, with a second array of cuts, which gave
  15,920 via2 spacing errors; they now stop at the core's edges. Two drops 0.2 um apart on one
  track gave overlapping via3 arrays; drops closer than a cut array share one array.
- A full met1 fill from a shorter block's vdd rail up to its row's rail made the rail wider than
  3 um, so the block's own met1 within 0.28 um of the rail broke the wide-metal spacing rule. The
  rail now hangs from the row's by a 1 um strap at each end.

Each row's rails run from strap to strap, fed at both ends. For the input buffers' loads,
``python3 layout/rails.py buffers`` solves the buffer row's 2.8 um met1 vdd rail (145 mohm/sq)
with each load strip drawing its 0.19 mA at its drawn place and the straps held at the supply:
the mean drop at a buffer's outp strips and at its outn strips differ by 59.5 uV (3.13 and 3.19
mV, 4.37 mV at most), because each side's four strips are placed p n n p in both groups. The
buffers' tails share their rows in common centroid and were not estimated, nor were the rails of
the converter and flip-flop rows, whose blocks carry 0.25 mA or less.

The macro's own bench first reported 7 wrong code bits at every corner: its sector source stepped
to sector 1 at the first step time, so each sector was read against the code of the one before.
The source now holds sector 0 for the first three clocks, and the bench reads 0 wrong bits.

netgen matched the assembled macro to circuits/boophase.sp on its first run. The macro's estimated
wire loads are gone from circuits/boophase.sp: the whole-circuit benches simulate the extracted
macro. There the buffer outputs carry 116 to 123 fF of wire (36 fF of it inside the core), the
comparator outputs 24 fF, clk_out 48 fF and each clock input 97 fF, against estimates of 20, 10,
40 and 0 fF.

The drawn front end
-------------------

The drawn input buffer puts 197 fF (sp) and 211 fF (sn) of wire on the tails' drains, next to
their own 352 fF of junction at ss_hot, and 73 to 80 fF on each output. Most of it belongs to the
rows themselves: 54 to 65 fF couples each source node to the tails' gate bars (ibias), and about
25 fF to the pair's drain columns. With the tails as tuned on the schematic (900 um of 10 um
fingers), the front-end bench on the extracted macro at ss_hot gave a residual of 2.18 mV, a
buffer overshoot of 12.4 % and 64 wrong same-sign 1 mV decisions: the source capacitance had
moved the buffer's zero below the sum nodes' pole.

The tails' fingers were narrowed at a constant 90 fingers and 15:1 against the diode, so that the
current stays 0.75 mA a side. Each point below is ``signoff sim signoff/boophase.toml front_end``
on the extracted macro (residual at the pins, worst of the 32 cases):

.. list-table::
   :header-rows: 1

   * - finger (um)
     - tail width (um)
     - ss_hot (mV)
     - ss_cold (mV)
     - buffer overshoot at ss_hot (%)
   * - 10 (schematic's)
     - 900
     - 2.18
     -
     - 12.4
   * - 8.8
     - 792
     - 0.66
     -
     - 7.2
   * - 8.6
     - 774
     - 0.42
     -
     - 6.4
   * - 8.5
     - 765
     - 0.30
     - 0.22
     - 6.0
   * - 8.45 (kept)
     - 760.5
     - 0.24
     - 0.18
     - 5.8
   * - 8.4
     - 756
     - 0.29
     -
     - 5.5
   * - 8.2
     - 738
     - 0.47
     -
     - 4.7
   * - 7.5
     - 675
     - 1.28
     -
     - 1.9
   * - 6.67
     - 600
     - 2.28
     -
     - 0
   * - 5.83
     - 525
     - 3.25
     -
     - 0

Below 8.45 um the residual keeps the sign of the full-scale input and above it takes the opposite
sign. It does not reach zero: the I and Q buffers feed the core through different routes and
units, and at 8.45 um channel 2 (Q alone) still leaves 0.2 to 0.3 mV while channel 0 (I alone)
leaves 0.02 mV. At 8.45 um the residual is 0.227 (tt), 0.240 (ss_hot), 0.175 (ss_cold) and 0.155
mV (ff_cold), against 0.234 and 0.239 mV at ss_hot and ss_cold for the schematic buffer with the
extracted core. At the 600 mV peak the narrower tails keep 0.135 V above saturation at ss_hot and
0.119 V at ss_cold (``signoff sim benches/crossings.toml headroom`` at the four locked corners,
schematic blocks), against 0.141 and 0.123 V with the 10 um fingers.

Capture edge on the drawn macro
-------------------------------

On the extracted macro clk_out rose about 0.29 ns later than on the extracted core with schematic
blocks and wire estimates. The delay line alone took 0.805 ns at ss_hot drawn against 0.579 ns on
its schematic: its two slow stages (L 0.5 um) are the most sensitive to their wiring, and the
clock converter and clk_out (48 fF of wire against the 40 fF estimated) added the rest. The
decision bench at ss_hot then read a code 53 ps after it switched and lost its trip-search
bracket, and with the slow stages at L 0.35 um the hold window was 0.514 ns at ss_hot and 0.499 ns
at ss_cold, against the plan's 0.5 ns. Drawn, the line gives (``signoff sim
signoff/clock_delay.toml clock_delay``, ss_hot and ff_cold):

.. list-table::
   :header-rows: 1

   * - slow stages' L (um)
     - delay at ss_hot (ns)
     - delay at ff_cold (ns)
   * - 0.5 (schematic's)
     - 0.805
     - 0.42
   * - 0.4
     - 0.654
     - 0.353
   * - 0.35
     - 0.585
     - 0.321
   * - 0.25
     - 0.461
     - 0.263
   * - 0.2 (kept)
     - 0.406
     - 0.235

At L 0.2 um the windows on the extracted macro are 0.934 to 1.164 ns before clk_out and 0.670 to
0.849 ns after it over the four corners (CI run of 2e78df2), and the line's clk_out edge is 108 ps
(20 to 80 %) at ss_cold, inside its own row's 120 ps.

Rows of the drawn blocks
------------------------

Each drawn block has a configuration of its own with one row on the extracted block. Three of the
rows are missed and stay open in signoff/pending; the whole-circuit rows that depend on these
blocks are met on the extracted macro.

- The flip-flop's clock-to-output time (plan: under 200 ps at ss_hot), with q into 12 fF and clk
  driven by the 120 ps (20 to 80 %) ramp that bounds clk_out in the delay line's own row, is 291.5
  ps at ss_hot and 317.5 ps at ss_cold (CI run of 2e78df2); the schematic gives 207.6 and 216.2 ps
  under the same ramp, and 185 and 191 ps under a 100 ps ramp. Three drawings were tried: device rows from the shared helper
  (343 ps at ss_cold under the 100 ps ramp), a dense n-under-p drawing with a met2 channel (291 ps),
  and that drawing with its pass-gate wires apart and the track spacing changed (a few ps). With
  every extracted capacitance removed the drawn devices give 193 ps, so most of the loss is the
  devices' own contact and gate coupling on minimum devices. A resizing of the second clock
  inverter (1.2/2.4 um), the master's output inverter (3/6 um), the slave gate (4/4 um) and the
  output buffer (4/8 um) gained only 12 to 15 ps on the schematic at ss_hot and ss_cold, because
  the clock inverter's input ramp sets most of the delay, and was not kept. The decoder
  samples the code a clock later, so the missed figure is a plan target only.
- The converter's delay (plan: under 250 ps at ss_hot) is 245.7 ps at ss_hot and 264.6 ps at
  ss_cold, against 209 and 222 ps on the schematic, driven as a comparator drives it. The gain and
  predrive nodes cost about 7 ps a fF, and 90 % of their capacitance belongs to the devices as the
  row helper draws them. The first drawing gave 288 ps at ss_cold; source and drain columns carried
  on li1 with one contact at their bus, 0.2 um buses and n and p rows facing each other across a
  short gap brought it to 264.6 ps. The capture windows, which include this delay, are met.
- The bias mirrors' output error (project's own row, 5 %) is 3.5 % at tt and 6.7 % at ff_cold,
  as on the schematic: at 1.98 V the mirrors' outputs see about 1.2 V where their diodes see 0.6 V.
  A cascode or longer mirrors would close it, but would move every block's current, and the
  whole-circuit rows were met with the bias as it is.

Run time of the extracted macro
-------------------------------

The first fresh-clone CI run of the drawn macro (commit 73a8cb1) took 193.9 CPU minutes, against
the 180 that CI's two cores finish in 120 minutes. The extraction lists every finger as its own
transistor, so the macro has 2,227 against the extracted core's 1,234, and the phasor, decision,
front-end, model and agreement benches each ran about 1.5 to 1.8 times longer than on the
extracted core with schematic blocks (decision 11.4 min a corner, phasor 9.5 min a run, on a
machine that other simulations shared for part of the run). The model bench went back to
schematic blocks around the extracted core, which the plan gives the statistical benches, and the
decision bench now runs its same-sign sequences (97 of its 225 clocks) only at the slow corners,
where the row that needs them is judged; at tt and ff_cold the capture windows come from the
opposite-sign sequences, as they did before those sequences were added. The macro's own row runs at
tt only, since the models configuration judges the extracted macro at every corner. The next CI
run (commit 2e78df2) took 135.9 CPU minutes and 25.7 minutes of wall time.
