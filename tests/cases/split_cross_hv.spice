* split_cross schematic, for the router's drc and lvs cases
.subckt split_cross_hv A B Y Z VDD VSS
XMN1 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN2 VSS B Y VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 Z B VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
XMP2 VDD A Z VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
.ends
