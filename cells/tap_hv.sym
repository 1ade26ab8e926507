# TAP: NWell and substrate ties, also the row's end cap and filler
cell tap_hv
class welltap
sites 1
ports VDD VSS

ptap VSS 1
ntap VDD 1
