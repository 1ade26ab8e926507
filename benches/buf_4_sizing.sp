BUF_4 first-stage sizing: an INV_1 into BUF_4 into 80 fF and 160 fF
* s steps 0 1 0, one vector every 10 ns, in each copy

* 80 fF
VS_c80 s_c80 0 PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
Vcell_c80 vdd_cell_c80 0 {vdd}
Vdrive_c80 vdd_drive_c80 0 {vdd}
Vidle_c80 vdd_idle_c80 0 {vdd}
XD_c80 s_c80 a_c80 vdd_drive_c80 0 inv_1_hv
XI_c80 s_c80 idle_c80 vdd_idle_c80 0 inv_1_hv
XDUT_c80 a_c80 x_c80 vdd_cell_c80 0 buf_4_hv
CX_c80 x_c80 0 80f

* 160 fF
VS_c160 s_c160 0 PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
Vcell_c160 vdd_cell_c160 0 {vdd}
Vdrive_c160 vdd_drive_c160 0 {vdd}
Vidle_c160 vdd_idle_c160 0 {vdd}
XD_c160 s_c160 a_c160 vdd_drive_c160 0 inv_1_hv
XI_c160 s_c160 idle_c160 vdd_idle_c160 0 inv_1_hv
XDUT_c160 a_c160 x_c160 vdd_cell_c160 0 buf_4_hv
CX_c160 x_c160 0 160f

.options num_threads=1
.tran 1p 30n 0 10p

* In batch mode ngspice runs the .tran again after the control block, so the block ends with quit.
.control
run
set wr_singlescale
set wr_vecnames
wrdata buf_4_sizing.txt v(s_c80) v(a_c80) v(x_c80) v(vdd_cell_c80) v(vdd_drive_c80) v(vdd_idle_c80) i(vcell_c80) i(vdrive_c80) i(vidle_c80) v(s_c160) v(a_c160) v(x_c160) v(vdd_cell_c160) v(vdd_drive_c160) v(vdd_idle_c160) i(vcell_c160) i(vdrive_c160) i(vidle_c160)
quit
.endc
.end
