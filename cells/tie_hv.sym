# TIE: HI = 1, LO = 0, each output pulled by a device gated from the other and started by a diode
cell tie_hv
sites 3
ports HI LO VDD VSS

nmos l=9  : VSS HI/20 LO LO/20 VSS
pmos l=10 : VDD HI/44 HI LO/44 VDD

pin HI 1.44 2.73 output
pin LO 1.44 1.05 output
