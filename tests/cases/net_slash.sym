# a port named 'A/20', which reads as a gate in a row
cell net_slash_hv
sites 2
ports A Y VDD VSS A/20

nmos l=9  : VSS A/20 Y
pmos l=10 : VDD A/44 Y

pin A 0.96 1.89 input
pin Y 1.44 2.31 output
