* via_on_landing schematic, for the router's drc and lvs cases
* the B devices have drain and source on Y, as drawn
.subckt via_on_landing_hv A B Y VDD VSS
XMN1 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN2 Y B Y VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN3 VSS A Y VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 Y A VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
XMP2 Y B Y VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
XMP3 VDD A Y VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
.ends
