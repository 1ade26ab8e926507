# parity3 in a die whose origin moved half a Metal2 pitch to the right, so its tracks fall between the pins
include block/parity3/config.mk
export DIE_AREA = 0.24 0 24.24 25.20
