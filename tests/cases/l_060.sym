# contacted NMOS gate of 0.60 um, past the 0.58 um that the pitch takes
cell l_060_hv
sites 2
ports A Y VDD VSS
nmos l=12 : VSS A/20 Y
pmos l=10 : VDD A/44 Y
pin A 0.96 1.89 input
pin Y 1.44 2.31 output
