# an internal net 'y' that differs from the port Y only in case
cell case_only_hv
sites 2
ports A Y VDD VSS
nets y

nmos l=9  : VSS A/20 Y
pmos l=10 : VDD A/44 Y

pin A 0.96 1.89 input
pin Y 1.44 2.31 output
