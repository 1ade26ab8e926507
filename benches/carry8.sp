Carry chain of eight FA18 cells, plain and restored after the fourth stage
* Written by python3 benches/carry_chain_deck.py benches/carry8.toml, from the vectors and copies of that description.

* complements of the inputs, inverted again by each copy's INV_1 drivers
VSA0 sa0 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 70n 0 70.1n {vdd})
VSA1 sa1 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 70n 0 70.1n {vdd})
VSA2 sa2 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 70n 0 70.1n {vdd})
VSA3 sa3 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 70n 0 70.1n {vdd})
VSA4 sa4 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 70n 0 70.1n {vdd})
VSA5 sa5 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 70n 0 70.1n {vdd})
VSA6 sa6 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 70n 0 70.1n {vdd})
VSA7 sa7 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 70n 0 70.1n {vdd})
VSB0 sb0 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0
+ 100n 0 100.1n {vdd})
VSB1 sb1 0 PWL(0 {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd})
VSB2 sb2 0 PWL(0 {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd})
VSB3 sb3 0 PWL(0 {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd})
VSB4 sb4 0 PWL(0 {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd})
VSB5 sb5 0 PWL(0 {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd})
VSB6 sb6 0 PWL(0 {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd})
VSB7 sb7 0 PWL(0 {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd})
VSCI sci 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 60n {vdd} 60.1n 0
+ 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd})
VSS vss 0 0

* No wiring is added between the cells. Each cell's own wiring is in its extracted netlist.

* Each copy starts from node sets at the first vector, as rca4_carry does, so that the operating
* point does not rest on gmin stepping.

* chain of 8
Vcell vdd_cell 0 {vdd}
Vdrive vdd_drive 0 {vdd}
XDA0 sa0 a0 vdd_drive vss inv_1_hv
XDA1 sa1 a1 vdd_drive vss inv_1_hv
XDA2 sa2 a2 vdd_drive vss inv_1_hv
XDA3 sa3 a3 vdd_drive vss inv_1_hv
XDA4 sa4 a4 vdd_drive vss inv_1_hv
XDA5 sa5 a5 vdd_drive vss inv_1_hv
XDA6 sa6 a6 vdd_drive vss inv_1_hv
XDA7 sa7 a7 vdd_drive vss inv_1_hv
XDB0 sb0 b0 vdd_drive vss inv_1_hv
XDB1 sb1 b1 vdd_drive vss inv_1_hv
XDB2 sb2 b2 vdd_drive vss inv_1_hv
XDB3 sb3 b3 vdd_drive vss inv_1_hv
XDB4 sb4 b4 vdd_drive vss inv_1_hv
XDB5 sb5 b5 vdd_drive vss inv_1_hv
XDB6 sb6 b6 vdd_drive vss inv_1_hv
XDB7 sb7 b7 vdd_drive vss inv_1_hv
XDCI sci ci vdd_drive vss inv_1_hv
XFA0 a0 b0 ci s0 co0 vdd_cell vss fa18_hv
CS0 s0 0 10f
XFA1 a1 b1 co0 s1 co1 vdd_cell vss fa18_hv
CS1 s1 0 10f
XFA2 a2 b2 co1 s2 co2 vdd_cell vss fa18_hv
CS2 s2 0 10f
XFA3 a3 b3 co2 s3 co3 vdd_cell vss fa18_hv
CS3 s3 0 10f
XFA4 a4 b4 co3 s4 co4 vdd_cell vss fa18_hv
CS4 s4 0 10f
XFA5 a5 b5 co4 s5 co5 vdd_cell vss fa18_hv
CS5 s5 0 10f
XFA6 a6 b6 co5 s6 co6 vdd_cell vss fa18_hv
CS6 s6 0 10f
XFA7 a7 b7 co6 s7 co7 vdd_cell vss fa18_hv
CS7 s7 0 10f
XOUTA co7 cout_n vdd_cell vss inv_1_hv
XOUTB cout_n cout vdd_cell vss inv_1_hv
CCOUT cout 0 10f

* start at the first vector
.nodeset v(a0)=0 v(a1)=0 v(a2)=0 v(a3)=0 v(a4)=0 v(a5)=0
+ v(a6)=0 v(a7)=0 v(b0)=0 v(b1)=0 v(b2)=0 v(b3)=0
+ v(b4)=0 v(b5)=0 v(b6)=0 v(b7)=0 v(ci)=0 v(co0)=0
+ v(co1)=0 v(co2)=0 v(co3)=0 v(co4)=0 v(co5)=0 v(co6)=0
+ v(co7)=0 v(s0)=0 v(s1)=0 v(s2)=0 v(s3)=0 v(s4)=0
+ v(s5)=0 v(s6)=0 v(s7)=0 v(cout_n)={vdd} v(cout)=0

* chain of 8, restored after adder 4
Vcell_r4 vdd_cell_r4 0 {vdd}
Vdrive_r4 vdd_drive_r4 0 {vdd}
XDA0_r4 sa0 a0_r4 vdd_drive_r4 vss inv_1_hv
XDA1_r4 sa1 a1_r4 vdd_drive_r4 vss inv_1_hv
XDA2_r4 sa2 a2_r4 vdd_drive_r4 vss inv_1_hv
XDA3_r4 sa3 a3_r4 vdd_drive_r4 vss inv_1_hv
XDA4_r4 sa4 a4_r4 vdd_drive_r4 vss inv_1_hv
XDA5_r4 sa5 a5_r4 vdd_drive_r4 vss inv_1_hv
XDA6_r4 sa6 a6_r4 vdd_drive_r4 vss inv_1_hv
XDA7_r4 sa7 a7_r4 vdd_drive_r4 vss inv_1_hv
XDB0_r4 sb0 b0_r4 vdd_drive_r4 vss inv_1_hv
XDB1_r4 sb1 b1_r4 vdd_drive_r4 vss inv_1_hv
XDB2_r4 sb2 b2_r4 vdd_drive_r4 vss inv_1_hv
XDB3_r4 sb3 b3_r4 vdd_drive_r4 vss inv_1_hv
XDB4_r4 sb4 b4_r4 vdd_drive_r4 vss inv_1_hv
XDB5_r4 sb5 b5_r4 vdd_drive_r4 vss inv_1_hv
XDB6_r4 sb6 b6_r4 vdd_drive_r4 vss inv_1_hv
XDB7_r4 sb7 b7_r4 vdd_drive_r4 vss inv_1_hv
XDCI_r4 sci ci_r4 vdd_drive_r4 vss inv_1_hv
XFA0_r4 a0_r4 b0_r4 ci_r4 s0_r4 co0_r4 vdd_cell_r4 vss fa18_hv
CS0_r4 s0_r4 0 10f
XFA1_r4 a1_r4 b1_r4 co0_r4 s1_r4 co1_r4 vdd_cell_r4 vss fa18_hv
CS1_r4 s1_r4 0 10f
XFA2_r4 a2_r4 b2_r4 co1_r4 s2_r4 co2_r4 vdd_cell_r4 vss fa18_hv
CS2_r4 s2_r4 0 10f
XFA3_r4 a3_r4 b3_r4 co2_r4 s3_r4 co3_r4 vdd_cell_r4 vss fa18_hv
CS3_r4 s3_r4 0 10f
XR3A_r4 co3_r4 r3_n_r4 vdd_cell_r4 vss inv_1_hv
XR3B_r4 r3_n_r4 r3_r4 vdd_cell_r4 vss inv_1_hv
XFA4_r4 a4_r4 b4_r4 r3_r4 s4_r4 co4_r4 vdd_cell_r4 vss fa18_hv
CS4_r4 s4_r4 0 10f
XFA5_r4 a5_r4 b5_r4 co4_r4 s5_r4 co5_r4 vdd_cell_r4 vss fa18_hv
CS5_r4 s5_r4 0 10f
XFA6_r4 a6_r4 b6_r4 co5_r4 s6_r4 co6_r4 vdd_cell_r4 vss fa18_hv
CS6_r4 s6_r4 0 10f
XFA7_r4 a7_r4 b7_r4 co6_r4 s7_r4 co7_r4 vdd_cell_r4 vss fa18_hv
CS7_r4 s7_r4 0 10f
XOUTA_r4 co7_r4 cout_n_r4 vdd_cell_r4 vss inv_1_hv
XOUTB_r4 cout_n_r4 cout_r4 vdd_cell_r4 vss inv_1_hv
CCOUT_r4 cout_r4 0 10f

* start at the first vector
.nodeset v(a0_r4)=0 v(a1_r4)=0 v(a2_r4)=0 v(a3_r4)=0 v(a4_r4)=0 v(a5_r4)=0
+ v(a6_r4)=0 v(a7_r4)=0 v(b0_r4)=0 v(b1_r4)=0 v(b2_r4)=0 v(b3_r4)=0
+ v(b4_r4)=0 v(b5_r4)=0 v(b6_r4)=0 v(b7_r4)=0 v(ci_r4)=0 v(co0_r4)=0
+ v(co1_r4)=0 v(co2_r4)=0 v(co3_r4)=0 v(co4_r4)=0 v(co5_r4)=0 v(co6_r4)=0
+ v(co7_r4)=0 v(s0_r4)=0 v(s1_r4)=0 v(s2_r4)=0 v(s3_r4)=0 v(r3_n_r4)={vdd}
+ v(r3_r4)=0 v(s4_r4)=0 v(s5_r4)=0 v(s6_r4)=0 v(s7_r4)=0 v(cout_n_r4)={vdd}
+ v(cout_r4)=0

.options num_threads=1

* Steps of at most 50 ps, as in the swing benches.
.tran 10p 110n 0 50p

* In batch mode ngspice runs the .tran again after the control block, so the block ends with quit.
.control
run
set wr_singlescale
set wr_vecnames
wrdata carry8.txt v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(ci) v(co0) v(co1) v(co2) v(co3) v(co4) v(co5) v(co6) v(co7) v(cout) v(vdd_cell) v(a0_r4) v(a1_r4) v(a2_r4) v(a3_r4) v(a4_r4) v(a5_r4) v(a6_r4) v(a7_r4) v(b0_r4) v(b1_r4) v(b2_r4) v(b3_r4) v(b4_r4) v(b5_r4) v(b6_r4) v(b7_r4) v(ci_r4) v(co0_r4) v(co1_r4) v(co2_r4) v(co3_r4) v(co4_r4) v(co5_r4) v(co6_r4) v(co7_r4) v(r3_r4) v(cout_r4) v(vdd_cell_r4)
quit
.endc
.end
