# the PMOS drain names a net that is neither a port nor declared
cell unknown_net_hv
sites 2
ports A Y VDD VSS
nmos l=9  : VSS A/20 Y
pmos l=10 : VDD A/44 Yb
pin A 0.96 1.89 input
pin Y 1.44 2.31 output
