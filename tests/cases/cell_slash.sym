# the cell is named 'A/0', which no LEF, Verilog or SPICE reader takes
cell A/0
sites 2
ports A Y VDD VSS

nmos l=9  : VSS A/20 Y
pmos l=10 : VDD A/44 Y

pin A 0.96 1.89 input
pin Y 1.44 2.31 output
