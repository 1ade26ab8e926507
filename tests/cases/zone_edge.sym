# two small inverters whose output straps sit at the outer edge of each zone, next to the rails
cell zone_edge_hv
sites 3
ports A B Y Z VDD VSS

nmos l=9  : Y A/12 VSS B/6 Z
pmos l=10 : Y A/12 VDD B/6 Z

pin A 0.96 1.89 input
pin B 1.92 1.89 input
pin Y 0.48 2.31 output
pin Z 2.40 2.31 output
