# a NAND2 whose route line names the uncontacted series node n1
cell route_series_node_hv
sites 3
ports A B Y VDD VSS
nets n1

nmos l=9  : Y A/20 n1 B/20 VSS
pmos l=10 : Y A/44 VDD B/44 Y

pin A 0.96 1.89 input
pin B 1.92 1.89 input
pin Y 2.40 2.31 output

route n1 Y
