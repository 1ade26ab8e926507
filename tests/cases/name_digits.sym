# NAND2 whose names carry underscores and digits, with n_1 between the NMOS gates
cell name_digits_2_hv
sites 3
ports A_1 B_2 Y VDD VSS
nets n_1

nmos l=9  : Y A_1/20 n_1 B_2/20 VSS
pmos l=10 : VDD A_1/44 Y B_2/44 VDD

pin A_1 0.96 1.89 input
pin B_2 1.92 1.89 input
pin Y 1.44 2.31 output
