finmatch common-centroid arrays: current ratios of the COA's copies, output mirrors and NMOS bias

* Units of designs/coa/groups.py. coa_copies: M2 of each side 20 units and
* each copy 10, one nfet finger of 5.28/1 um. coa_outn: diode, mirror and copy
* of each side 2 units of two 1.57/3.66 um fingers. coa_nbias: reference diode and
* tail source 4 units, mbp and mbc 2 units, two 5.17/2 um fingers each.
* The currents are the COA's own: IB1 over M2's 20 fingers, the fold current
* into each diode and the reference.
.param ifinger = 1.25u
.param ifold = 5u
.param iref = 10u

VDD sup 0 {vdd}

* SIGNAL COPIES
IBIAS sup vg {ifinger}
XBIAS vg vg 0 0 sky130_fd_pr__nfet_01v8 w=5.28 l=1 nf=1
VDRAIN drain 0 {vdd / 2}
XC vg vg inp inn ocp ocn xcp xcn 0 coa_copies
V2P drain inp 0
V2N drain inn 0
VCDP drain ocp 0
VCDN drain ocn 0
VCXP drain xcp 0
VCXN drain xcn 0

* OUTPUT MIRRORS
* A unity VCVS on each diode node holds that side's mirror drains at the
* diode's voltage. It draws no current from the diode and needs no loop to
* settle, so the forced current is exactly the diode's at every corner.
IDP sup fdp {ifold}
VDP fdp dp 0
IDN sup fdn {ifold}
VDN fdn dn 0
EDP hdp 0 dp 0 1
EDN hdn 0 dn 0 1
XO dp dn outp qp outn qn 0 coa_outn
VONP hdp outp 0
VOCP hdp qp 0
VONN hdn outn 0
VOCN hdn qn 0

* NMOS BIAS, drains held at the reference's voltage as above
IREF sup fref {iref}
VREF fref iref 0
EREF href 0 iref 0 1
XB iref t1 pc vcasp 0 coa_nbias
VT1 href t1 0
VPC href pc 0
VCASP href vcasp 0

.control
set num_threads=1
op

* copies against half of M2 on their own side, then M2 across the sides
let own_p = abs(2 * i(vcdp) / i(v2p) - 1)
let cross_p = abs(2 * i(vcxp) / i(v2p) - 1)
let own_n = abs(2 * i(vcdn) / i(v2n) - 1)
let cross_n = abs(2 * i(vcxn) / i(v2n) - 1)
let sides = abs(i(v2n) / i(v2p) - 1)
let copies_err = 100 * max(max(max(own_p, cross_p), max(own_n, cross_n)), sides)

* The diodes take the forced currents, so the sides are compared at their
* output mirrors, which carry outp and outn.
let mirror_p = abs(i(vonp) / i(vdp) - 1)
let copy_p = abs(i(vocp) / i(vdp) - 1)
let mirror_n = abs(i(vonn) / i(vdn) - 1)
let copy_n = abs(i(vocn) / i(vdn) - 1)
let outputs = abs(i(vonn) / i(vonp) - 1)
let outn_err = 100 * max(max(max(mirror_p, copy_p), max(mirror_n, copy_n)), outputs)

* tail source against the reference, the half-size mbp and mbc against half of it
let tail = abs(i(vt1) / i(vref) - 1)
let pcas = abs(2 * i(vpc) / i(vref) - 1)
let ncas = abs(2 * i(vcasp) / i(vref) - 1)
let nbias_err = 100 * max(max(tail, pcas), ncas)

echo "copies_err_pct = $&copies_err"
echo "outn_err_pct = $&outn_err"
echo "nbias_err_pct = $&nbias_err"
.endc
.end
