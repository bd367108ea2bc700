finmatch COA: common-mode rejection and common-mode to differential conversion

.include open_loop.inc

* DRIVE: 1 A differential, into inp and out of inn, then 1 A common mode into each
IDRIVE drive_n drive_p dc 0 ac 1
ICOMMONP 0 drive_p dc 0 ac 0
ICOMMONN 0 drive_n dc 0 ac 0

.control
set num_threads=1

* SERVO AT THE OPERATING POINT
op
let servo_ua = 1e6 * abs(i(vsensep))
echo "servo_ua = $&servo_ua"

* DIFFERENTIAL GAIN AT 1 KHZ, over the currents into the pins
ac lin 1 1k 1k
let aid = mag((i(voutp) - i(voutn)) / (i(vsensep) - i(vsensen)))
let aid_db = db(aid)
echo "aid_db = $&aid_db"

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
