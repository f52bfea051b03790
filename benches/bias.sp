boophase bias block, output currents into the blocks' diodes
vsupply vdd 0 {vdd}
iref vdd iref 100u

* every output held at a local nmos diode's gate voltage
vb0 ib_buffer_i 0 0.75
vb1 ib_buffer_q 0 0.75
vb2 ib_preamp 0 0.75
vb3 ib_comparator0 0 0.75
vb4 ib_comparator1 0 0.75
vb5 ib_comparator2 0 0.75
vb6 ib_comparator3 0 0.75
vb7 ib_clock 0 0.75
vb8 ib_converter0 0 0.75
vb9 ib_converter1 0 0.75
vb10 ib_converter2 0 0.75
vb11 ib_converter3 0 0.75
vb12 ib_converter_clock 0 0.75

xbias iref ib_buffer_i ib_buffer_q ib_preamp ib_comparator0 ib_comparator1 ib_comparator2 ib_comparator3 ib_clock ib_converter0 ib_converter1 ib_converter2 ib_converter3 ib_converter_clock vdd 0 bias

.control
set num_threads=1
op
let worst = 0
let total = 0
let k = 0
while k < 13
  let current = i(vb{$&k})
  let worst = max(worst, abs(current / 50u - 1))
  let total = total + current
  let k = k + 1
end
let error_pct = 100 * worst
let total_ua = 1e6 * total
print error_pct total_ua
.endc
.end
