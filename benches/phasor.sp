boophase rotating phasor, one turn in 200 clocks
.include circuits/boophase.sp

.param amp=0.1
.param emf={amp}
.param freq=2.5meg
.param clk_delay=0.5n
.param edge=75p
.param period=2n
* phase of the I/Q sources at t = 0, set so that the falling clock edge of the first counted clock
* (clock 10, mid-ramp at clk_delay + edge/2 + period/2 + 10 period) samples 0.9 deg
.param first_sample={clk_delay + edge/2 + period/2 + 10*period}
.param start_deg={0.9 - 360*freq*first_sample}

vsupply vdd 0 {vdd}
iref vdd iref 100u

* parameters read back by the control block
vpar_amp par_amp 0 {amp}
vpar_t0 par_t0 0 {first_sample*1e9}

* 50 ohm sources, 1.1 V common mode, emf is the differential EMF amplitude
vip eip 0 dc 1.15 sin(1.1 {emf/2} {freq} 0 0 {start_deg + 90})
vin ein 0 dc 1.05 sin(1.1 {-emf/2} {freq} 0 0 {start_deg + 90})
vqp eqp 0 dc 1.1 sin(1.1 {emf/2} {freq} 0 0 {start_deg})
vqn eqn 0 dc 1.1 sin(1.1 {-emf/2} {freq} 0 0 {start_deg})
rip eip i_p 50
rin ein i_n 50
rqp eqp q_p 50
rqn eqn q_n 50

* 500 MHz clock, 400 mV peak differential, 60 ps 10-90 edges
vcp ecp 0 pulse(0.9 1.3 {clk_delay} {edge} {edge} {period/2 - edge} {period})
vcn ecn 0 pulse(1.3 0.9 {clk_delay} {edge} {edge} {period/2 - edge} {period})
rcp ecp clk_p 50
rcn ecn clk_n 50

xdut i_p i_n q_p q_n clk_p clk_n iref code0 code1 code2 code3 clk_out vdd 0 boophase

* decoder input pin and 10 fF of wire on each code bit, decoder clock tree on clk_out
xlc0 code0 0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
xlc1 code1 0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
xlc2 code2 0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
xlc3 code3 0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
xlclk clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pin-to-EMF ratio of the termination: the dc values put 100 mV of EMF on I
op
let ratio = (v(i_p) - v(i_n)) / 0.1
echo "pin_emf_ratio = $&ratio"
let emf_new = v(par_amp) / ratio
set emf_new = "$&emf_new"
alterparam emf = $emf_new
reset

save v(clk_out) v(code0) v(code1) v(code2) v(code3) v(i_p) v(i_n) v(q_p) v(q_n) v(vdd) v(par_t0) vsupply#branch
tran 5p 424n 0 20p
let t0 = v(par_t0)[0] * 1e-9
let t1 = t0 + 400e-9
meas tran supply_current avg i(vsupply) from=$&t0 to=$&t1
meas tran supply_voltage avg v(vdd) from=$&t0 to=$&t1
let power_mw = -supply_current * supply_voltage * 1000
echo "power_mw = $&power_mw"
let pin_i = v(i_p) - v(i_n)
let pin_q = v(q_p) - v(q_n)
meas tran pin_i_max max pin_i from=$&t0 to=$&t1
meas tran pin_q_max max pin_q from=$&t0 to=$&t1
let pin_mv = 1000 * (pin_i_max + pin_q_max) / 2
echo "pin_amplitude_mv = $&pin_mv"
wrdata phasor.dat v(clk_out) v(code0) v(code1) v(code2) v(code3)
.endc
.end
