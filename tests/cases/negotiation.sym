# in the first pass the nets routed first leave B and Z no path of their own, so this cell
# routes only with a second pass
cell negotiation_hv
sites 3
ports A B Y Z VDD VSS

nmos l=9  : Y B/20 Z B/20 Y
pmos l=10 : Y B/22 Z A/22 Y

pin A 1.92 3.99 input
pin B 0.96 1.05 input
pin Y 0.48 2.31 output
pin Z 1.44 0.63 output

route Y A Z B
