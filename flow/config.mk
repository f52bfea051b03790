export DESIGN_NAME = decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/decoder.sdc
# set by hand, because the flow would read the SDC's 2.0 ns period as 2.0 ps
export ABC_CLOCK_PERIOD_IN_PS = 2000

# left to itself, buffer_ports puts the delay cell clkdlybuf4s15_1 on every port; rst_n alone gets
# it back after global placement (reset_delay.tcl)
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export POST_GLOBAL_PLACE_TCL = $(DESIGN_DIR)/reset_delay.tcl

# The decode is one level of exclusive-or and one of and-or ahead of the registers' load-or-hold
# choice. Yosys's adder extraction would turn the exclusive-ors into half adders, which the mapper
# then cannot restructure, so it is off. At ss, 1.60 V, -40 C the cells whose output stage follows a
# weak inner stage are slow: with a 60 ps input edge and 4 fF, nor3_1 takes 0.47 ns, or2_1 0.56,
# a222oi_1 0.75, mux2_1 0.81 and maj3_1 0.89, against 0.14 for nand2_1, 0.17 for nand3_1, 0.33 for
# a21oi_1 and 0.35 for xor2_1 (OpenSTA on the kit's Liberty). Synthesis and repair use the others.
export ADDER_MAP_FILE =
export DONT_USE_CELLS = sky130_fd_sc_hd__and* sky130_fd_sc_hd__or* sky130_fd_sc_hd__a*o_* sky130_fd_sc_hd__o*a_* \
    sky130_fd_sc_hd__mux2_* sky130_fd_sc_hd__mux4* sky130_fd_sc_hd__maj3* sky130_fd_sc_hd__xor3* sky130_fd_sc_hd__xnor3* \
    sky130_fd_sc_hd__a222oi* sky130_fd_sc_hd__nor3* sky130_fd_sc_hd__nor4* sky130_fd_sc_hd__a2111oi* sky130_fd_sc_hd__o2111ai*

# the power stripes repeat every 27 um, so the core is kept above two pitches
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65

# repair at the slow corner at both temperature ends and at the fast corner, with a hold margin for
# the derated timing. The kit's slow Liberty stops at 1.60 V, the nearest to the transistors' slow
# corner (1.62 V), and is given at 100 C and -40 C; at 1.60 V its cells are slower cold than hot.
export CORNERS = slow_hot slow_cold fast
export SLOW_HOT_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 1
export OR_SEED = 1
