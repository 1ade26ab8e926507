TIE power-up: HI and LO from a supply ramped up from 0 V, slowly and fast, into the block's loads
* Both ramps end at 1 us, and the levels are judged from 10 ns after that to the end of the run.

VSS vss 0 0
VSLOW vdd_slow 0 PWL(0 0 1u {vdd})
VFAST vdd_fast 0 PWL(0 0 0.99u 0 1u {vdd})

* 10 fF on HI and on LO
XC_SLOW hi_c_slow lo_c_slow vdd_slow vss tie_hv
CHI_C_SLOW hi_c_slow 0 10f
CLO_C_SLOW lo_c_slow 0 10f
XC_FAST hi_c_fast lo_c_fast vdd_fast vss tie_hv
CHI_C_FAST hi_c_fast 0 10f
CLO_C_FAST lo_c_fast 0 10f

* HI into the B pin of an XX2 whose A an INV_1 holds at 0 (HI then feeds X through the pass PMOS), LO open
XT0_SLOW hi_0_slow lo_0_slow vdd_slow vss tie_hv
XD0_SLOW vdd_slow a_0_slow vdd_slow vss inv_1_hv
XX0_SLOW a_0_slow hi_0_slow x_0_slow xn_0_slow vdd_slow vss xx2_hv
CX0_SLOW x_0_slow 0 10f
CXN0_SLOW xn_0_slow 0 10f
XT0_FAST hi_0_fast lo_0_fast vdd_fast vss tie_hv
XD0_FAST vdd_fast a_0_fast vdd_fast vss inv_1_hv
XX0_FAST a_0_fast hi_0_fast x_0_fast xn_0_fast vdd_fast vss xx2_hv
CX0_FAST x_0_fast 0 10f
CXN0_FAST xn_0_fast 0 10f

* the same with A held at 1
XT1_SLOW hi_1_slow lo_1_slow vdd_slow vss tie_hv
XD1_SLOW vss a_1_slow vdd_slow vss inv_1_hv
XX1_SLOW a_1_slow hi_1_slow x_1_slow xn_1_slow vdd_slow vss xx2_hv
CX1_SLOW x_1_slow 0 10f
CXN1_SLOW xn_1_slow 0 10f
XT1_FAST hi_1_fast lo_1_fast vdd_fast vss tie_hv
XD1_FAST vss a_1_fast vdd_fast vss inv_1_hv
XX1_FAST a_1_fast hi_1_fast x_1_fast xn_1_fast vdd_fast vss xx2_hv
CX1_FAST x_1_fast 0 10f
CXN1_FAST xn_1_fast 0 10f

* On a steady supply, a copy started the wrong way round (HI at 0 V, LO at VDD) with 10 fF on each output
VSTEADY vdd_steady 0 {vdd}
XW hi_w lo_w vdd_steady vss tie_hv
CHI_W hi_w 0 10f
CLO_W lo_w 0 10f
.ic v(hi_w)=0 v(lo_w)={vdd}
BWRONG hi_w_pct 0 V = 100 / {vdd} * v(hi_w)
BLOW hi_w_low 0 V = 1e9 * u(95 - v(hi_w_pct))

* worst HI and LO of the six ramped copies, then of all seven, in % of the corner's VDD
BHIR hi_ramp 0 V = 100 / {vdd} * min(min(min(v(hi_c_slow), v(hi_c_fast)), min(v(hi_0_slow), v(hi_0_fast))), min(v(hi_1_slow), v(hi_1_fast)))
BLOR lo_ramp 0 V = 100 / {vdd} * max(max(max(v(lo_c_slow), v(lo_c_fast)), max(v(lo_0_slow), v(lo_0_fast))), max(v(lo_1_slow), v(lo_1_fast)))
BHI hi_worst 0 V = min(v(hi_ramp), v(hi_w_pct))
BLO lo_worst 0 V = max(v(lo_ramp), 100 / {vdd} * v(lo_w))

* a settled copy on a supply of its own, for the standing current
VSTAND vdd_stand 0 {vdd}
XS hi_s lo_s vdd_stand vss tie_hv

* how far HI of the 10 fF copy trails the slow ramp (mV)
BLAG hi_lag 0 V = 1000 * (v(vdd_slow) - v(hi_c_slow))

.control
set num_threads=1

tran 0.1n 2u 0 0.5n
meas tran tie_hi_min_pct min v(hi_worst) from=1.01u to=2u
meas tran tie_lo_max_pct max v(lo_worst) from=1.01u to=2u
meas tran tie_lo_peak_pct max v(lo_ramp) from=0 to=1u
meas tran tie_hi_lag_mid_mv find v(hi_lag) at=0.5u
meas tran tie_wrong_ns integ v(hi_w_low) from=0 to=2u

* Take the magnitude, because the settled cell draws only the operating point's residual, of either sign.
op
let tie_standing_fa = abs(i(vstand)) * 1e15
print tie_standing_fa
.endc
.end
