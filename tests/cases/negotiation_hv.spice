* negotiation schematic, for the router's drc and lvs cases
.subckt negotiation_hv A B Y Z VDD VSS
XMN1 Y B Z VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN2 Z B Y VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 Y B Z VDD sg13_hv_pmos w=1.1u l=0.5u ng=1
XMP2 Z A Y VDD sg13_hv_pmos w=1.1u l=0.5u ng=1
.ends
