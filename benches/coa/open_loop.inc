* The open-loop benches' circuit: the block fed from {vdd} and a 10 uA
* reference, its input currents read at the pins, 1 kOhm loads to mid-supply,
* and the DC servo.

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
