boophase input buffer, dc differential gain at the pins
vsupply vdd 0 {vdd}
ibias vdd ibias 50u

* 50 ohm sources at 1.1 V common mode, stepped by +/-10 mV differential
vdiff diff 0 dc 0
bip eip 0 v=1.1 + v(diff) / 2
bin ein 0 v=1.1 - v(diff) / 2
rip eip inp 50
rin ein inn 50

xbuffer inp inn outp outn ibias vdd 0 input_buffer

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
dc vdiff -0.01 0.01 0.02
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let gain = (vout[1] - vout[0]) / (vin[1] - vin[0])
let common = (v(outp)[0] + v(outn)[0] + v(outp)[1] + v(outn)[1]) / 4
echo "output_common_mode = $&common"
echo "gain = $&gain"
.endc
.end
