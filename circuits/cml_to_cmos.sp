.subckt cml_to_cmos inp inn out ibias vdd vss
* bias diode for 50 uA, w/l 8 keeps vdsat near 0.2 v
xm1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5x the diode for a 0.25 mA tail, l 0.5 leaves headroom at ss
xm2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* narrow pair, its large vgs pulls the low level of gain down
xm3 mirror inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches m3
xm4 gain inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* w 8 keeps the pair saturated at ss -40 c, wider slows the mirror pole
xm5 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* matches m5
xm6 gain mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* weak pull-down puts the trip point above the 0.3 to 0.7 v low level of gain
xm7 predrive gain vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4x the nfet for the high trip point, sets duty cycle near 50 % at tt
xm8 predrive gain vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* drives four flip-flop clock pins and 20 ff of clock tree
xm9 out predrive vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* twice the nfet for equal edges
xm10 out predrive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
.ends
