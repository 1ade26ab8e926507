* BUF_4 schematic
.subckt buf_4_hv A X VDD VSS
XMNA an A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMPA an A VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
XMN1 X an VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN2 X an VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN3 X an VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN4 X an VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 X an VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
XMP2 X an VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
XMP3 X an VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
XMP4 X an VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
.ends buf_4_hv
