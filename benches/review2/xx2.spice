* xx2: X = A ^ B, XN = !(A ^ B), ten hv devices
.subckt xx2 A B X XN VDD VSS wnl=0.30u wpl=0.30u lnl=0.45u lpl=0.50u

* 3T XOR with series B foot
XMpa   X  A  B   VDD sg13_hv_pmos w=2.2u l=0.50u ng=1
XMpx   X  B  A   VDD sg13_hv_pmos w=2.2u l=0.50u ng=1
XMna   X  A  nx  VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMnb   nx B  VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1

* 3T XNOR with series B head
XMpc   XN A  px  VDD sg13_hv_pmos w=2.2u l=0.50u ng=1
XMpd   px B  VDD VDD sg13_hv_pmos w=2.2u l=0.50u ng=1
XMnc   XN A  B   VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMnx   XN B  A   VSS sg13_hv_nmos w=1.0u l=0.45u ng=1

* restoring loop
XMnl   X  XN VSS VSS sg13_hv_nmos w={wnl} l={lnl} ng=1
XMpl   XN X  VDD VDD sg13_hv_pmos w={wpl} l={lpl} ng=1
.ends
