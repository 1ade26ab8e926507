* split_column schematic, for the router's drc and lvs cases
.subckt split_column_hv A B Y Z VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP Z B VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
.ends
