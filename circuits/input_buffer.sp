.subckt input_buffer inp inn outp outn ibias vdd vss
* 50 ohm from each pin to the centre tap
xrtp inp tap sky130_fd_pr__res_generic_po w=2 l=2
xrtn inn tap sky130_fd_pr__res_generic_po w=2 l=2

* lvt at L 0.5 keeps 0.3 V at the source at ss -40 C
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* degeneration for gain 0.8, linear to 600 mV
xrs sp sn vss sky130_fd_pr__res_high_po w=2.85 l=4.9

* 405 ohm loads, output common mode vdd - 0.3 V
* two 5.73 um strips a side: at 0.75 mA every ohm of mismatch is 1 mV at the pins
xrlp1 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=12.99
xrlp2 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=12.99
xrln1 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=12.99
xrln2 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=12.99

* split tail, 0.75 mA a side, 15 times the diode
* tail mismatch flows through the degeneration as offset, so 960 um^2 a device
xm3 sp ibias vss vss sky130_fd_pr__nfet_01v8 w=480 l=2 nf=48 ad=69.6 as=72.5 pd=494 ps=514.5
xm4 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=480 l=2 nf=48 ad=69.6 as=72.5 pd=494 ps=514.5

* reference diode, 50 uA, at the tails' length
xm5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
.ends input_buffer
