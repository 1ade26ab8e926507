# a diffusion run that steps in width at the shared drain Y, narrow gate first
cell stepped_narrow_wide_hv
sites 3
ports A B Y VDD VSS

nmos l=9  : VSS A/10 Y B/20 VSS
pmos l=10 : VDD A/22 Y B/44 VDD

pin A 0.96 1.89 input
pin B 1.92 1.89 input
pin Y 1.44 2.31 output
