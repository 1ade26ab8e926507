3T XOR of Fig. 2(a): degraded 0 at A=B=0, pass PMOS threshold and receiving NMOS margin
* XOR devices of XX2, kept equal to cells/xx2_hv.spice
.param pmos_w=1.1u pmos_l=0.5u nmos_w=0.5u nmos_l=0.45u

* NMOS of the receiving INV_1, as in cells/inv_1_hv.spice
.param receiver_w=1.0u receiver_l=0.45u

.param cload=10f

* Threshold criterion |Id| = 100 nA x W/L
.param icc=100n

.subckt xor3t a b h vdd vss
XM1 h a vss vss sg13_hv_nmos w={nmos_w} l={nmos_l} ng=1
XM2 h a b vdd sg13_hv_pmos w={pmos_w} l={pmos_l} ng=1
XM3 h b a vdd sg13_hv_pmos w={pmos_w} l={pmos_l} ng=1
.ends xor3t

VDD vdd 0 {vdd}
VSS vss 0 0

* R11 path
* A stays at 0 and B falls at 1 ns with H settled high. H is read 5 ns after the edge ends.
VA a 0 0
VB b 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
XDUT a b h vdd vss xor3t
CH h 0 {cload}
BPCT hpct 0 V = 100 * v(h) / v(vdd)

* Sweep as a fraction of VDD, 0 during the transient
VK k 0 0

* Pass PMOS at the bias of M3
* Its source is set to the settled 0 after the transient, body at VDD, drain at 0 V.
VPS ps 0 0
BPG pg 0 V = v(ps) - v(k) * v(vdd)
XMT pd pg ps vdd sg13_hv_pmos w={pmos_w} l={pmos_l} ng=1
VPD pd 0 0
BPN pnorm 0 V = i(VPD) / ({icc} * {pmos_w} / {pmos_l})
BPSG psg 0 V = v(ps) - v(pg)

* Receiving INV_1
* Y is held at VDD, so the current at its VSS pin is that of its NMOS alone.
BRG rg 0 V = v(k) * v(vdd)
XRX rg ry vdd rvss inv_1_hv
VRY ry 0 {vdd}
VRS rvss 0 0
BRN rnorm 0 V = i(VRS) / ({icc} * {receiver_w} / {receiver_l})

.control
set num_threads=1

* Settled 0
tran 5p 7n
meas tran low00 find v(h) at=6.1n
meas tran low00_pct find v(hpct) at=6.1n

* Thresholds and the swing limit
alter VPS dc = low00
* Sweep past 1 to keep the measures at 1 inside the sweep after rounding
dc VK 0 1.01 0.0005
meas dc vtp_cc find v(psg) when v(pnorm)=1
meas dc vtn_cc find v(rg) when v(rnorm)=1
meas dc id_vtn find i(VRS) when v(rnorm)=1
meas dc id_off find i(VRS) at=0
meas dc id_limit find i(VRS) at=0.05
meas dc id_on find i(VRS) at=1
meas dc limit_vgs find v(rg) at=0.05

let low00_over_vtp = tran1.low00 / vtp_cc
let limit_leak_ratio = id_limit / id_off
let limit_margin_dec = log10(id_on / id_limit)
let limit_to_vtn_dec = log10(id_vtn / id_limit)
let limit_below_vtn = vtn_cc - limit_vgs
print low00_over_vtp limit_leak_ratio limit_margin_dec limit_to_vtn_dec limit_below_vtn
.endc
.end
