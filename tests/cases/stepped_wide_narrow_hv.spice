* stepped_wide_narrow schematic, for the router's drc and lvs cases
.subckt stepped_wide_narrow_hv A B Y VDD VSS
XMN1 Y A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1
XMN2 VSS B Y VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP1 Y A VDD VDD sg13_hv_pmos w=2.20u l=0.5u ng=1
XMP2 VDD B Y VDD sg13_hv_pmos w=1.10u l=0.5u ng=1
.ends
