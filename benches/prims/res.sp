finmatch poly resistor strings: ratio of the two resistors of each string

* Segment of designs/prims/cells.py: res_xhigh_po_0p69, l = 5 um.
* R1 and R2 of res_s hold two segments each, of res_m four and of res_l eight.
*
* Both chains take the same drop from their b ends to their a ends, with the
* a ends and the ring at 0 V, so every segment of R1 sees the same head
* voltages against the body as the segment of R2 at its place in the other
* chain, and the model's voltage and substrate terms act alike on both. The
* drop follows the supply (0.1 V at 1.8 V) and stays small, so those terms
* stay small.
.param vres = {vdd / 18}

VRES top 0 {vres}

XS 0 end_1s 0 end_2s 0 res_s
V1S top end_1s 0
V2S top end_2s 0
XM 0 end_1m 0 end_2m 0 res_m
V1M top end_1m 0
V2M top end_2m 0
XL 0 end_1l 0 end_2l 0 res_l
V1L top end_1l 0
V2L top end_2l 0

.control
set num_threads=1
op
* R1 over R2 is the current of R2 over that of R1
let error_s = 100 * abs(i(v2s) / i(v1s) - 1)
let error_m = 100 * abs(i(v2m) / i(v1m) - 1)
let error_l = 100 * abs(i(v2l) / i(v1l) - 1)
echo "ratio_err_s_pct = $&error_s"
echo "ratio_err_m_pct = $&error_m"
echo "ratio_err_l_pct = $&error_l"
.endc
.end
