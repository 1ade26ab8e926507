# net A joins the NMOS half of one split column to the PMOS half of the next, which Metal1
# cannot do past the strap between them
cell metal2_jumper_hv
sites 3
ports A B C Y Z VDD VSS

nmos l=9  : VSS A/20 Y C/20 VSS
pmos l=10 : VDD B/44 Z A/44 VDD

pin A 0.96 1.47 input
pin B 0.96 2.31 input
pin C 1.92 1.47 input
pin Y 1.44 0.63 output
pin Z 1.44 4.41 output
