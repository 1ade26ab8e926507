Adder of rca4 in the whole block, ports behind INV_1, routed wire, 10 fF on every output
* Written by python3 benches/inc_block_deck.py benches/add_block.toml, from the vectors of that description,
* block/rca4/rca4.v, benches/rca4_wire.toml and cells/max_capacitance.toml.

* complements of the block's input ports, inverted again by each port's INV_1 driver
VSA0 sa0 0 PWL(0 {vdd} 42n {vdd} 42.1n 0 48n 0 48.1n {vdd} 60n {vdd} 60.1n 0
+ 66n 0 66.1n {vdd} 114n {vdd} 114.1n 0 120n 0 120.1n {vdd} 132n {vdd} 132.1n 0
+ 138n 0 138.1n {vdd} 186n {vdd} 186.1n 0 192n 0 192.1n {vdd} 204n {vdd} 204.1n 0
+ 210n 0 210.1n {vdd} 258n {vdd} 258.1n 0 264n 0 264.1n {vdd} 276n {vdd} 276.1n 0
+ 282n 0 282.1n {vdd} 330n {vdd} 330.1n 0 336n 0 336.1n {vdd} 348n {vdd} 348.1n 0
+ 354n 0 354.1n {vdd} 402n {vdd} 402.1n 0 408n 0 408.1n {vdd} 420n {vdd} 420.1n 0
+ 426n 0 426.1n {vdd} 474n {vdd} 474.1n 0 480n 0 480.1n {vdd} 492n {vdd} 492.1n 0
+ 498n 0 498.1n {vdd} 546n {vdd} 546.1n 0 552n 0 552.1n {vdd} 564n {vdd} 564.1n 0
+ 570n 0 570.1n {vdd} 576n {vdd} 576.1n 0)
VSA1 sa1 0 PWL(0 {vdd} 288n {vdd} 288.1n 0 576n 0 576.1n {vdd} 720n {vdd} 720.1n 0)
VSA2 sa2 0 PWL(0 {vdd} 144n {vdd} 144.1n 0 288n 0 288.1n {vdd} 432n {vdd} 432.1n 0
+ 576n 0 576.1n {vdd} 648n {vdd} 648.1n 0 720n 0 720.1n {vdd} 792n {vdd} 792.1n 0)
VSA3 sa3 0 PWL(0 {vdd} 72n {vdd} 72.1n 0 144n 0 144.1n {vdd} 216n {vdd} 216.1n 0
+ 288n 0 288.1n {vdd} 360n {vdd} 360.1n 0 432n 0 432.1n {vdd} 504n {vdd} 504.1n 0
+ 576n 0 576.1n {vdd} 612n {vdd} 612.1n 0 648n 0 648.1n {vdd} 684n {vdd} 684.1n 0
+ 720n 0 720.1n {vdd} 756n {vdd} 756.1n 0 792n 0 792.1n {vdd} 828n {vdd} 828.1n 0)
VSB0 sb0 0 PWL(0 {vdd} 24n {vdd} 24.1n 0 30n 0 30.1n {vdd} 36n {vdd} 36.1n 0
+ 72n 0 72.1n {vdd} 96n {vdd} 96.1n 0 102n 0 102.1n {vdd} 108n {vdd} 108.1n 0
+ 144n 0 144.1n {vdd} 168n {vdd} 168.1n 0 174n 0 174.1n {vdd} 180n {vdd} 180.1n 0
+ 216n 0 216.1n {vdd} 240n {vdd} 240.1n 0 246n 0 246.1n {vdd} 252n {vdd} 252.1n 0
+ 288n 0 288.1n {vdd} 312n {vdd} 312.1n 0 318n 0 318.1n {vdd} 324n {vdd} 324.1n 0
+ 360n 0 360.1n {vdd} 384n {vdd} 384.1n 0 390n 0 390.1n {vdd} 396n {vdd} 396.1n 0
+ 432n 0 432.1n {vdd} 456n {vdd} 456.1n 0 462n 0 462.1n {vdd} 468n {vdd} 468.1n 0
+ 504n 0 504.1n {vdd} 528n {vdd} 528.1n 0 534n 0 534.1n {vdd} 540n {vdd} 540.1n 0
+ 576n 0 576.1n {vdd} 600n {vdd} 600.1n 0 606n 0 606.1n {vdd} 636n {vdd} 636.1n 0
+ 642n 0 642.1n {vdd} 672n {vdd} 672.1n 0 678n 0 678.1n {vdd} 708n {vdd} 708.1n 0
+ 714n 0 714.1n {vdd} 744n {vdd} 744.1n 0 750n 0 750.1n {vdd} 780n {vdd} 780.1n 0
+ 786n 0 786.1n {vdd} 816n {vdd} 816.1n 0 822n 0 822.1n {vdd} 846n {vdd} 846.1n 0
+ 852n 0 852.1n {vdd})
VSB1 sb1 0 PWL(0 {vdd} 54n {vdd} 54.1n 0 72n 0 72.1n {vdd} 126n {vdd} 126.1n 0
+ 144n 0 144.1n {vdd} 198n {vdd} 198.1n 0 216n 0 216.1n {vdd} 270n {vdd} 270.1n 0
+ 288n 0 288.1n {vdd} 306n {vdd} 306.1n 0 324n 0 324.1n {vdd} 342n {vdd} 342.1n 0
+ 360n 0 360.1n {vdd} 378n {vdd} 378.1n 0 396n 0 396.1n {vdd} 414n {vdd} 414.1n 0
+ 432n 0 432.1n {vdd} 450n {vdd} 450.1n 0 468n 0 468.1n {vdd} 486n {vdd} 486.1n 0
+ 504n 0 504.1n {vdd} 522n {vdd} 522.1n 0 540n 0 540.1n {vdd} 558n {vdd} 558.1n 0
+ 576n 0 576.1n {vdd} 594n {vdd} 594.1n 0 612n 0 612.1n {vdd} 630n {vdd} 630.1n 0
+ 648n 0 648.1n {vdd} 666n {vdd} 666.1n 0 684n 0 684.1n {vdd} 702n {vdd} 702.1n 0
+ 720n 0 720.1n {vdd})
VSB2 sb2 0 PWL(0 {vdd} 54n {vdd} 54.1n 0 72n 0 72.1n {vdd} 126n {vdd} 126.1n 0
+ 144n 0 144.1n {vdd} 162n {vdd} 162.1n 0 198n 0 198.1n {vdd} 234n {vdd} 234.1n 0
+ 270n 0 270.1n {vdd} 324n {vdd} 324.1n 0 342n 0 342.1n {vdd} 396n {vdd} 396.1n 0
+ 414n 0 414.1n {vdd} 450n {vdd} 450.1n 0 468n 0 468.1n {vdd} 486n {vdd} 486.1n 0
+ 504n 0 504.1n {vdd} 522n {vdd} 522.1n 0 540n 0 540.1n {vdd} 558n {vdd} 558.1n 0
+ 576n 0 576.1n {vdd} 594n {vdd} 594.1n 0 612n 0 612.1n {vdd} 630n {vdd} 630.1n 0
+ 648n 0 648.1n {vdd} 738n {vdd} 738.1n 0 756n 0 756.1n {vdd} 774n {vdd} 774.1n 0
+ 792n 0 792.1n {vdd})
VSB3 sb3 0 PWL(0 {vdd} 54n {vdd} 54.1n 0 72n 0 72.1n {vdd} 90n {vdd} 90.1n 0
+ 126n 0 126.1n {vdd} 198n {vdd} 198.1n 0 216n 0 216.1n {vdd} 234n {vdd} 234.1n 0
+ 270n 0 270.1n {vdd} 324n {vdd} 324.1n 0 342n 0 342.1n {vdd} 378n {vdd} 378.1n 0
+ 396n 0 396.1n {vdd} 414n {vdd} 414.1n 0 432n 0 432.1n {vdd} 468n {vdd} 468.1n 0
+ 486n 0 486.1n {vdd} 522n {vdd} 522.1n 0 540n 0 540.1n {vdd} 558n {vdd} 558.1n 0
+ 576n 0 576.1n {vdd} 594n {vdd} 594.1n 0 612n 0 612.1n {vdd} 666n {vdd} 666.1n 0
+ 684n 0 684.1n {vdd} 738n {vdd} 738.1n 0 756n 0 756.1n {vdd} 810n {vdd} 810.1n 0
+ 828n 0 828.1n {vdd})
VSSUB ssub 0 PWL(0 {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 18n {vdd} 18.1n 0
+ 54n 0 54.1n {vdd} 78n {vdd} 78.1n 0 84n 0 84.1n {vdd} 90n {vdd} 90.1n 0
+ 126n 0 126.1n {vdd} 150n {vdd} 150.1n 0 156n 0 156.1n {vdd} 162n {vdd} 162.1n 0
+ 198n 0 198.1n {vdd} 222n {vdd} 222.1n 0 228n 0 228.1n {vdd} 234n {vdd} 234.1n 0
+ 270n 0 270.1n {vdd} 294n {vdd} 294.1n 0 300n 0 300.1n {vdd} 306n {vdd} 306.1n 0
+ 324n 0 324.1n {vdd} 342n {vdd} 342.1n 0 360n 0 360.1n {vdd} 366n {vdd} 366.1n 0
+ 372n 0 372.1n {vdd} 378n {vdd} 378.1n 0 396n 0 396.1n {vdd} 414n {vdd} 414.1n 0
+ 432n 0 432.1n {vdd} 438n {vdd} 438.1n 0 444n 0 444.1n {vdd} 450n {vdd} 450.1n 0
+ 468n 0 468.1n {vdd} 486n {vdd} 486.1n 0 504n 0 504.1n {vdd} 510n {vdd} 510.1n 0
+ 516n 0 516.1n {vdd} 522n {vdd} 522.1n 0 540n 0 540.1n {vdd} 558n {vdd} 558.1n 0
+ 576n 0 576.1n {vdd} 582n {vdd} 582.1n 0 588n 0 588.1n {vdd} 618n {vdd} 618.1n 0
+ 624n 0 624.1n {vdd} 654n {vdd} 654.1n 0 660n 0 660.1n {vdd} 690n {vdd} 690.1n 0
+ 696n 0 696.1n {vdd} 726n {vdd} 726.1n 0 732n 0 732.1n {vdd} 762n {vdd} 762.1n 0
+ 768n 0 768.1n {vdd} 798n {vdd} 798.1n 0 804n 0 804.1n {vdd} 834n {vdd} 834.1n 0
+ 840n 0 840.1n {vdd})
VSS vss 0 0

Vcell vdd_cell 0 {vdd}
Vdrive vdd_drive 0 {vdd}
XDA0 sa0 a0 vdd_drive vss inv_1_hv
XDA1 sa1 a1 vdd_drive vss inv_1_hv
XDA2 sa2 a2 vdd_drive vss inv_1_hv
XDA3 sa3 a3 vdd_drive vss inv_1_hv
XDB0 sb0 b0 vdd_drive vss inv_1_hv
XDB1 sb1 b1 vdd_drive vss inv_1_hv
XDB2 sb2 b2 vdd_drive vss inv_1_hv
XDB3 sb3 b3 vdd_drive vss inv_1_hv
XDSUB ssub sub vdd_drive vss inv_1_hv

* module rca4; synthesis ties 1'b1 to the HI of a tie_hv, whose LO is open
XSUB_BUFFER sub sub_buffered vdd_cell vss buf_4_hv
XXOR0 b0 sub_buffered operand0 operand_n0 vdd_cell vss xx2_hv
XXOR1 b1 sub_buffered operand1 operand_n1 vdd_cell vss xx2_hv
XXOR2 b2 sub_buffered operand2 operand_n2 vdd_cell vss xx2_hv
XXOR3 b3 sub_buffered operand3 operand_n3 vdd_cell vss xx2_hv
XADD0 a0 operand0 sub_buffered sum0 carry1 vdd_cell vss fa18_hv
XADD1 a1 operand1 carry1 sum1 carry2 vdd_cell vss fa18_hv
XADD2 a2 operand2 carry2 sum2 carry3 vdd_cell vss fa18_hv
XADD3 a3 operand3 carry3 sum3 carry4 vdd_cell vss fa18_hv
XSUM_RESTORE0 sum0 sum_n0 vdd_cell vss inv_1_hv
XSUM_RESTORE1 sum1 sum_n1 vdd_cell vss inv_1_hv
XSUM_RESTORE2 sum2 sum_n2 vdd_cell vss inv_1_hv
XSUM_RESTORE3 sum3 sum_n3 vdd_cell vss inv_1_hv
XSUM_DRIVER0 sum_n0 s0 vdd_cell vss inv_1_hv
XSUM_DRIVER1 sum_n1 s1 vdd_cell vss inv_1_hv
XSUM_DRIVER2 sum_n2 s2 vdd_cell vss inv_1_hv
XSUM_DRIVER3 sum_n3 s3 vdd_cell vss inv_1_hv
XRESTORE0 carry4 carry_n vdd_cell vss inv_1_hv
XCO_DRIVER carry_n co vdd_cell vss inv_4_hv
XINC0 a0 tie_hi inc0 inc_carry1 vdd_cell vss ha_1_hv
XINC1 a1 inc_carry1 inc1 inc_carry2 vdd_cell vss ha_1_hv
XINC2 a2 inc_carry2 inc2 inc_carry3 vdd_cell vss ha_1_hv
XINC3 a3 inc_carry3 inc3 inc_carry4 vdd_cell vss ha_1_hv
XINC_RESTORE0 inc_carry4 inc_carry_n vdd_cell vss inv_1_hv
XINC_RESTORE1 inc_carry_n inc_co vdd_cell vss inv_1_hv
XTIE tie_hi tie_lo_open vdd_cell vss tie_hv

* output ports, the sums of the lane of fa18_hv at 10 fF
CLS0 s0 0 10f
CLS1 s1 0 10f
CLS2 s2 0 10f
CLS3 s3 0 10f
CLCO co 0 10f
CLINC0 inc0 0 10f
CLINC1 inc1 0 10f
CLINC2 inc2 0 10f
CLINC3 inc3 0 10f
CLINC_CO inc_co 0 10f

* routed wire capacitance of each net, lumped on the net
CWA0 a0 0 3.63169f
CWA1 a1 0 4.84524f
CWA2 a2 0 2.09711f
CWA3 a3 0 2.78232f
CWB0 b0 0 2.71854f
CWB1 b1 0 1.67838f
CWB2 b2 0 1.37192f
CWB3 b3 0 5.04048f
CWSUB sub 0 1.69768f
CWS0 s0 0 1.00219f
CWS1 s1 0 1.53103f
CWS2 s2 0 1.73346f
CWS3 s3 0 0.654928f
CWCO co 0 1.16169f
CWINC0 inc0 0 1.10285f
CWINC1 inc1 0 0.816767f
CWINC2 inc2 0 3.56839f
CWINC3 inc3 0 2.84671f
CWINC_CO inc_co 0 1.8172f
CWSUB_BUFFERED sub_buffered 0 6.05948f
CWOPERAND0 operand0 0 0.967405f
CWOPERAND1 operand1 0 0.609075f
CWOPERAND2 operand2 0 0.259964f
CWOPERAND3 operand3 0 2.83966f
CWSUM0 sum0 0 1.19619f
CWCARRY1 carry1 0 0.476631f
CWSUM1 sum1 0 0.611273f
CWCARRY2 carry2 0 2.56005f
CWSUM2 sum2 0 1.11887f
CWCARRY3 carry3 0 2.24352f
CWSUM3 sum3 0 0.625721f
CWCARRY4 carry4 0 0.337163f
CWSUM_N0 sum_n0 0 0.276616f
CWSUM_N1 sum_n1 0 0.175006f
CWSUM_N2 sum_n2 0 0.66154f
CWSUM_N3 sum_n3 0 2.47386f
CWCARRY_N carry_n 0 0.252251f
CWTIE_HI tie_hi 0 0.955595f
CWINC_CARRY1 inc_carry1 0 0.694509f
CWINC_CARRY2 inc_carry2 0 4.40685f
CWINC_CARRY3 inc_carry3 0 0.486001f
CWINC_CARRY4 inc_carry4 0 1.2891f
CWINC_CARRY_N inc_carry_n 0 0.674772f

* start at the first vector
.nodeset v(a0)=0 v(a1)=0 v(a2)=0 v(a3)=0 v(b0)=0 v(b1)=0
+ v(b2)=0 v(b3)=0 v(sub)=0 v(sub_buffered)=0 v(operand0)=0 v(operand_n0)={vdd}
+ v(operand1)=0 v(operand_n1)={vdd} v(operand2)=0 v(operand_n2)={vdd} v(operand3)=0 v(operand_n3)={vdd}
+ v(sum0)=0 v(carry1)=0 v(sum1)=0 v(carry2)=0 v(sum2)=0 v(carry3)=0
+ v(sum3)=0 v(carry4)=0 v(sum_n0)={vdd} v(sum_n1)={vdd} v(sum_n2)={vdd} v(sum_n3)={vdd}
+ v(s0)=0 v(s1)=0 v(s2)=0 v(s3)=0 v(carry_n)={vdd} v(co)=0
+ v(tie_hi)={vdd} v(inc0)={vdd} v(inc_carry1)=0 v(inc1)=0 v(inc_carry2)=0 v(inc2)=0
+ v(inc_carry3)=0 v(inc3)=0 v(inc_carry4)=0 v(inc_carry_n)={vdd} v(inc_co)=0

.options num_threads=1

* Steps of at most 100 ps.
.tran 10p 858n 0 100p

* In batch mode ngspice runs the .tran again after the control block, so the block ends with quit.
.control
run
set wr_singlescale
set wr_vecnames
wrdata add_block.txt v(a0) v(a1) v(a2) v(a3) v(b0) v(b1) v(b2) v(b3) v(sub) v(carry1) v(carry2) v(carry3) v(carry4) v(s0) v(s1) v(s2) v(s3) v(co) v(sum0) v(sum1) v(sum2) v(sum3) v(vdd_cell)
quit
.endc
.end
