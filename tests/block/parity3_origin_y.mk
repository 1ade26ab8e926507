# parity3 with its core one Metal1 pitch up, on the tracks but between two rows
include block/parity3/config.mk
export CORE_AREA = 4.80 5.46 19.20 20.58
