# parity3 with its core one site right and one row up from the block's own, on both grids
include block/parity3/config.mk
export DIE_AREA = 0 0 24.96 30.24
export CORE_AREA = 5.76 10.08 20.16 25.20
