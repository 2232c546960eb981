# ---------------------------------------------------------------------------
# config.mk  ORFS design configuration of the sequencer
# ---------------------------------------------------------------------------

FLOW_DIR     := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/../..)
KIT_LIBS     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME     = tanrota_sequencer
export DESIGN_NICKNAME = tanrota_sequencer
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(PROJECT_ROOT)/rtl/tanrota_sequencer.sv
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc

# corners
# The kit's ss cells at 1.60 V and ff cells at 1.95 V, both at -40 C, are the
# views nearest the ends of the 1.62 to 1.98 V supply. On this block they also
# give less slack than ss_100C_1v60 (setup) and ff_100C_1v95 (hold).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.1 ns, far above the few picoseconds between the
# flow's own hold slack and the routed check in benches/flow.py.
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# Three flip-flops and about a dozen gates. The core is wide enough to
# hold one met4 and one met5 strap of the platform's grid, and every edge sits
# on the unithd site grid (0.46 by 2.72 um).
export DIE_AREA      = 0 0 44.16 43.52
export CORE_AREA     = 5.52 5.44 38.64 38.08
export PLACE_DENSITY = 0.35

# run time
export NUM_CORES = 1
