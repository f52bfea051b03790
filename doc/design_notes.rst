Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and the fix that is in
the circuit or bench now.

Input buffer pair out of headroom at ss_cold
--------------------------------------------

The 1.1 V input common mode is fixed by the ports. With nfet_01v8 at L 0.5 um, a 10 um device
carries only 20 uA at ss -40 C with its gate at 1.1 V and its source at 0.3 V, so 0.75 mA a side
would need a pair of about 380 um and its 1 pF of gate capacitance. The buffer pair is
nfet_01v8_lvt at L 0.5 um, where 80 um carries 0.75 mA with the source near 0.37 V at tt and about
0.3 V at ss_cold. The rest of the signal path stays in nfet_01v8, because its gates sit near
vdd - 0.3 V.

Slave kickback flipped 1 mV decisions
-------------------------------------

When the slave latch turns transparent, its output step couples back through the slave input
pair's gate-drain capacitance into the master outputs just as the master starts to regenerate.
In the comparator bench all eight 1 mV decisions after an opposite full-scale decision were wrong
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
