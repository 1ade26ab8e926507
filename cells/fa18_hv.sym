# FA18: S = A ^ B ^ CI, CO = majority, modules 2 and 3 on the left, XX2 module 1 on the right
cell fa18_hv
sites 11
ports A B CI S CO VDD VSS
nets H HN nx px
route CO S
nmos l=9  : HN CI/6 S HN/6 CI H/6 CO HN/6 A B/10 HN A/10 B . H A/10 nx B/10 VSS HN/6 H
pmos l=10 : H CI/12 S H/12 CI HN/24 CO H/24 A B/22 H A/22 B . HN A/18 px B/18 VDD H/6 HN
pin A 5.76 1.47 input
pin B 8.64 2.31 input
pin CI 0.96 2.31 input
pin S 1.44 4.41 output
pin CO 3.36 1.05 output
