boophase clock delay line, clk_out edges into the flip-flop clocks
.param edge=100p
.param period=2n

vsupply vdd 0 {vdd}

* the clock converter's output, 100 ps 10-90 edges
vin in 0 pulse(0 {vdd} 0.2n {edge/0.8} {edge/0.8} {period/2 - edge/0.8} {period})

xdelay in clk_out vdd 0 clock_delay

* four flip-flop clock inverters (1.2 um n, 2.4 um p), 20 fF of wire and the decoder's 20 fF clock tree
xloadn1 clkn clk_out 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=0.15
xloadp1 clkn clk_out vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15
cwire clk_out 0 40f

.control
set num_threads=1
tran 2p 4.4n
meas tran rise_start when v(clk_out)={0.2*vdd} rise=1
meas tran rise_end when v(clk_out)={0.8*vdd} rise=1
meas tran fall_start when v(clk_out)={0.8*vdd} fall=1
meas tran fall_end when v(clk_out)={0.2*vdd} fall=1
meas tran in_rise when v(in)={vdd/2} rise=1
meas tran out_rise when v(clk_out)={vdd/2} rise=1
meas tran in_fall when v(in)={vdd/2} fall=1
meas tran out_fall when v(clk_out)={vdd/2} fall=1
let edge_rise_ps = 1e12 * (rise_end - rise_start)
let edge_fall_ps = 1e12 * (fall_end - fall_start)
let edge_ps = max(edge_rise_ps, edge_fall_ps)
let delay_ns = 1e9 * max(out_rise - in_rise, out_fall - in_fall)
print edge_rise_ps edge_fall_ps edge_ps delay_ns
.endc
.end
