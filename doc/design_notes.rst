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
