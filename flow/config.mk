export DESIGN_NAME = testsel
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/testsel.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# slow and fast corners in every repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# small die inside the platform's power ring
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.3

# no registers, so nothing to repair after the tree stage
export SKIP_CTS_REPAIR_TIMING = 1

# fillers without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
