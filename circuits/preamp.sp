.subckt preamp ip in qp qn o0p o0n o1p o1n o2p o2n o3p o3n ibias vdd vss
* unit pairs, 0.15 mA a side, degenerated to full steering near 0.45 V
* L 1 and 12 um^2 a device for 2 mV of offset at the pins
* unit 0, channel I
xma0 s0n ip ua0 vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmb0 s0p in ub0 vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrd0 ua0 ub0 vss sky130_fd_pr__res_high_po w=1.41 l=6.2
xmta0 ua0 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmtb0 ub0 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* unit 1, channel I
xma1 s0n ip ua1 vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmb1 s0p in ub1 vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrd1 ua1 ub1 vss sky130_fd_pr__res_high_po w=1.41 l=6.2
xmta1 ua1 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmtb1 ub1 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* unit 2, channel I+Q
xma2 s1n ip ua2 vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmb2 s1p in ub2 vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrd2 ua2 ub2 vss sky130_fd_pr__res_high_po w=1.41 l=6.2
xmta2 ua2 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmtb2 ub2 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* unit 3, channel I+Q
xma3 s1n qp ua3 vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmb3 s1p qn ub3 vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrd3 ua3 ub3 vss sky130_fd_pr__res_high_po w=1.41 l=6.2
xmta3 ua3 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmtb3 ub3 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* unit 4, channel Q
xma4 s2n qp ua4 vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmb4 s2p qn ub4 vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrd4 ua4 ub4 vss sky130_fd_pr__res_high_po w=1.41 l=6.2
xmta4 ua4 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmtb4 ub4 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* unit 5, channel Q
xma5 s2n qp ua5 vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmb5 s2p qn ub5 vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrd5 ua5 ub5 vss sky130_fd_pr__res_high_po w=1.41 l=6.2
xmta5 ua5 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmtb5 ub5 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* unit 6, channel Q-I
xma6 s3n qp ua6 vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmb6 s3p qn ub6 vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrd6 ua6 ub6 vss sky130_fd_pr__res_high_po w=1.41 l=6.2
xmta6 ua6 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmtb6 ub6 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* unit 7 takes -I for Q-I
xma7 s3n in ua7 vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmb7 s3p ip ub7 vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrd7 ua7 ub7 vss sky130_fd_pr__res_high_po w=1.41 l=6.2
xmta7 ua7 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmtb7 ub7 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* shared loads, 0.3 mA a side, common mode vdd - 0.25 V
xrl0p vdd s0p vss sky130_fd_pr__res_high_po w=2.85 l=6.1
xrl0n vdd s0n vss sky130_fd_pr__res_high_po w=2.85 l=6.1
xrl1p vdd s1p vss sky130_fd_pr__res_high_po w=2.85 l=6.1
xrl1n vdd s1n vss sky130_fd_pr__res_high_po w=2.85 l=6.1
xrl2p vdd s2p vss sky130_fd_pr__res_high_po w=2.85 l=6.1
xrl2n vdd s2n vss sky130_fd_pr__res_high_po w=2.85 l=6.1
xrl3p vdd s3p vss sky130_fd_pr__res_high_po w=2.85 l=6.1
xrl3n vdd s3n vss sky130_fd_pr__res_high_po w=2.85 l=6.1

* gain stages, gain 3.5 after the sum, 20 um^2 devices for 1 mV of offset
xmg0a o0n s0p g0 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmg0b o0p s0n g0 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmgt0 g0 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrg0p vdd o0p vss sky130_fd_pr__res_high_po w=1.41 l=6.1
xrg0n vdd o0n vss sky130_fd_pr__res_high_po w=1.41 l=6.1
xmg1a o1n s1p g1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmg1b o1p s1n g1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmgt1 g1 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrg1p vdd o1p vss sky130_fd_pr__res_high_po w=1.41 l=6.1
xrg1n vdd o1n vss sky130_fd_pr__res_high_po w=1.41 l=6.1
xmg2a o2n s2p g2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmg2b o2p s2n g2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmgt2 g2 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrg2p vdd o2p vss sky130_fd_pr__res_high_po w=1.41 l=6.1
xrg2n vdd o2n vss sky130_fd_pr__res_high_po w=1.41 l=6.1
xmg3a o3n s3p g3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmg3b o3p s3n g3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmgt3 g3 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrg3p vdd o3p vss sky130_fd_pr__res_high_po w=1.41 l=6.1
xrg3n vdd o3n vss sky130_fd_pr__res_high_po w=1.41 l=6.1

* reference diode, 50 uA, tails at 3 and 6 times
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends preamp
