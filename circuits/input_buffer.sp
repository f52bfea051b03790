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
xrlp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.3
xrln vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.3

* split tail, 0.75 mA a side, 15 times the diode
* tail mismatch flows through the degeneration as offset, so 240 um^2 a device
xm3 sp ibias vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
xm4 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5

* reference diode, 50 uA
xm5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
.ends input_buffer
