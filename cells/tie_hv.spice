* TIE schematic
.subckt tie_hv HI LO VDD VSS
XMPS HI HI VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
XMPH HI LO VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
XMNL LO HI VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMNS LO LO VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends tie_hv
