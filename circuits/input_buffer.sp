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
xm3 sp ibias vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xm4 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* reference diode, 50 uA
xm5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends input_buffer
