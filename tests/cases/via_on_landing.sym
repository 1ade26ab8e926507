# net A on two full gate columns; the Via1 that joins them lands on A's poly contact in column 2
cell via_on_landing_hv
sites 4
ports A B Y VDD VSS

nmos l=9  : VSS A/20 Y B/20 Y A/20 VSS
pmos l=10 : VDD A/44 Y B/44 Y A/44 VDD

pin A 0.96 1.89 input
pin B 1.92 1.89 input
pin Y 1.44 0.63 output
