finmatch MiM arrays: ratio of the two capacitors from their bottom-plate currents

* Both top plates of an array are driven by equal AC sources and each bottom
* plate returns to ground through its own 0 V source, so each source carries
* j w C of its own capacitor, wiring included. Coupling from one top plate to
* the other bottom plate adds to that bottom plate's current, as it would in use.

* SMALL ARRAY, 2 x 2 active units
VTAS tas 0 dc {vdd / 2} ac 1
VTBS tbs 0 dc {vdd / 2} ac 1
XS tas bas tbs bbs mim_s
VBAS bas 0 0
VBBS bbs 0 0

* MEDIUM ARRAY, 4 x 4
VTAM tam 0 dc {vdd / 2} ac 1
VTBM tbm 0 dc {vdd / 2} ac 1
XM tam bam tbm bbm mim_m
VBAM bam 0 0
VBBM bbm 0 0

* LARGE ARRAY, 6 x 6
VTAL tal 0 dc {vdd / 2} ac 1
VTBL tbl 0 dc {vdd / 2} ac 1
XL tal bal tbl bbl mim_l
VBAL bal 0 0
VBBL bbl 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let error_s = 100 * abs(mag(i(vbas)) / mag(i(vbbs)) - 1)
let error_m = 100 * abs(mag(i(vbam)) / mag(i(vbbm)) - 1)
let error_l = 100 * abs(mag(i(vbal)) / mag(i(vbbl)) - 1)
echo "ratio_err_s_pct = $&error_s"
echo "ratio_err_m_pct = $&error_m"
echo "ratio_err_l_pct = $&error_l"
.endc
.end
