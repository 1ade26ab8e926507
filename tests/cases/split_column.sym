# one gate column whose two zones carry different nets
cell split_column_hv
sites 2
ports A B Y Z VDD VSS

nmos l=9  : VSS A/20 Y
pmos l=10 : VDD B/44 Z

pin A 0.96 1.47 input
pin B 0.96 2.31 input
pin Y 1.44 0.63 output
pin Z 1.44 4.41 output
