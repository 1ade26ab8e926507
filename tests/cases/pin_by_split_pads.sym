# pin A on track 4 of a split column, 0.06 um from the poly contact of B
cell pin_by_split_pads_hv
sites 2
ports A B Y Z VDD VSS

nmos l=9  : VSS A/20 Y
pmos l=10 : VDD B/44 Z

pin A 0.96 1.89 input
pin B 0.96 2.73 input
pin Y 1.44 0.63 output
pin Z 1.44 4.41 output
