* fa18 modules 2 and 3, with the hv inverter used at the chain ends
.subckt inv_hv A Y VDD VSS
XMp Y A VDD VDD sg13_hv_pmos w=2.2u l=0.50u ng=1
XMn Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends

* S = H ? !CI : CI
.subckt module2 H HN CI S VDD VSS
XMnt S  HN CI VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMpt S  H  CI VDD sg13_hv_pmos w=2.2u l=0.50u ng=1
XMps S  CI H  VDD sg13_hv_pmos w=2.2u l=0.50u ng=1
XMns S  CI HN VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends

* CO = H ? CI : A
.subckt module3 H HN CI A CO VDD VSS
XMnc CO H  CI VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMpc CO HN CI VDD sg13_hv_pmos w=2.2u l=0.50u ng=1
XMna CO HN A  VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMpa CO H  A  VDD sg13_hv_pmos w=2.2u l=0.50u ng=1
.ends

* one propagating bit, S loaded as by a next-level gate
.subckt carry_stage CI CO H HN A VDD VSS
Xm2 H HN CI S VDD VSS module2
Xm3 H HN CI A CO VDD VSS module3
Cs S VSS 5f
.ends
