# the internal net n1 is declared on line 5 and no device uses it
cell unused_net_hv
sites 3
ports A Y VDD VSS
nets n1

nmos l=9  : VSS A/20 Y
pmos l=10 : VDD A/44 Y

pin A 0.96 1.89 input
pin Y 1.44 2.31 output
