# HA_1: S = A ^ B restored from the XX2 module's XN, CO = A & B from a NAND and an inverter
cell ha_1_hv
sites 12
ports A B S CO VDD VSS
nets X XN nx px cn ng

nmos l=9  : S XN/10 VSS XN/6 X A/10 nx B/10 VSS . A B/10 XN A/10 B . CO cn/20 VSS A/20 ng B/20 cn
pmos l=10 : S XN/22 VDD X/6 XN A/18 px B/18 VDD . A B/22 X A/22 B . CO cn/44 VDD A/20 cn B/20 VDD

pin A 6.72 1.89 input
pin B 5.76 1.89 input
pin S 0.48 1.05 output
pin CO 8.16 1.05 output
