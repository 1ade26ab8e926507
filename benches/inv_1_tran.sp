INV_1 transient on the extracted netlist
* corner.inc holds the model section, .param vdd and .temp of one corner
.include corner.inc
.include inv_1_hv.spice

VDD vdd 0 {vdd}
VSS vss 0 0
VA a 0 PULSE(0 {vdd} 1n 100p 100p 4.9n 10n)
X1 a y vdd vss inv_1_hv
C1 y 0 10f

.options num_threads=1
.tran 1p 12n

.meas tran tphl trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran tplh trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
.end
