# a substrate tie on column 1, which already holds the NMOS source
cell tie_under_source_hv
sites 2
ports A Y VDD VSS

nmos l=9  : VSS A/20 Y
pmos l=10 : VDD A/44 Y
ptap VSS 1

pin A 0.96 1.89 input
pin Y 1.44 2.31 output
