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
* rst_n rises between the clk_out edges of clocks 9 and 10, so the first counted output is the
* decoding of clock 9's code and a bubble there holds the reset phase
.param release={first_sample + period/4}

vsupply vdd 0 {vdd}
iref vdd iref 100u

* parameters read back by the control block
vpar_amp par_amp 0 {amp}
vpar_t0 par_t0 0 {first_sample*1e9}
vpar_freq par_freq 0 {freq}
vpar_phase par_phase 0 {start_deg}

* 50 ohm sources, 1.1 V common mode, emf is the differential EMF amplitude until the control
* block scales it to put amp on the pins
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

* decoder rtl/decoder.sv under Icarus, built by make into build/cosim/decoder.vvp
* d_cosim takes the ports in declaration order, a vector port most significant bit first
vrst rst_n 0 pwl(0 0 {release} 0 {release + edge} {vdd})
adecoder_in [clk_out rst_n code3 code2 code1 code0] [d_clk d_rst_n d_code3 d_code2 d_code1 d_code0] decoder_in
adecoder [d_clk d_rst_n d_code3 d_code2 d_code1 d_code0] [d_phase2 d_phase1 d_phase0 d_bubble] decoder
adecoder_out [d_phase2 d_phase1 d_phase0 d_bubble] [phase2 phase1 phase0 bubble] decoder_out

* delays of sky130_fd_sc_hd cells from the tt_025C_1v80 Liberty at 53 ps input transition
* input buffer buf_1 at 3.2 fF, 87 ps rising and 93 ps falling
.model decoder_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=87p fall_delay=93p
* flip-flop dfxtp_1 clock to Q at 3.4 fF, 307 ps rising and 297 ps falling (d_cosim takes one)
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/decoder.vvp"] delay=307p
* dfxtp_1 output transitions of 47 and 30 ps (20-80 %) as full ramps
.model decoder_out dac_bridge out_low=0 out_high={vdd} t_rise=79p t_fall=51p

* KLU, faster than the default solver on the extracted core, with the same 200 states and power
.options klu

.control
set num_threads=1
* xspice devices cut trtol to 1 (15 % more time steps here), so it is set back to the default of 7
set xtrtol=7
set wr_singlescale
set wr_vecnames

* the reset ahead of the transient, before Icarus has started, rebuilds the circuit: on the circuit
* as first parsed the 60 ns trials ran 30 to 70 % slower, for no cause that was found
reset

save v(clk_out) v(code0) v(code1) v(code2) v(code3) v(phase0) v(phase1) v(phase2) v(bubble) v(rst_n)
save v(i_p) v(i_n) v(q_p) v(q_n) v(eip) v(ein) v(eqp) v(eqn) v(vdd) vsupply#branch
save v(par_amp) v(par_t0) v(par_freq) v(par_phase)

* the EMF is set inside the transient, which stops after its first picosecond and resumes, because
* an op or a reset after an analysis would start Icarus a second time in this process, and libvvp
* can't be restarted (ngspice-45 then hangs)
* steps of 40 ps at most: at tt the three amplitudes gave the same states as at 20 ps and power
* within 0.03 %, in 70 % of the time (design notes)
stop when time > 1p
tran 5p 424n 0 40p

* pin-to-EMF ratio of the termination at the start
let pin_start = sqrt((v(i_p)[0] - v(i_n)[0])^2 + (v(q_p)[0] - v(q_n)[0])^2)
let emf_start = sqrt((v(eip)[0] - v(ein)[0])^2 + (v(eqp)[0] - v(eqn)[0])^2)
let ratio = pin_start / emf_start
echo "pin_emf_ratio = $&ratio"
let half = v(par_amp)[0] / ratio / 2
let frequency = v(par_freq)[0]
let phase_q = v(par_phase)[0]
let phase_i = phase_q + 90
alter @vip[sin] = [ 1.1 $&half $&frequency 0 0 $&phase_i ]
alter @vin[sin] = [ 1.1 -$&half $&frequency 0 0 $&phase_i ]
alter @vqp[sin] = [ 1.1 $&half $&frequency 0 0 $&phase_q ]
alter @vqn[sin] = [ 1.1 -$&half $&frequency 0 0 $&phase_q ]
delete all
resume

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
wrdata phasor.dat v(clk_out) v(code0) v(code1) v(code2) v(code3) v(phase0) v(phase1) v(phase2) v(bubble)
.endc
.end
