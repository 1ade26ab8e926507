# BUF_4: X = A, one INV_1 finger into four
cell buf_4_hv
sites 6
ports A X VDD VSS
nets an

nmos l=9  : an A/20 VSS an/20 X an/20 VSS an/20 X an/20 VSS
pmos l=10 : an A/44 VDD an/44 X an/44 VDD an/44 X an/44 VDD

pin A 0.96 1.89 input
pin X 2.40 2.31 output
