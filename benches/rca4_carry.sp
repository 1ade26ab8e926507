Carry chain of four FA18 cells as the rca4 block drives and loads them
* Written by python3 benches/rca4_carry_deck.py benches/rca4_carry.toml, from the vectors and copies of that description.

* complements of the inputs, inverted again by each copy's INV_1 drivers
VSA0 sa0 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0
+ 220n 0 220.1n {vdd})
VSA1 sa1 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0
+ 220n 0 220.1n {vdd})
VSA2 sa2 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 180n 0 180.1n {vdd} 190n {vdd} 190.1n 0
+ 220n 0 220.1n {vdd})
VSA3 sa3 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 200n 0 200.1n {vdd} 210n {vdd} 210.1n 0
+ 220n 0 220.1n {vdd})
VSB0 sb0 0 PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd}
+ 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 130n {vdd} 130.1n 0)
VSB1 sb1 0 PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd}
+ 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 130n {vdd} 130.1n 0)
VSB2 sb2 0 PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd}
+ 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 130n {vdd} 130.1n 0)
VSB3 sb3 0 PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd}
+ 100n {vdd} 100.1n 0 110n 0 110.1n {vdd} 130n {vdd} 130.1n 0)
VSSUB ssub 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 30n 0 30.1n {vdd} 120n {vdd} 120.1n 0
+ 230n 0 230.1n {vdd})
VSS vss 0 0

* transmission gate of INV_1 sizes, always on
.subckt tg_on A Y VDD VSS
XMN Y VDD A VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP Y VSS A VDD sg13_hv_pmos w=2.2u l=0.5u ng=1
.ends tg_on

* No wiring is added between the cells. Each cell's own wiring is in its extracted netlist,
* and the wires of the routed block are left out.

* Each copy starts from node sets at the first vector, because without them some legal
* XX2 sizes failed the operating point.
* .ic gave equal figures, but a node set only seeds the solver and holds no node.

* block drive
Vcell vdd_cell 0 {vdd}
Vdrive vdd_drive 0 {vdd}
XDA0 sa0 a0 vdd_drive vss inv_1_hv
XDB0 sb0 b0 vdd_drive vss inv_1_hv
XDA1 sa1 a1 vdd_drive vss inv_1_hv
XDB1 sb1 b1 vdd_drive vss inv_1_hv
XDA2 sa2 a2 vdd_drive vss inv_1_hv
XDB2 sb2 b2 vdd_drive vss inv_1_hv
XDA3 sa3 a3 vdd_drive vss inv_1_hv
XDB3 sb3 b3 vdd_drive vss inv_1_hv
XDSUB ssub sub vdd_drive vss inv_1_hv
XBSUB sub sub_buffered vdd_cell vss buf_4_hv
XOR0 b0 sub_buffered bx0 bxn0 vdd_cell vss xx2_hv
XFA0 a0 bx0 sub_buffered s0 co0 vdd_cell vss fa18_hv
XSR0 s0 sn0 vdd_cell vss inv_1_hv
XSD0 sn0 so0 vdd_cell vss inv_1_hv
CS0 so0 0 10f
XOR1 b1 sub_buffered bx1 bxn1 vdd_cell vss xx2_hv
XFA1 a1 bx1 co0 s1 co1 vdd_cell vss fa18_hv
XSR1 s1 sn1 vdd_cell vss inv_1_hv
XSD1 sn1 so1 vdd_cell vss inv_1_hv
CS1 so1 0 10f
XOR2 b2 sub_buffered bx2 bxn2 vdd_cell vss xx2_hv
XFA2 a2 bx2 co1 s2 co2 vdd_cell vss fa18_hv
XSR2 s2 sn2 vdd_cell vss inv_1_hv
XSD2 sn2 so2 vdd_cell vss inv_1_hv
CS2 so2 0 10f
XOR3 b3 sub_buffered bx3 bxn3 vdd_cell vss xx2_hv
XFA3 a3 bx3 co2 s3 co3 vdd_cell vss fa18_hv
XSR3 s3 sn3 vdd_cell vss inv_1_hv
XSD3 sn3 so3 vdd_cell vss inv_1_hv
CS3 so3 0 10f
XR0 co3 cout_n vdd_cell vss inv_1_hv
XR1 cout_n cout vdd_cell vss inv_4_hv
CCOUT cout 0 10f

* start at the first vector
.nodeset v(a0)=0 v(a1)=0 v(a2)=0 v(a3)=0 v(b0)={vdd} v(b1)={vdd}
+ v(b2)={vdd} v(b3)={vdd} v(sub)=0 v(co0)=0 v(co1)=0 v(co2)=0
+ v(co3)=0 v(sub_buffered)=0 v(bx0)={vdd} v(bxn0)=0 v(s0)={vdd} v(sn0)=0
+ v(so0)={vdd} v(bx1)={vdd} v(bxn1)=0 v(s1)={vdd} v(sn1)=0 v(so1)={vdd}
+ v(bx2)={vdd} v(bxn2)=0 v(s2)={vdd} v(sn2)=0 v(so2)={vdd} v(bx3)={vdd}
+ v(bxn3)=0 v(s3)={vdd} v(sn3)=0 v(so3)={vdd} v(cout_n)={vdd} v(cout)=0

* block drive, A and B behind 3 transmission gate levels
Vcell_tg3 vdd_cell_tg3 0 {vdd}
Vdrive_tg3 vdd_drive_tg3 0 {vdd}
XDA0_tg3 sa0 a0_tg3_0 vdd_drive_tg3 vss inv_1_hv
XTA01_tg3 a0_tg3_0 a0_tg3_1 vdd_drive_tg3 vss tg_on
XTA02_tg3 a0_tg3_1 a0_tg3_2 vdd_drive_tg3 vss tg_on
XTA03_tg3 a0_tg3_2 a0_tg3 vdd_drive_tg3 vss tg_on
XDB0_tg3 sb0 b0_tg3_0 vdd_drive_tg3 vss inv_1_hv
XTB01_tg3 b0_tg3_0 b0_tg3_1 vdd_drive_tg3 vss tg_on
XTB02_tg3 b0_tg3_1 b0_tg3_2 vdd_drive_tg3 vss tg_on
XTB03_tg3 b0_tg3_2 b0_tg3 vdd_drive_tg3 vss tg_on
XDA1_tg3 sa1 a1_tg3_0 vdd_drive_tg3 vss inv_1_hv
XTA11_tg3 a1_tg3_0 a1_tg3_1 vdd_drive_tg3 vss tg_on
XTA12_tg3 a1_tg3_1 a1_tg3_2 vdd_drive_tg3 vss tg_on
XTA13_tg3 a1_tg3_2 a1_tg3 vdd_drive_tg3 vss tg_on
XDB1_tg3 sb1 b1_tg3_0 vdd_drive_tg3 vss inv_1_hv
XTB11_tg3 b1_tg3_0 b1_tg3_1 vdd_drive_tg3 vss tg_on
XTB12_tg3 b1_tg3_1 b1_tg3_2 vdd_drive_tg3 vss tg_on
XTB13_tg3 b1_tg3_2 b1_tg3 vdd_drive_tg3 vss tg_on
XDA2_tg3 sa2 a2_tg3_0 vdd_drive_tg3 vss inv_1_hv
XTA21_tg3 a2_tg3_0 a2_tg3_1 vdd_drive_tg3 vss tg_on
XTA22_tg3 a2_tg3_1 a2_tg3_2 vdd_drive_tg3 vss tg_on
XTA23_tg3 a2_tg3_2 a2_tg3 vdd_drive_tg3 vss tg_on
XDB2_tg3 sb2 b2_tg3_0 vdd_drive_tg3 vss inv_1_hv
XTB21_tg3 b2_tg3_0 b2_tg3_1 vdd_drive_tg3 vss tg_on
XTB22_tg3 b2_tg3_1 b2_tg3_2 vdd_drive_tg3 vss tg_on
XTB23_tg3 b2_tg3_2 b2_tg3 vdd_drive_tg3 vss tg_on
XDA3_tg3 sa3 a3_tg3_0 vdd_drive_tg3 vss inv_1_hv
XTA31_tg3 a3_tg3_0 a3_tg3_1 vdd_drive_tg3 vss tg_on
XTA32_tg3 a3_tg3_1 a3_tg3_2 vdd_drive_tg3 vss tg_on
XTA33_tg3 a3_tg3_2 a3_tg3 vdd_drive_tg3 vss tg_on
XDB3_tg3 sb3 b3_tg3_0 vdd_drive_tg3 vss inv_1_hv
XTB31_tg3 b3_tg3_0 b3_tg3_1 vdd_drive_tg3 vss tg_on
XTB32_tg3 b3_tg3_1 b3_tg3_2 vdd_drive_tg3 vss tg_on
XTB33_tg3 b3_tg3_2 b3_tg3 vdd_drive_tg3 vss tg_on
XDSUB_tg3 ssub sub_tg3 vdd_drive_tg3 vss inv_1_hv
XBSUB_tg3 sub_tg3 sub_buffered_tg3 vdd_cell_tg3 vss buf_4_hv
XOR0_tg3 b0_tg3 sub_buffered_tg3 bx0_tg3 bxn0_tg3 vdd_cell_tg3 vss xx2_hv
XFA0_tg3 a0_tg3 bx0_tg3 sub_buffered_tg3 s0_tg3 co0_tg3 vdd_cell_tg3 vss fa18_hv
XSR0_tg3 s0_tg3 sn0_tg3 vdd_cell_tg3 vss inv_1_hv
XSD0_tg3 sn0_tg3 so0_tg3 vdd_cell_tg3 vss inv_1_hv
CS0_tg3 so0_tg3 0 10f
XOR1_tg3 b1_tg3 sub_buffered_tg3 bx1_tg3 bxn1_tg3 vdd_cell_tg3 vss xx2_hv
XFA1_tg3 a1_tg3 bx1_tg3 co0_tg3 s1_tg3 co1_tg3 vdd_cell_tg3 vss fa18_hv
XSR1_tg3 s1_tg3 sn1_tg3 vdd_cell_tg3 vss inv_1_hv
XSD1_tg3 sn1_tg3 so1_tg3 vdd_cell_tg3 vss inv_1_hv
CS1_tg3 so1_tg3 0 10f
XOR2_tg3 b2_tg3 sub_buffered_tg3 bx2_tg3 bxn2_tg3 vdd_cell_tg3 vss xx2_hv
XFA2_tg3 a2_tg3 bx2_tg3 co1_tg3 s2_tg3 co2_tg3 vdd_cell_tg3 vss fa18_hv
XSR2_tg3 s2_tg3 sn2_tg3 vdd_cell_tg3 vss inv_1_hv
XSD2_tg3 sn2_tg3 so2_tg3 vdd_cell_tg3 vss inv_1_hv
CS2_tg3 so2_tg3 0 10f
XOR3_tg3 b3_tg3 sub_buffered_tg3 bx3_tg3 bxn3_tg3 vdd_cell_tg3 vss xx2_hv
XFA3_tg3 a3_tg3 bx3_tg3 co2_tg3 s3_tg3 co3_tg3 vdd_cell_tg3 vss fa18_hv
XSR3_tg3 s3_tg3 sn3_tg3 vdd_cell_tg3 vss inv_1_hv
XSD3_tg3 sn3_tg3 so3_tg3 vdd_cell_tg3 vss inv_1_hv
CS3_tg3 so3_tg3 0 10f
XR0_tg3 co3_tg3 cout_n_tg3 vdd_cell_tg3 vss inv_1_hv
XR1_tg3 cout_n_tg3 cout_tg3 vdd_cell_tg3 vss inv_4_hv
CCOUT_tg3 cout_tg3 0 10f

* start at the first vector
.nodeset v(a0_tg3_0)=0 v(a0_tg3_1)=0 v(a0_tg3_2)=0 v(a0_tg3)=0 v(a1_tg3_0)=0 v(a1_tg3_1)=0
+ v(a1_tg3_2)=0 v(a1_tg3)=0 v(a2_tg3_0)=0 v(a2_tg3_1)=0 v(a2_tg3_2)=0 v(a2_tg3)=0
+ v(a3_tg3_0)=0 v(a3_tg3_1)=0 v(a3_tg3_2)=0 v(a3_tg3)=0 v(b0_tg3_0)={vdd} v(b0_tg3_1)={vdd}
+ v(b0_tg3_2)={vdd} v(b0_tg3)={vdd} v(b1_tg3_0)={vdd} v(b1_tg3_1)={vdd} v(b1_tg3_2)={vdd} v(b1_tg3)={vdd}
+ v(b2_tg3_0)={vdd} v(b2_tg3_1)={vdd} v(b2_tg3_2)={vdd} v(b2_tg3)={vdd} v(b3_tg3_0)={vdd} v(b3_tg3_1)={vdd}
+ v(b3_tg3_2)={vdd} v(b3_tg3)={vdd} v(sub_tg3)=0 v(co0_tg3)=0 v(co1_tg3)=0 v(co2_tg3)=0
+ v(co3_tg3)=0 v(sub_buffered_tg3)=0 v(bx0_tg3)={vdd} v(bxn0_tg3)=0 v(s0_tg3)={vdd} v(sn0_tg3)=0
+ v(so0_tg3)={vdd} v(bx1_tg3)={vdd} v(bxn1_tg3)=0 v(s1_tg3)={vdd} v(sn1_tg3)=0 v(so1_tg3)={vdd}
+ v(bx2_tg3)={vdd} v(bxn2_tg3)=0 v(s2_tg3)={vdd} v(sn2_tg3)=0 v(so2_tg3)={vdd} v(bx3_tg3)={vdd}
+ v(bxn3_tg3)=0 v(s3_tg3)={vdd} v(sn3_tg3)=0 v(so3_tg3)={vdd} v(cout_n_tg3)={vdd} v(cout_tg3)=0

.options num_threads=1

* Steps of at most 50 ps, as in the swing benches.
.tran 10p 240n 0 50p

* In batch mode ngspice runs the .tran again after the control block, so the block ends with quit.
.control
run
set wr_singlescale
set wr_vecnames
wrdata rca4_carry.txt v(a0) v(a1) v(a2) v(a3) v(b0) v(b1) v(b2) v(b3) v(sub) v(co0) v(co1) v(co2) v(co3) v(sub_buffered) v(bx0) v(bx1) v(bx2) v(bx3) v(cout) v(vdd_cell) v(a0_tg3) v(a1_tg3) v(a2_tg3) v(a3_tg3) v(b0_tg3) v(b1_tg3) v(b2_tg3) v(b3_tg3) v(sub_tg3) v(co0_tg3) v(co1_tg3) v(co2_tg3) v(co3_tg3) v(sub_buffered_tg3) v(bx0_tg3) v(bx1_tg3) v(bx2_tg3) v(bx3_tg3) v(cout_tg3) v(vdd_cell_tg3)
quit
.endc
.end
