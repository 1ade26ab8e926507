# parity3 with 50 fF on P, past the 40 fF that INV_1's Liberty allows
include block/parity3/config.mk
export OUTPUT_LOAD_PF = 0.05
