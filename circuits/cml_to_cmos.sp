.subckt cml_to_cmos inp inn out ibias vdd vss
* bias diode, 32 um at 50 uA for a low vdsat in the tail
xm1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* 5x the diode in the same 4 um fingers for 0.25 ma. While gain is low the tail sits one vgs
* below the low input, and this width keeps it 0.1 v above vdsat there at ss_hot.
xm2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2

* 3 um, narrower pulls the tail lower and wider leaves m3 short of saturation at ss -40 c
xm3 mirror inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* matches m3. It leaves saturation while it holds gain low: at dc it can carry only the copy of
* m3's current that m6 supplies, so gain falls to the tail. A clamp on gain that kept it saturated
* made the falling edge 50 ps slower at ss_hot.
xm4 gain inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 12 um keeps m3 saturated at ss -40 c, wider slows the mirror pole
xm5 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
* matches m5
xm6 gain mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* weak pull-down keeps the trip point (0.77 to 1.0 v) above the 0.25 to 0.75 v low level of gain
xm7 predrive gain vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 7x the nfet, the high trip point shortens the falling edge
xm8 predrive gain vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16

* drives a flip-flop's d pin or the clock delay line
xm9 out predrive vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* twice the nfet for equal edges
xm10 out predrive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
.ends
