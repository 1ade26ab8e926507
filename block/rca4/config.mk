# rca4 on the HvSite platform

export DESIGN_NAME = rca4
export VERILOG_FILES = block/rca4/rca4.v

# Rows of 50 sites leave room for the registered block's fourteen flip-flops.
# The core's origin is a whole number of sites in x (0.96 um) and of rows in y (5.04 um), and the margins are
# whole track pitches, so the rows sit on both track grids.
export DIE_AREA = 0 0 57.60 70.56
export CORE_AREA = 4.80 5.04 52.80 65.52
export PLACE_DENSITY = 0.60
