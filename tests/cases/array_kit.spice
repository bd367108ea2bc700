* Kit stand-ins for the array bench's proof: every member holds exactly the
* fingers of the drawn cell, with no wiring, so every ratio is exact and each
* figure reads zero. A test adds one finger to a member.

.subckt copy_finger d g s b
X1 d g s b sky130_fd_pr__nfet_01v8 w=5.28 l=1 nf=1
.ends copy_finger

.subckt copy_ten d g s b
X1 d g s b copy_finger
X2 d g s b copy_finger
X3 d g s b copy_finger
X4 d g s b copy_finger
X5 d g s b copy_finger
X6 d g s b copy_finger
X7 d g s b copy_finger
X8 d g s b copy_finger
X9 d g s b copy_finger
X10 d g s b copy_finger
.ends copy_ten

.subckt out_finger d g s b
X1 d g s b sky130_fd_pr__nfet_01v8 w=1.57 l=3.66 nf=1
.ends out_finger

.subckt out_unit d g s b
X1 d g s b out_finger
X2 d g s b out_finger
.ends out_unit

.subckt bias_finger d g s b
X1 d g s b sky130_fd_pr__nfet_01v8 w=5.17 l=2 nf=1
.ends bias_finger

.subckt bias_unit d g s b
X1 d g s b bias_finger
X2 d g s b bias_finger
.ends bias_unit

* M2 20 fingers a side, each copy 10
.subckt coa_copies x1p x1n inp inn ocp ocn xcp xcn vss
XM2P_1 inp x1p vss vss copy_ten
XM2P_2 inp x1p vss vss copy_ten
XM2N_1 inn x1n vss vss copy_ten
XM2N_2 inn x1n vss vss copy_ten
XMCDP ocp x1p vss vss copy_ten
XMCDN ocn x1n vss vss copy_ten
XMCXP xcp x1p vss vss copy_ten
XMCXN xcn x1n vss vss copy_ten
.ends coa_copies

* 2 units of 2 fingers a member
.subckt coa_outn dp dn outp qp outn qn vss
XMNDP_1 dp dp vss vss out_unit
XMNDP_2 dp dp vss vss out_unit
XMONP_1 outp dp vss vss out_unit
XMONP_2 outp dp vss vss out_unit
XMOCP_1 qp dp vss vss out_unit
XMOCP_2 qp dp vss vss out_unit
XMNDN_1 dn dn vss vss out_unit
XMNDN_2 dn dn vss vss out_unit
XMONN_1 outn dn vss vss out_unit
XMONN_2 outn dn vss vss out_unit
XMOCN_1 qn dn vss vss out_unit
XMOCN_2 qn dn vss vss out_unit
.ends coa_outn

* mbn and mt1 4 units of 2 fingers, mbp and mbc 2
.subckt coa_nbias iref t1 pc vcasp vss
XMBN_1 iref iref vss vss bias_unit
XMBN_2 iref iref vss vss bias_unit
XMBN_3 iref iref vss vss bias_unit
XMBN_4 iref iref vss vss bias_unit
XMT1_1 t1 iref vss vss bias_unit
XMT1_2 t1 iref vss vss bias_unit
XMT1_3 t1 iref vss vss bias_unit
XMT1_4 t1 iref vss vss bias_unit
XMBP_1 pc iref vss vss bias_unit
XMBP_2 pc iref vss vss bias_unit
XMBC_1 vcasp iref vss vss bias_unit
XMBC_2 vcasp iref vss vss bias_unit
.ends coa_nbias
