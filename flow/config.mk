# ------------------------------------------------------------
# config.mk  encoder through the sky130hd flow
# ------------------------------------------------------------

# run_flow.py sets ENCODER_ROOT to the project's root.
export DESIGN_NAME     = cuarta_encoder
export DESIGN_NICKNAME = cuarta_encoder
export PLATFORM        = sky130hd

export VERILOG_FILES = $(ENCODER_ROOT)/rtl/cuarta_encoder.sv
export SDC_FILE      = $(ENCODER_ROOT)/flow/cuarta_encoder.sdc
export ENCODER_SDC   = $(SDC_FILE)

# The stock parse of the SDC takes the 2.5 ns period as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 2500

# The kit's full adder cells cost about 1.1 ns a stage at the slow corner,
# twice the delay of the gates that ABC maps the ones count to without them.
export ADDER_MAP_FILE :=

# Synthesis
# ABC maps against the slow corner, which is the one that limits. With the
# platform's typical library it picks OR4, MAJ3 and XOR3 cells that are
# quick at tt but take 0.8 to 1.5 ns at ss. The platform sets LIB_FILES
# after this file is read, hence the override. Placement, repair and the
# corner checks read CORNERS and are not affected.
override export LIB_FILES = $(SLOW_LIB_FILES)

# Cells with three or four p-channel devices in series, or a second
# internal stage, are kept out of mapping and repair for the same reason.
SLOW_CELLS = or3 or3b or4 or4b or4bb nor4 nor4b nor4bb maj3 xor3 xnor3 \
             a2111o a211o a221o a222oi a22o a2bb2o a311o a31o a32o a41o \
             o2111a o211a o221a o22a o2bb2a o311a o31a o32a o41a mux2 mux4 fa
export DONT_USE_CELLS += $(foreach cell,$(SLOW_CELLS),sky130_fd_sc_hd__$(cell)_*)

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# Corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# Port delays count from the built tree, so the SDC is read again after
# clock tree synthesis and the stock repair there is replaced by ours.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ENCODER_ROOT)/flow/post_cts.tcl
