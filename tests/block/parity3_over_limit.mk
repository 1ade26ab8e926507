# parity3 with 0.27 pF on P, which with P's wire is just past the 0.2685 pF that INV_1's Liberty allows
include block/parity3/config.mk
export OUTPUT_LOAD_PF = 0.27
