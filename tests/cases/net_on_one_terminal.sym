# n1 is the source of a second NMOS and nothing else, the least use the reader accepts
cell net_on_one_terminal_hv
sites 3
ports A Y VDD VSS
nets n1

nmos l=9  : VSS A/20 Y A/20 n1
pmos l=10 : VDD A/44 Y

pin A 0.96 1.89 input
pin Y 1.44 2.31 output
