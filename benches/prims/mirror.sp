finmatch cascode mirrors: output current against m times the reference

* Unit of designs/prims/cells.py: two fingers of w = 1 um and l = 1 um, or
* w = 2 um for PMOS. Every mirror has two reference units, mirror_s m = 1,
* mirror_m m = 2 and mirror_l m = 4, and mirror_pmos_m m = 2 of PMOS units.
.param iunit = 10u

VDD sup 0 {vdd}

* NMOS CASCODE BIAS, one diode of a quarter of a finger's W/L at a unit's
* current, which leaves the mirror row a few tenths of a volt of drain voltage.
* The PMOS cascodes have their gates on ground and the PMOS units run at half
* a unit's current. A PMOS diode cannot bias them: at ss_hot a quarter-size
* one needs more than the supply, and its node sits below ground.
IVB sup vcas {iunit}
XVB vcas vcas 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1

* MIRRORS, outputs held at half the supply
IRS sup frs {2 * iunit}
VRS frs irs 0
XS irs ios vcas 0 0 mirror_s
VOS ios 0 {vdd / 2}
IRM sup frm {2 * iunit}
VRM frm irm 0
XM irm iom vcas 0 0 mirror_m
VOM iom 0 {vdd / 2}
IRL sup frl {2 * iunit}
VRL frl irl 0
XL irl iol vcas 0 0 mirror_l
VOL iol 0 {vdd / 2}
VRP irp frp 0
IRP frp 0 {iunit}
XP irp iop 0 sup sup mirror_pmos_m
VOP iop 0 {vdd / 2}

.control
set num_threads=1
op
let error_s = 100 * abs(-i(vos) / (1 * i(vrs)) - 1)
let error_m = 100 * abs(-i(vom) / (2 * i(vrm)) - 1)
let error_l = 100 * abs(-i(vol) / (4 * i(vrl)) - 1)
let error_p = 100 * abs(i(vop) / (2 * i(vrp)) - 1)
echo "ratio_err_s_pct = $&error_s"
echo "ratio_err_m_pct = $&error_m"
echo "ratio_err_l_pct = $&error_l"
echo "ratio_err_pmos_m_pct = $&error_p"
.endc
.end
