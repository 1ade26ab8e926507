# diffusion runs that step in width at the shared drain Y, at L 0.55 um in both zones
cell step_long_gate_hv
sites 3
ports A B Y VDD VSS

nmos l=11 : VSS A/20 Y B/10 VSS
pmos l=11 : VDD A/22 Y B/44 VDD

pin A 0.96 1.89 input
pin B 1.92 1.89 input
pin Y 1.44 2.31 output
