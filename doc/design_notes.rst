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
- comparator master loads at 2.85 um (l 4.59), input pair 32/0.3 and cross pair 16/0.3 um, whose
  longer channel also removes the short-channel growth of the threshold mismatch.

The offsets bench over the 20 samples (``signoff sim signoff/boophase.toml mismatch offsets
--samples 20`` on the circuits of commit afda597, schematic) then gave these sigmas at the pins:

.. list-table::
   :header-rows: 1

   * - channel
     - buffer
     - pairs and loads
     - gain stage
     - comparator
     - total (mV)
   * - 0 (I)
     - 2.36
     - 2.01
     - 0.96
     - 0.74
     - 3.67
   * - 1 (I+Q)
     - 2.49
     - 2.87
     - 1.66
     - 1.21
     - 5.86
   * - 2 (Q)
     - 1.88
     - 2.19
     - 0.86
     - 0.71
     - 3.20
   * - 3 (Q-I)
     - 1.70
     - 2.25
     - 1.62
     - 1.07
     - 2.84

The comparator's own offset fell to 3.0 to 3.6 mV sigma at its input. The combined channels
(1 and 3) see each unit pair through cos 45 deg, so their pair and gain-stage shares are about
1.4 times those of channels 0 and 2. Channel 1's total is raised by one sample at 17.2 mV. The same
run gave a worst trip-angle PA of 7.2 deg (sample 13) over the 20 samples.

Three attempts were recorded against the 10 deg margin row (pa_mismatch_margin):

1. the resistor and buffer-tail changes with the gain-stage pair doubled to 80/0.5 um: worst PA 9.8
   deg (sample 7) on the samples of a ``signoff sim`` of the mismatch bench, but every 1 mV
   decision after a full-scale one was wrong at ss_hot (next entry),
2. the same with the comparator changes: still 64 wrong decisions at ss_hot,
3. the gain-stage pair back at 40/0.5 um (eight 5 um fingers): 0 wrong decisions at ss_hot and
   ss_cold and a worst PA of 7.2 deg, the circuit now.

Doubled gain-stage pair broke the 1 mV decisions
------------------------------------------------

With the gain-stage pair at 80/0.5 um, the decision bench at ss_hot counted 64 wrong decisions of
64: each 1 mV decision repeated the full-scale decision before it. Runs at ss_hot that reverted
one change at a time (the buffer loads, the buffer tails, the comparator, the gain stage) showed
that only the gain stage mattered. Its doubled gate capacitance on the 838 ohm sum nodes, with
the Miller capacitance of a stage that saturates on a 600 mV step, leaves the sum nodes short of
settling 1.65 ns after the step. The pair is back at 40/0.5 um, drawn as eight 5 um fingers.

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
met3, and shorted them; the comparators were moved out and the preamplifier bias drops in the
gap beside the buffer. The supply rails ran to their straps without vias, because the via loop
sat outside the loop over the rails, so each block's loads formed a net of their own.
