.subckt preamp ip in qp qn o0p o0n o1p o1n o2p o2n o3p o3n ibias vdd vss
* unit pairs, 0.3 mA, 500 ohm from each source to a shared tail: full steering near 0.45 V
* and a tail that carries no offset; 12 um^2 a device for 1.5 mV of offset at the pins
* degeneration 5.73 um wide, because the contact heads of narrower poly dominate its mismatch
* unit 0, channel I
xma0 s0n ip ua0 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmb0 s0p in ub0 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrsa0 ua0 t0 vss sky130_fd_pr__res_high_po w=5.73 l=7.53
xrsb0 ub0 t0 vss sky130_fd_pr__res_high_po w=5.73 l=7.53
xmt0 t0 ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* unit 1, channel I
xma1 s0n ip ua1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmb1 s0p in ub1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrsa1 ua1 t1 vss sky130_fd_pr__res_high_po w=5.73 l=7.53
xrsb1 ub1 t1 vss sky130_fd_pr__res_high_po w=5.73 l=7.53
xmt1 t1 ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* unit 2, channel I+Q
xma2 s1n ip ua2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmb2 s1p in ub2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrsa2 ua2 t2 vss sky130_fd_pr__res_high_po w=5.73 l=7.53
xrsb2 ub2 t2 vss sky130_fd_pr__res_high_po w=5.73 l=7.53
xmt2 t2 ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* unit 3, channel I+Q
xma3 s1n qp ua3 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmb3 s1p qn ub3 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrsa3 ua3 t3 vss sky130_fd_pr__res_high_po w=5.73 l=7.53
xrsb3 ub3 t3 vss sky130_fd_pr__res_high_po w=5.73 l=7.53
xmt3 t3 ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* unit 4, channel Q
xma4 s2n qp ua4 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmb4 s2p qn ub4 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrsa4 ua4 t4 vss sky130_fd_pr__res_high_po w=5.73 l=7.53
xrsb4 ub4 t4 vss sky130_fd_pr__res_high_po w=5.73 l=7.53
xmt4 t4 ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* unit 5, channel Q
xma5 s2n qp ua5 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmb5 s2p qn ub5 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrsa5 ua5 t5 vss sky130_fd_pr__res_high_po w=5.73 l=7.53
xrsb5 ub5 t5 vss sky130_fd_pr__res_high_po w=5.73 l=7.53
xmt5 t5 ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* unit 6, channel Q-I
xma6 s3n qp ua6 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmb6 s3p qn ub6 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrsa6 ua6 t6 vss sky130_fd_pr__res_high_po w=5.73 l=7.53
xrsb6 ub6 t6 vss sky130_fd_pr__res_high_po w=5.73 l=7.53
xmt6 t6 ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* unit 7, channel Q-I, takes -I
xma7 s3n in ua7 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmb7 s3p ip ub7 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrsa7 ua7 t7 vss sky130_fd_pr__res_high_po w=5.73 l=7.53
xrsb7 ub7 t7 vss sky130_fd_pr__res_high_po w=5.73 l=7.53
xmt7 t7 ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* shared loads, 838 ohm, 0.3 mA a side, common mode vdd - 0.25 V
* 5.73 um wide for 0.4 % mismatch, 1 mV at the sum
xrl0p vdd s0p vss sky130_fd_pr__res_high_po w=5.73 l=13.49
xrl0n vdd s0n vss sky130_fd_pr__res_high_po w=5.73 l=13.49
xrl1p vdd s1p vss sky130_fd_pr__res_high_po w=5.73 l=13.49
xrl1n vdd s1n vss sky130_fd_pr__res_high_po w=5.73 l=13.49
xrl2p vdd s2p vss sky130_fd_pr__res_high_po w=5.73 l=13.49
xrl2n vdd s2n vss sky130_fd_pr__res_high_po w=5.73 l=13.49
xrl3p vdd s3p vss sky130_fd_pr__res_high_po w=5.73 l=13.49
xrl3n vdd s3n vss sky130_fd_pr__res_high_po w=5.73 l=13.49

* gain stages after the sum, 0.45 mA into 1.12 kohm loads for a gain of 3.2
* the current sets the output pole: at 0.3 mA into 1.68 kohm the outputs were 1 mV short of settled
* 1.65 ns after a 600 mV step at ss_hot, once the drawn core's wiring was added
* 20 um^2 pairs for 1 mV of offset, loads 2.85 um wide where the heads add 1 % of mismatch at 1.41 um
xmg0a o0n s0p g0 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmg0b o0p s0n g0 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmgt0 g0 ibias vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06
xrg0p vdd o0p vss sky130_fd_pr__res_high_po w=2.85 l=8.56
xrg0n vdd o0n vss sky130_fd_pr__res_high_po w=2.85 l=8.56
xmg1a o1n s1p g1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmg1b o1p s1n g1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmgt1 g1 ibias vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06
xrg1p vdd o1p vss sky130_fd_pr__res_high_po w=2.85 l=8.56
xrg1n vdd o1n vss sky130_fd_pr__res_high_po w=2.85 l=8.56
xmg2a o2n s2p g2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmg2b o2p s2n g2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmgt2 g2 ibias vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06
xrg2p vdd o2p vss sky130_fd_pr__res_high_po w=2.85 l=8.56
xrg2n vdd o2n vss sky130_fd_pr__res_high_po w=2.85 l=8.56
xmg3a o3n s3p g3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmg3b o3p s3n g3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmgt3 g3 ibias vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06
xrg3p vdd o3p vss sky130_fd_pr__res_high_po w=2.85 l=8.56
xrg3n vdd o3n vss sky130_fd_pr__res_high_po w=2.85 l=8.56

* reference diode, 50 uA; unit tails are 6 times it and gain-stage tails 9 times, wide for 0.1 V of margin at ss_hot
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends preamp
