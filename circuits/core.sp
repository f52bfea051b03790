.subckt core bip bin bqp bqn clk_p clk_n c0p c0n c1p c1n c2p c2n c3p c3n convp convn ib_preamp ib_comparator0 ib_comparator1 ib_comparator2 ib_comparator3 ib_clock vdd vss
xpreamp bip bin bqp bqn o0p o0n o1p o1n o2p o2n o3p o3n ib_preamp vdd vss preamp

xcomparator0 o0p o0n latchp latchn c0p c0n ib_comparator0 vdd vss comparator
xcomparator1 o1p o1n latchp latchn c1p c1n ib_comparator1 vdd vss comparator
xcomparator2 o2p o2n latchp latchn c2p c2n ib_comparator2 vdd vss comparator
xcomparator3 o3p o3n latchp latchn c3p c3n ib_comparator3 vdd vss comparator

xclock clk_p clk_n latchp latchn convp convn ib_clock vdd vss clock_buffer

.ends core
