# HA_1: S = A ^ B from the XX2 module, CO = A & B through a transmission gate and a pull-down
cell ha_1_hv
sites 8
ports A B S CO VDD VSS
nets XN nx px

nmos l=9  : B A/10 XN B/10 A XN/6 CO S/14 VSS B/10 nx A/10 S XN/6 VSS
pmos l=10 : B A/22 S B/22 A S/12 CO . VDD B/18 px A/18 XN S/6 VDD

pin A 0.96 1.89 input
pin B 1.92 1.89 input
pin S 6.24 1.05 output
pin CO 3.36 1.05 output
