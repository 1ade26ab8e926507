HA_1 output swing, delay and energy over the 12 ordered input transitions
* Written by python3 benches/swing_deck.py benches/ha1_swing.toml, from the vectors and copies of that description.

* complements of A and B, inverted again by each copy's INV_1 drivers
VSA sa 0 PWL(0 {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0
+ 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0
+ 120n 0 120.1n {vdd})
VSB sb 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 50n {vdd} 50.1n 0
+ 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0
+ 120n 0 120.1n {vdd})
VSS vss 0 0

* transmission gate of INV_1 sizes, always on
.subckt tg_on A Y VDD VSS
XMN Y VDD A VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP Y VSS A VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
.ends tg_on

* Every copy has its own supplies: the cell, its loaded drivers, and idle drivers that switch
* with them and load nothing. The energy is cell plus drivers less idle, which keeps the charge
* that the cell takes through its pass inputs.

* INV_1 drive
Vcell vdd_cell 0 {vdd}
Vdrive vdd_drive 0 {vdd}
Vidle vdd_idle 0 {vdd}
XDA sa a vdd_drive vss inv_1_hv
XIA sa idle_a vdd_idle vss inv_1_hv
XDB sb b vdd_drive vss inv_1_hv
XIB sb idle_b vdd_idle vss inv_1_hv
XDUT a b s co vdd_cell vss ha_1_hv
CS s 0 10f
CCO co 0 10f

* INV_1 drive and 1 transmission gate level
Vcell_tg1 vdd_cell_tg1 0 {vdd}
Vdrive_tg1 vdd_drive_tg1 0 {vdd}
Vidle_tg1 vdd_idle_tg1 0 {vdd}
XDA_tg1 sa a_tg1_0 vdd_drive_tg1 vss inv_1_hv
XTA1_tg1 a_tg1_0 a_tg1 vdd_drive_tg1 vss tg_on
XIA_tg1 sa idle_a_tg1_0 vdd_idle_tg1 vss inv_1_hv
XITA1_tg1 idle_a_tg1_0 idle_a_tg1 vdd_idle_tg1 vss tg_on
XDB_tg1 sb b_tg1_0 vdd_drive_tg1 vss inv_1_hv
XTB1_tg1 b_tg1_0 b_tg1 vdd_drive_tg1 vss tg_on
XIB_tg1 sb idle_b_tg1_0 vdd_idle_tg1 vss inv_1_hv
XITB1_tg1 idle_b_tg1_0 idle_b_tg1 vdd_idle_tg1 vss tg_on
XDUT_tg1 a_tg1 b_tg1 s_tg1 co_tg1 vdd_cell_tg1 vss ha_1_hv
CS_tg1 s_tg1 0 10f
CCO_tg1 co_tg1 0 10f

* INV_1 drive and 2 transmission gate levels
Vcell_tg2 vdd_cell_tg2 0 {vdd}
Vdrive_tg2 vdd_drive_tg2 0 {vdd}
Vidle_tg2 vdd_idle_tg2 0 {vdd}
XDA_tg2 sa a_tg2_0 vdd_drive_tg2 vss inv_1_hv
XTA1_tg2 a_tg2_0 a_tg2_1 vdd_drive_tg2 vss tg_on
XTA2_tg2 a_tg2_1 a_tg2 vdd_drive_tg2 vss tg_on
XIA_tg2 sa idle_a_tg2_0 vdd_idle_tg2 vss inv_1_hv
XITA1_tg2 idle_a_tg2_0 idle_a_tg2_1 vdd_idle_tg2 vss tg_on
XITA2_tg2 idle_a_tg2_1 idle_a_tg2 vdd_idle_tg2 vss tg_on
XDB_tg2 sb b_tg2_0 vdd_drive_tg2 vss inv_1_hv
XTB1_tg2 b_tg2_0 b_tg2_1 vdd_drive_tg2 vss tg_on
XTB2_tg2 b_tg2_1 b_tg2 vdd_drive_tg2 vss tg_on
XIB_tg2 sb idle_b_tg2_0 vdd_idle_tg2 vss inv_1_hv
XITB1_tg2 idle_b_tg2_0 idle_b_tg2_1 vdd_idle_tg2 vss tg_on
XITB2_tg2 idle_b_tg2_1 idle_b_tg2 vdd_idle_tg2 vss tg_on
XDUT_tg2 a_tg2 b_tg2 s_tg2 co_tg2 vdd_cell_tg2 vss ha_1_hv
CS_tg2 s_tg2 0 10f
CCO_tg2 co_tg2 0 10f

* INV_1 drive and 3 transmission gate levels
Vcell_tg3 vdd_cell_tg3 0 {vdd}
Vdrive_tg3 vdd_drive_tg3 0 {vdd}
Vidle_tg3 vdd_idle_tg3 0 {vdd}
XDA_tg3 sa a_tg3_0 vdd_drive_tg3 vss inv_1_hv
XTA1_tg3 a_tg3_0 a_tg3_1 vdd_drive_tg3 vss tg_on
XTA2_tg3 a_tg3_1 a_tg3_2 vdd_drive_tg3 vss tg_on
XTA3_tg3 a_tg3_2 a_tg3 vdd_drive_tg3 vss tg_on
XIA_tg3 sa idle_a_tg3_0 vdd_idle_tg3 vss inv_1_hv
XITA1_tg3 idle_a_tg3_0 idle_a_tg3_1 vdd_idle_tg3 vss tg_on
XITA2_tg3 idle_a_tg3_1 idle_a_tg3_2 vdd_idle_tg3 vss tg_on
XITA3_tg3 idle_a_tg3_2 idle_a_tg3 vdd_idle_tg3 vss tg_on
XDB_tg3 sb b_tg3_0 vdd_drive_tg3 vss inv_1_hv
XTB1_tg3 b_tg3_0 b_tg3_1 vdd_drive_tg3 vss tg_on
XTB2_tg3 b_tg3_1 b_tg3_2 vdd_drive_tg3 vss tg_on
XTB3_tg3 b_tg3_2 b_tg3 vdd_drive_tg3 vss tg_on
XIB_tg3 sb idle_b_tg3_0 vdd_idle_tg3 vss inv_1_hv
XITB1_tg3 idle_b_tg3_0 idle_b_tg3_1 vdd_idle_tg3 vss tg_on
XITB2_tg3 idle_b_tg3_1 idle_b_tg3_2 vdd_idle_tg3 vss tg_on
XITB3_tg3 idle_b_tg3_2 idle_b_tg3 vdd_idle_tg3 vss tg_on
XDUT_tg3 a_tg3 b_tg3 s_tg3 co_tg3 vdd_cell_tg3 vss ha_1_hv
CS_tg3 s_tg3 0 10f
CCO_tg3 co_tg3 0 10f

.options num_threads=1

* Steps of at most 50 ps. In xx2_swing, steps of at most 5 ps moved the delay and the
* energy by less than 0.2 % against 50 ps and took eight times as long.
.tran 10p 130n 0 50p

* In batch mode ngspice runs the .tran again after the control block, so the block ends with quit.
.control
run
set wr_singlescale
set wr_vecnames
wrdata ha1_swing.txt v(a) v(b) v(s) v(co) v(vdd_cell) v(vdd_drive) v(vdd_idle) i(vcell) i(vdrive) i(vidle) v(a_tg1) v(b_tg1) v(s_tg1) v(co_tg1) v(vdd_cell_tg1) v(vdd_drive_tg1) v(vdd_idle_tg1) i(vcell_tg1) i(vdrive_tg1) i(vidle_tg1) v(a_tg2) v(b_tg2) v(s_tg2) v(co_tg2) v(vdd_cell_tg2) v(vdd_drive_tg2) v(vdd_idle_tg2) i(vcell_tg2) i(vdrive_tg2) i(vidle_tg2) v(a_tg3) v(b_tg3) v(s_tg3) v(co_tg3) v(vdd_cell_tg3) v(vdd_drive_tg3) v(vdd_idle_tg3) i(vcell_tg3) i(vdrive_tg3) i(vidle_tg3)
quit
.endc
.end
