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
* 180 ohm shared level shift, 0.3 V at 1.67 mA; 5.73 um wide, because at 2.85 um the heads would
* make up two thirds of it
xr5 vdd shift vss sky130_fd_pr__res_high_po w=5.73 l=1.885
* 205 ohm, 0.34 V swing a side at 1.67 mA. The latch clock edges at ss_hot grow with this
* resistor (133 ps at 286 ohm into the extracted latch lines and eight clock pairs), so it is
* held near 200 ohm for 113 ps.
xr6 shift latchp vss sky130_fd_pr__res_high_po w=2.85 l=0.54
xr7 shift latchn vss sky130_fd_pr__res_high_po w=2.85 l=0.54
* 20 um pair switches 1.67 mA on the first stage's swing; a wider one slows the first stage
xm4 latchp convn tail2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm5 latchn convp tail2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 1.67 mA tail, 33 times the diode, so that the smaller load still swings 0.37 V at ss_hot (0.42 V
* at 1.4 mA and 286 ohm); 100 fingers split evenly over the two drawn rows
xm6 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=100 ad=58 as=59.16 pd=429 ps=437.58

.ends clock_buffer
