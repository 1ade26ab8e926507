# the signal port Z is listed on line 4 and has a pin, but no device uses it
cell unused_port_hv
sites 3
ports A Y Z VDD VSS

nmos l=9  : VSS A/20 Y
pmos l=10 : VDD A/44 Y

pin A 0.96 1.89 input
pin Y 1.44 2.31 output
pin Z 1.92 1.89 input
