finmatch COA: supply current and input servo at the operating point

.include open_loop.inc

.control
set num_threads=1

* OPERATING POINT
op
let idd_ua = -1e6 * i(vdd)
let servo_ua = 1e6 * abs(i(vsensep))
echo "idd_ua = $&idd_ua"
echo "servo_ua = $&servo_ua"
.endc
.end
