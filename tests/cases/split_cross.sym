# two split gate columns whose nets cross, so one of them takes Metal2
cell split_cross_hv
sites 3
ports A B Y Z VDD VSS

nmos l=9  : VSS A/20 Y B/20 VSS
pmos l=10 : VDD B/44 Z A/44 VDD

pin A 0.96 1.47 input
pin B 1.92 1.47 input
pin Y 1.44 0.63 output
pin Z 1.44 4.41 output
