# Z is the gate of a second NMOS and nothing else, the least use the reader accepts
cell port_on_one_terminal_hv
sites 3
ports A Y Z VDD VSS

nmos l=9  : VSS A/20 Y Z/20 VSS
pmos l=10 : VDD A/44 Y

pin A 0.96 1.89 input
pin Y 1.44 2.31 output
pin Z 1.92 1.89 input
