# parity3 with a core of two and five sixths rows
include block/parity3/config.mk
export CORE_AREA = 4.80 5.04 19.20 19.32
