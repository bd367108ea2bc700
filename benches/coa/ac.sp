finmatch COA: differential current gain, phase margin and input resistance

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

* DRIVE, 1 A into inp and out of inn
IDRIVE drive_n drive_p dc 0 ac 1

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

* SWEEP
ac dec 100 10 10g

* Aid and Rin are taken over the currents into the pins, the servo's share
* included, so that the servo leaves no mark on them.
let aid = (i(voutp) - i(voutn)) / (i(vsensep) - i(vsensen))
let aid_gain = db(aid)
let resistance = mag(v(inp) - v(inn)) / mag((i(vsensep) - i(vsensen)) / 2)

* PHASE FROM DC, by whole turns into +-180 degrees at 1 kHz
let aid_phase = 180 / pi * cph(aid)
meas ac phase_1k FIND aid_phase AT=1k
let turns = floor((phase_1k + 180) / 360)
let margin = 180 + aid_phase - 360 * turns

* AT 1 KHZ AND AT THE LAST FALLING 0 DB CROSSING
let inphase = real(aid) / mag(aid)
meas ac polarity FIND inphase AT=1k
meas ac gain_1k FIND aid_gain AT=1k
meas ac rin_1k FIND resistance AT=1k
meas ac ugf WHEN aid_gain=0 FALL=LAST
meas ac pm FIND margin WHEN aid_gain=0 FALL=LAST
let ugf_mhz = ugf / 1e6

echo "rin_ohm = $&rin_1k"
echo "ugf_mhz = $&ugf_mhz"

* POLARITY
* A current into inp must leave outp in phase at 1 kHz. Otherwise aid_db and
* pm_deg are left out, and signoff reads "polarity = failed" as a failed measure
* that other lines use: the whole run fails as the circuit's fault, where an
* Error line would count as a broken run.
if polarity > 0
  echo "aid_db = $&gain_1k"
  echo "pm_deg = $&pm"
else
  echo "polarity = failed"
end
.endc
.end
