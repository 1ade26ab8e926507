Transmission-gate on-resistance of modules 2 and 3 at typ
.lib cornerMOShv.lib mos_tt
.temp 25
.param vdd=3.3

VDD vdd 0 {vdd}
VG g 0 {vdd}
VGN gn 0 0
* the gate passes from node a to node b, 50 mV apart, at the swept level
VA a 0 1.65
VB b 0 1.60
XN a g b 0 sg13_hv_nmos w=1.0u l=0.45u ng=1
XP a gn b vdd sg13_hv_pmos w=2.2u l=0.50u ng=1

.control
foreach level 0.3 0.8 1.3 1.65 2.0 2.5 3.0
  alter VA dc = $level
  alter VB dc = $level - 0.05
  op
  let ron = 0.05 / abs(i(VA))
  echo "level $level ron" $&ron
end
quit
.endc
.end
