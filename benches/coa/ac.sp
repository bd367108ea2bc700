finmatch COA: differential current gain, phase margin and input resistance

.include open_loop.inc

* DRIVE, 1 A into inp and out of inn
IDRIVE drive_n drive_p dc 0 ac 1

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
