# an internal net named '.', the row mark for no diffusion
cell net_dot_hv
sites 2
ports A Y VDD VSS
nets .

nmos l=9  : VSS A/20 Y
pmos l=10 : VDD A/44 Y

pin A 0.96 1.89 input
pin Y 1.44 2.31 output
