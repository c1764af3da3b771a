# Amble-wake detection logic (rtl/wur_logic.sv) through the kit's stock OpenROAD flow (ORFS, platform
# ihp-sg13g2). Read by flow/run.sh, which passes this file as DESIGN_CONFIG and puts every result, log,
# report and object under its output folder (WORK_HOME). Paths count from this file's own folder.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM    = ihp-sg13g2
export DESIGN_NAME = wur_logic

# SystemVerilog (packages, typedef enum, always_ff): Yosys reads it through the built-in slang frontend
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ROOT_DIR)/rtl/wur_logic.sv
export SDC_FILE      = $(FLOW_DIR)/wur_logic.sdc

# The stock flow repairs one corner unless given two: time and repair at slow (1.08 V, 125 C) and fast
# (1.32 V, -40 C) together, the stdcell Liberty files only (no macros, no pads in this block)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan: a square core at half utilisation, sized by the synthesised area so that it follows the RTL
# (register-heavy: about 1,000 flops today); room for the clock trees' and hold repair's buffers
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# Hold repair with a margin: the flow's own estimate differs from a later timing run by tens of ps.
# 0.05 ns: in two flow runs on the same RTL (21 Dec 2026, extracted parasitics), 0.1 ns added 548 hold
# buffers to the clk_ref shift registers (final hold slack 0.088 ns at fast), 0.05 ns added 30 (final
# 0.046 ns at fast) and left 9% less cell area
export HOLD_SLACK_MARGIN = 0.05

# No second timing repair after global routing: in two flow runs (21 Dec 2026) it found nothing to
# repair (no setup or hold violation, no buffer, no resize) and cost about 95 s of CPU; the final
# timing, on the extracted layout, is read anyway
export SKIP_INCREMENTAL_REPAIR = 1

# Clock trees: the Liberty's fanout limit of 8 binds the tree's leaves too, and the root of a large
# tree needs buffers along its wire (CTS_BUF_DISTANCE)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Small clock buffers: the trees run at 1 MHz (clk_ref) and at most 25 MHz (taps) and drive leaves of
# 8. The tree builder's own pick, sg13g2_buf_16 (228 of them), spent 72 of the 182 uW listening at rest
# (flow/power.tcl, flow run of 21 Dec 2026); with these two, 29 of 140 uW
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# Routing: tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5; the platform's
# own miss it) and a 0.3 layer adjustment for global routing: a third of the routing time
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Pins on the north and south edges only: on the west and east edges the power ring's via stacks
# (Metal1 to TopMetal1 at every other row) sit beside the pins: a route from the Metal3 pin tap[4] broke
# Metal3 spacing to one of them, and detailed routing cleared it only at its 19th iteration, 15 after
# the rest (flow run of 21 Dec 2026)
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# The clock trees' names without bare brackets, so that the final timing finds their parasitics
export POST_CTS_TCL = $(FLOW_DIR)/cts_names.tcl

# Each corner's worst slacks and the extraction's unannotated drivers, for the report reader
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

# Fill: the kit's filler cells without its decaps (signoff help closing, ihp-sg13g2)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Synthesis: ABC maps for the fastest clock (the taps' 40 ns); the flow's guess from the SDC can't
# read a period given by a Tcl variable
export ABC_CLOCK_PERIOD_IN_PS = 40000

# Two threads: the flow shares its machine with the simulations of the other benches
export NUM_CORES = 2
