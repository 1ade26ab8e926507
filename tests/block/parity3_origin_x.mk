# parity3 with its core one Metal2 pitch to the right, on the tracks but between two HvSite columns
include block/parity3/config.mk
export CORE_AREA = 5.28 5.04 19.68 20.16
