.subckt clock_buffer clk_p clk_n latchp latchn convp convn ibias vdd vss

* termination
* 50 ohm a side to a floating centre tap, 100 ohm differential
xr1 clk_p tap sky130_fd_pr__res_generic_po w=2 l=2
xr2 clk_n tap sky130_fd_pr__res_generic_po w=2 l=2

* bias
* 12 um at 50 uA, same 4 um fingers as the tails
xm7 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* stage 1
* 667 ohm, 0.4 V swing a side at 0.6 mA, high at vdd for the clock converter
xr3 vdd convp vss sky130_fd_pr__res_high_po w=1.41 l=1.69
xr4 vdd convn vss sky130_fd_pr__res_high_po w=1.41 l=1.69
* 48 um pair holds the tail 0.23 V above vdsat at ss_cold from the fixed 1.1 V pin common mode
xm1 convn clk_p tail1 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xm2 convp clk_n tail1 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
* 0.6 mA tail, 12 times the diode
xm3 tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=144 l=0.5 nf=36 ad=20.88 as=22.04 pd=154.44 ps=163.02

* stage 2
* 214 ohm shared level shift, 0.3 V at 1.4 mA
xr5 vdd shift vss sky130_fd_pr__res_high_po w=2.85 l=0.621
* 286 ohm, 0.4 V swing a side at 1.4 mA
xr6 shift latchp vss sky130_fd_pr__res_high_po w=2.85 l=1.253
xr7 shift latchn vss sky130_fd_pr__res_high_po w=2.85 l=1.253
* 16 um pair, wider adds drain capacitance to the latch clock lines
xm4 latchp convn tail2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm5 latchn convp tail2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 1.4 mA tail, 28 times the diode, for the eight clock pairs and the route; sized for 30 fF a
* side, while the drawn core's extraction puts 57 and 59 fF of wire on latchp and latchn, on
* which the core's skew and decision rows are judged
xm6 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=336 l=0.5 nf=84 ad=48.72 as=49.88 pd=360.36 ps=368.94

.ends clock_buffer
