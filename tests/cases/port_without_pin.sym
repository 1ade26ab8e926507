# the signal port Y has no pin line
cell port_without_pin_hv
sites 2
ports A Y VDD VSS

nmos l=9  : VSS A/20 Y
pmos l=10 : VDD A/44 Y

pin A 0.96 1.89 input
