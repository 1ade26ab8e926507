# contacted NMOS gate of 0.55 um, the longest on the symbolic grid that fits
cell l_055_hv
sites 2
ports A Y VDD VSS
nmos l=11 : VSS A/20 Y
pmos l=10 : VDD A/44 Y
pin A 0.96 1.89 input
pin Y 1.44 2.31 output
