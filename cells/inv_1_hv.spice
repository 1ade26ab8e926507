* INV_1 schematic
.subckt inv_1_hv A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
.ends inv_1_hv
