# parity3 on the HvSite platform

export DESIGN_NAME = parity3
export VERILOG_FILES = block/parity3/parity3.v

# Three rows of 15 sites, 14.40 um wide, narrower than the 24 um strap pitch of rca4.
export DIE_AREA = 0 0 24.00 25.20
export CORE_AREA = 4.80 5.04 19.20 20.16
export PLACE_DENSITY = 0.60
