# The sequencer (rtl/rasqfe_seq.sv) through the kit's stock OpenROAD flow on sky130hd.
# flow/run.sh copies this file, the SDC and the RTL into build/flow/ and sets FLOW_RUN to that folder.
export DESIGN_NAME     = rasqfe_seq
export DESIGN_NICKNAME = rasqfe_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_RUN)/src/rasqfe_seq.sv
export SDC_FILE      = $(FLOW_RUN)/src/rasqfe_seq.sdc
# SystemVerilog (typedef enum, always_ff, casts): read by Yosys's built-in read_slang
export SYNTH_HDL_FRONTEND = slang

# About 170 cells, 2,000 um2 (1,500 before the held-silent count): a fixed core of 58.9 x 59.8 um
# (on the 0.46 x 2.72 um site grid) in a 70 um die, filled to under 60 %, and wide enough for two
# met4 and two met5 straps of the platform's power grid (pitches 27.14 and 27.2 um) to cross it.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 65.28

# Repair against both Liberty corners that the script then times: slow is ss, 1.60 V, 100 C (below
# the specification's 1.62 V and above its 85 C), fast is ff, 1.95 V, -40 C (the fastest set of the
# kit's at the top of the supply range); 0.1 ns of hold margin at the fast corner.
LIBDIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the flow's only seed
export OR_SEED = 1
