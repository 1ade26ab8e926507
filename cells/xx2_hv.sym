# XX2: X = A ^ B, XN = !(A ^ B), ten devices with a restoring loop
cell xx2_hv
sites 7
ports A B X XN VDD VSS
nets nx px

nmos l=9  : X XN/6 VSS B/10 nx A/10 X . A B/10 XN A/10 B
pmos l=10 : XN X/6 VDD B/18 px A/18 XN . A B/22 X A/22 B

pin A 2.88 1.89 input
pin B 1.92 1.89 input
pin X 3.36 1.05 output
pin XN 5.28 1.05 output
