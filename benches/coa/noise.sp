finmatch COA: input-referred differential current noise at 100 kHz

.include open_loop.inc

* DRIVE, the source that the noise is referred to
IDRIVE drive_n drive_p dc 0 ac 1

.control
set num_threads=1

* SERVO AT THE OPERATING POINT
op
let servo_ua = 1e6 * abs(i(vsensep))
echo "servo_ua = $&servo_ua"

* NOISE AT 100 KHZ
* The output is the differential voltage across the 1 kOhm loads, and ngspice
* refers it to IDRIVE, so inoise_spectrum is in A/sqrt(Hz).
* ngspice runs no noise analysis with KLU, which a configuration may choose
* for its other analyses, so this one is solved with SPARSE.
option sparse
noise v(outp, outn) idrive lin 1 100k 100k
setplot noise1
let in_pa = 1e12 * inoise_spectrum
echo "in_pa = $&in_pa"
.endc
.end
