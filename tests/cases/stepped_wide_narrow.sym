# a diffusion run that steps in width at the shared drain Y, wide gate first
cell stepped_wide_narrow_hv
sites 3
ports A B Y VDD VSS

nmos l=9  : VSS A/20 Y B/10 VSS
pmos l=10 : VDD A/44 Y B/22 VDD

pin A 0.96 1.89 input
pin B 1.92 1.89 input
pin Y 1.44 2.31 output
