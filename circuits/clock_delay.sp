.subckt clock_delay in out vdd vss
* narrow and longer than the rest: drawn, the line delays clk_out by 0.41 ns at ss 125 c and 0.24 ns at
* ff -40 c, which centres the capture edge in the data window of the drawn macro
xm1n n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the nfet for equal edges
xm1p n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* matches stage 1
xm2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matches stage 1
xm2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* sharpens the slow edge ahead of the driver
xm3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the nfet
xm3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drives four flip-flop clock pins and the decoder's clock tree
xm4n out n3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* twice the nfet
xm4p out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
.ends
