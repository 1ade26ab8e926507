* zone_edge schematic, for the router's drc and lvs cases
.subckt zone_edge_hv A B Y Z VDD VSS
XMN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMN2 VSS B Z VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP1 Y A VDD VDD sg13_hv_pmos w=0.6u l=0.5u ng=1
XMP2 VDD B Z VDD sg13_hv_pmos w=0.3u l=0.5u ng=1
.ends
