finmatch COA: rejection of vdd and of vss at 1 kHz

.include open_loop.inc

* DRIVE, 1 A into inp and out of inn; then 1 V on vdd, then on vss
IDRIVE drive_n drive_p dc 0 ac 1

.control
set num_threads=1

* SERVO AT THE OPERATING POINT
op
let servo_ua = 1e6 * abs(i(vsensep))
echo "servo_ua = $&servo_ua"

* DIFFERENTIAL GAIN AT 1 KHZ, over the currents into the pins
ac lin 1 1k 1k
let aid = mag((i(voutp) - i(voutn)) / (i(vsensep) - i(vsensen)))

* SUPPLIES
* Each figure is Aid over the differential output current per supply volt,
* times the 1 kOhm load.
alter idrive acmag = 0
alter vdd acmag = 1
ac lin 1 1k 1k
let vdd_db = db(ac1.aid / (1k * mag(i(voutp) - i(voutn))))
echo "vdd_db = $&vdd_db"
alter vdd acmag = 0
alter vss acmag = 1
ac lin 1 1k 1k
let vss_db = db(ac1.aid / (1k * mag(i(voutp) - i(voutn))))
echo "vss_db = $&vss_db"
.endc
.end
