* INV_4 schematic
.subckt inv_4_hv A Y VDD VSS
XMN1 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN2 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN3 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN4 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 Y A VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
XMP2 Y A VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
XMP3 Y A VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
XMP4 Y A VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
.ends inv_4_hv
