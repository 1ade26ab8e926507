INV_1 ten transients in one ngspice session
* corner.inc holds the model section, .param vdd and .temp of one corner
.include corner.inc
.include inv_1_hv.spice

VDD vdd 0 {vdd}
VSS vss 0 0
VA a 0 PULSE(0 {vdd} 1n 100p 100p 4.9n 10n)
X1 a y vdd vss inv_1_hv
C1 y 0 10f

.options num_threads=1
.control
let run = 0
while run < 10
  tran 1p 12n
  * the measure only counts the runs
  meas tran tphl trig v(a) val=1.5 rise=1 targ v(y) val=1.5 fall=1
  let run = run + 1
end
quit
.endc
.end
