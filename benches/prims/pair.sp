finmatch common-centroid pairs: systematic offset and the current of each half

* Unit device of designs/prims/cells.py: w = 1 um a finger, l = 0.5 um, two fingers.
* A half of pair_s holds two units, of pair_m four and of pair_l eight.
.param ifinger = 10u

VDD sup 0 {vdd}

* GATE BIAS from one diode-connected finger
IBIAS sup vg {ifinger}
XBIAS vg vg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1

* REFERENCE, the same unit drawn alone inside ring_p_s, at the pairs' drain voltage
XREF rd vg 0 0 ring_p_s
VREF sup rd 0

* OFFSET STAGES, tail of ifinger per finger
XOS oda_s odb_s oga_s vg os_s 0 pair_s
VOAS sup oda_s 0
VOBS sup odb_s 0
VIDS oga_s vg 0
ITS os_s 0 {8 * ifinger}
XOM oda_m odb_m oga_m vg os_m 0 pair_m
VOAM sup oda_m 0
VOBM sup odb_m 0
VIDM oga_m vg 0
ITM os_m 0 {16 * ifinger}
XOL oda_l odb_l oga_l vg os_l 0 pair_l
VOAL sup oda_l 0
VOBL sup odb_l 0
VIDL oga_l vg 0
ITL os_l 0 {32 * ifinger}

* HALF CURRENTS, sources on ground
XCS cda_s cdb_s vg vg 0 0 pair_s
VCAS sup cda_s 0
VCBS sup cdb_s 0
XCM cda_m cdb_m vg vg 0 0 pair_m
VCAM sup cda_m 0
VCBM sup cdb_m 0
XCL cda_l cdb_l vg vg 0 0 pair_l
VCAL sup cda_l 0
VCBL sup cdb_l 0
XSS sda_s sdb_s 0 0 vg 0 spair_s
VSAS sup sda_s 0
VSBS sup sdb_s 0
XSM sda_m sdb_m 0 0 vg 0 spair_m
VSAM sup sda_m 0
VSBM sup sdb_m 0
XSL sda_l sdb_l 0 0 vg 0 spair_l
VSAL sup sda_l 0
VSBL sup sdb_l 0

.control
set num_threads=1
op
let unbalance_s = i(voas) - i(vobs)
let unbalance_m = i(voam) - i(vobm)
let unbalance_l = i(voal) - i(vobl)
let unit = i(vref)
let worst_s = 100 * max(abs(i(vcas) / (2 * unit) - 1), abs(i(vcbs) / (2 * unit) - 1))
let worst_m = 100 * max(abs(i(vcam) / (4 * unit) - 1), abs(i(vcbm) / (4 * unit) - 1))
let worst_l = 100 * max(abs(i(vcal) / (8 * unit) - 1), abs(i(vcbl) / (8 * unit) - 1))
let sworst_s = 100 * max(abs(i(vsas) / (2 * unit) - 1), abs(i(vsbs) / (2 * unit) - 1))
let sworst_m = 100 * max(abs(i(vsam) / (4 * unit) - 1), abs(i(vsbm) / (4 * unit) - 1))
let sworst_l = 100 * max(abs(i(vsal) / (8 * unit) - 1), abs(i(vsbl) / (8 * unit) - 1))

* a 1 mV step on gate A gives the stage's transconductance
alter vids dc = 1m
alter vidm dc = 1m
alter vidl dc = 1m
op
let offset_s = 1e6 * abs(op1.unbalance_s / ((i(voas) - i(vobs) - op1.unbalance_s) / 1m))
let offset_m = 1e6 * abs(op1.unbalance_m / ((i(voam) - i(vobm) - op1.unbalance_m) / 1m))
let offset_l = 1e6 * abs(op1.unbalance_l / ((i(voal) - i(vobl) - op1.unbalance_l) / 1m))

setplot op1
echo "ierr_s_pct = $&worst_s"
echo "ierr_m_pct = $&worst_m"
echo "ierr_l_pct = $&worst_l"
echo "sierr_s_pct = $&sworst_s"
echo "sierr_m_pct = $&sworst_m"
echo "sierr_l_pct = $&sworst_l"
setplot op2
echo "offset_s_uv = $&offset_s"
echo "offset_m_uv = $&offset_m"
echo "offset_l_uv = $&offset_l"
.endc
.end
