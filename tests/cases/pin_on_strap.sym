# pin Y placed on the VSS source strap of the NMOS
cell pin_on_strap_hv
sites 2
ports A Y VDD VSS
nmos l=9  : VSS A/20 Y
pmos l=10 : VDD A/44 Y
pin A 0.96 1.89 input
pin Y 0.48 0.63 output
