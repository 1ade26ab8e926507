# a second route statement on line 6 would replace the first
cell repeat_route_hv
sites 2
ports A Y VDD VSS
route Y
route A

nmos l=9  : VSS A/20 Y
pmos l=10 : VDD A/44 Y

pin A 0.96 1.89 input
pin Y 1.44 2.31 output
