* step_long_gate schematic, for the router's drc and lvs cases
.subckt step_long_gate_hv A B Y VDD VSS
XMN1 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.55u ng=1
XMN2 VSS B Y VSS sg13_hv_nmos w=0.5u l=0.55u ng=1
XMP1 Y A VDD VDD sg13_hv_pmos w=1.1u l=0.55u ng=1
XMP2 VDD B Y VDD sg13_hv_pmos w=2.2u l=0.55u ng=1
.ends
