* FA18 schematic: S = A ^ B ^ CI, CO = majority(A, B, CI)
.subckt fa18_hv A B CI S CO VDD VSS
* module 1, the XX2 circuit: H = A ^ B, HN = !(A ^ B)
XMPA H A B VDD sg13_hv_pmos w=1.1u l=0.5u ng=1
XMPB H B A VDD sg13_hv_pmos w=1.1u l=0.5u ng=1
XMNA H A nx VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMNB nx B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMNC HN A B VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMND HN B A VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPC HN A px VDD sg13_hv_pmos w=0.9u l=0.5u ng=1
XMPD px B VDD VDD sg13_hv_pmos w=0.9u l=0.5u ng=1
XMNL H HN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPL HN H VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1
* module 2: S = H ? !CI : CI
XMPS S CI H VDD sg13_hv_pmos w=0.6u l=0.5u ng=1
XMNS S CI HN VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNT S HN CI VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPT S H CI VDD sg13_hv_pmos w=0.6u l=0.5u ng=1
* module 3: CO = H ? CI : A
XMNK CO H CI VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPK CO HN CI VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNJ CO HN A VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPJ CO H A VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
.ends fa18_hv
