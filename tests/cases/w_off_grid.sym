# W of 20.5 units is 1.025 um, off the 0.05 um grid
cell w_off_grid_hv
sites 2
ports A Y VDD VSS
nmos l=9  : VSS A/20.5 Y
pmos l=10 : VDD A/44 Y
pin A 0.96 1.89 input
pin Y 1.44 2.31 output
