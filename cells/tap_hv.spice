* TAP schematic: the ties are wires
.subckt tap_hv VDD VSS
.ends tap_hv
