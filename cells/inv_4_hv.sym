# INV_4: Y = !A, four fingers of INV_1
cell inv_4_hv
sites 5
ports A Y VDD VSS

nmos l=9  : VSS A/20 Y A/20 VSS A/20 Y A/20 VSS
pmos l=10 : VDD A/44 Y A/44 VDD A/44 Y A/44 VDD

pin A 0.96 1.89 input
pin Y 1.44 2.31 output
