* XX2 schematic: X = A ^ B, XN = !(A ^ B)
.subckt xx2_hv A B X XN VDD VSS
* 3T XOR, pull-down footed by B
XMPA X A B VDD sg13_hv_pmos w=1.1u l=0.5u ng=1
XMPB X B A VDD sg13_hv_pmos w=1.1u l=0.5u ng=1
XMNA X A nx VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMNB nx B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* 3T XNOR, pull-up headed by B
XMNC XN A B VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMND XN B A VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPC XN A px VDD sg13_hv_pmos w=0.9u l=0.5u ng=1
XMPD px B VDD VDD sg13_hv_pmos w=0.9u l=0.5u ng=1
* feedback loop
XMNL X XN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPL XN X VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1
.ends xx2_hv
