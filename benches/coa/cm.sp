finmatch COA: common-mode rejection and common-mode to differential conversion

* The servo feeds the low-passed differential output current back into the
* inputs, so that the open-loop COA holds its operating point. servo_gain is the
* differential input current per differential output current, and the loop
* crosses over at Aid * servo_gain * servo_corner, 10 Hz for an Aid of 1e5.
.param servo_gain = 1
.param servo_corner = 1e-4
.param servo_resistance = 1meg

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VSS vss 0 0
IREF vdd iref 10u
VMID mid 0 {vdd / 2}

* DEVICE
XDUT inp inn outp outn iref vdd vss coa

* INPUTS, each current read into its pin
VSENSEP drive_p inp 0
VSENSEN drive_n inn 0

* DRIVE: 1 A differential, into inp and out of inn, then 1 A common mode into each
IDRIVE drive_n drive_p dc 0 ac 1
ICOMMONP 0 drive_p dc 0 ac 0
ICOMMONN 0 drive_n dc 0 ac 0

* LOADS, 1 kOhm to mid-supply
VOUTP outp load_p 0
VOUTN outn load_n 0
RLOADP load_p mid 1k
RLOADN load_n mid 1k

* DC SERVO
FSERVOP 0 servo VOUTP 1
FSERVON servo 0 VOUTN 1
RSERVO servo 0 {servo_resistance}
CSERVO servo 0 {1 / (6.283185307179586 * servo_corner * servo_resistance)}
GSERVOP drive_p 0 servo 0 {servo_gain / (2 * servo_resistance)}
GSERVON 0 drive_n servo 0 {servo_gain / (2 * servo_resistance)}

.control
set num_threads=1

* SERVO AT THE OPERATING POINT
op
let servo_ua = 1e6 * abs(i(vsensep))
echo "servo_ua = $&servo_ua"

* DIFFERENTIAL GAIN AT 1 KHZ, over the currents into the pins
ac lin 1 1k 1k
let aid = mag((i(voutp) - i(voutn)) / (i(vsensep) - i(vsensen)))

* COMMON MODE AT 1 KHZ
* The common-mode input is the mean of the two pin currents, the output common
* mode the mean of the two output currents, and the differential output their
* difference, as for Aid.
alter idrive acmag = 0
alter icommonp acmag = 1
alter icommonn acmag = 1
ac lin 1 1k 1k
let common_in = (i(vsensep) + i(vsensen)) / 2
let acm = mag((i(voutp) + i(voutn)) / 2 / common_in)
let acd = mag((i(voutp) - i(voutn)) / common_in)
let cmrr_db = db(ac1.aid / acm)
let cmrr_dc_db = db(ac1.aid / acd)
echo "cmrr_db = $&cmrr_db"
echo "cmrr_dc_db = $&cmrr_dc_db"
.endc
.end
