* HA_1 schematic: S = A ^ B, CO = A & B
.subckt ha_1_hv A B S CO VDD VSS
* XX2 module: X = A ^ B, XN = !(A ^ B)
XMPA X A B VDD sg13_hv_pmos w=1.1u l=0.5u ng=1
XMPB X B A VDD sg13_hv_pmos w=1.1u l=0.5u ng=1
XMNA X A nx VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMNB nx B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMNC XN A B VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMND XN B A VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPC XN A px VDD sg13_hv_pmos w=0.9u l=0.5u ng=1
XMPD px B VDD VDD sg13_hv_pmos w=0.9u l=0.5u ng=1
XMNL X XN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPL XN X VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1
* sum: XN inverted
XMNS S XN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPS S XN VDD VDD sg13_hv_pmos w=1.1u l=0.5u ng=1
* carry: NAND of A and B, inverted
XMNG ng A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMNH cn B ng VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMPG cn A VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1
XMPH cn B VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1
XMNO CO cn VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMPO CO cn VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
.ends ha_1_hv
