.subckt input_buffer inp inn outp outn ibias vdd vss
* 50 ohm from each pin to the centre tap
xrtp inp tap sky130_fd_pr__res_generic_po w=2 l=2
xrtn inn tap sky130_fd_pr__res_generic_po w=2 l=2

* lvt at L 0.5 keeps the sources up at ss -40 C, and 240 um holds them up at the 600 mV peak
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5

* degeneration for a gain of 0.8, linear to 600 mV
xrs sp sn vss sky130_fd_pr__res_high_po w=2.85 l=5.4

* 405 ohm loads, output common mode vdd - 0.3 V
* four 5.73 um strips a side: at 0.75 mA every ohm of mismatch is 1 mV at the pins
xrlp1 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=27.25
xrlp2 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=27.25
xrlp3 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=27.25
xrlp4 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=27.25
xrln1 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=27.25
xrln2 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=27.25
xrln3 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=27.25
xrln4 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=27.25

* split tail, 0.75 mA a side, 15 times the diode
* Each tail's drain capacitance bypasses the degeneration and sets a zero of the buffer, which is
* placed on the pole of the preamplifier's sum nodes so that a full-scale step settles at the
* comparators in one clock. The drawn wiring adds about 190 fF to each source node, so the fingers
* are 8.45 um where the schematic alone wanted 10; the residual moves by about 0.2 mV at the pins
* for 0.1 um of finger at ss 125 c, and 1920/2 um tails (1.8 pF) left 16 mV.
xm3 sp ibias vss vss sky130_fd_pr__nfet_01v8 w=760.5 l=0.9375 nf=90 ad=110.272 as=112.723 pd=786.6 ps=804.08
xm4 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=760.5 l=0.9375 nf=90 ad=110.272 as=112.723 pd=786.6 ps=804.08

* reference diode, 50 uA, at the tails' length and current density
xm5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=50.7 l=0.9375 nf=6 ad=7.3515 as=9.802 pd=52.44 ps=69.92
.ends input_buffer
