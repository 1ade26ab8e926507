* HA_1 schematic: S = A ^ B, CO = A & B
.subckt ha_1_hv A B S CO VDD VSS
* XX2 module: S = A ^ B, XN = !(A ^ B)
XMPA S A B VDD sg13_hv_pmos w=1.1u l=0.5u ng=1
XMPB S B A VDD sg13_hv_pmos w=1.1u l=0.5u ng=1
XMNA S A nx VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMNB nx B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMNC XN A B VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMND XN B A VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPC XN A px VDD sg13_hv_pmos w=0.9u l=0.5u ng=1
XMPD px B VDD VDD sg13_hv_pmos w=0.9u l=0.5u ng=1
XMNL S XN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPL XN S VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1
* carry: A through the transmission gate when A = B, pulled low when A != B
XMNT CO XN A VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPT CO S A VDD sg13_hv_pmos w=0.6u l=0.5u ng=1
XMNP CO S VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1
.ends ha_1_hv
