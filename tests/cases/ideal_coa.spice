* An ideal COA of controlled sources for the proofs of benches/coa. A .param
* line after this file overrides any of the parameters below.

.param gain = 4000
.param pole1 = 4.1446k
.param pole2 = 57.7meg
.param pole3 = 57.7meg
.param rin = 37
.param isupply = 137u
.param ioffset = 0
.param polarity = 1
.param share = 0.5    $ part of the differential output current that leaves outp
.param peak = 0
.param resonance = 1g
.param quality = 2

.subckt coa inp inn outp outn iref vdd vss

* INPUTS, each rin/2 to mid-supply
EMID mid vss vdd vss 0.5
RINP inp mid {rin / 2}
RINN inn mid {rin / 2}
IOFFSET inn inp {ioffset}

* GAIN AND POLES
* Each stage is a unit transconductance into 1 Ohm, so the voltage on n3 is the
* differential output current in amperes.
G1 vss n1 inp inn {2 * polarity * gain / rin}
R1 n1 vss 1
C1 n1 vss {1 / (6.283185307179586 * pole1)}
G2 vss n2 n1 vss 1
R2 n2 vss 1
C2 n2 vss {1 / (6.283185307179586 * pole2)}
G3 vss n3 n2 vss 1
R3 n3 vss 1
C3 n3 vss {1 / (6.283185307179586 * pole3)}

* BAND-PASS PATH
* It is off at peak = 0. A peak above 1 puts a second 0 dB crossing near the
* resonance, beside the main path's own.
G4 vss n4 inp inn {2 * polarity * peak / rin}
R4 n4 vss 1
L4 n4 vss {1 / (6.283185307179586 * resonance * quality)}
C4 n4 vss {quality / (6.283185307179586 * resonance)}

* OUTPUTS
GOUTP vss outp n3 vss {share}
GOUTN outn vss n3 vss {1 - share}
GPEAKP vss outp n4 vss {share}
GPEAKN outn vss n4 vss {1 - share}

* SUPPLY AND REFERENCE
ISUPPLY vdd vss {isupply}
RREF iref vss 10k

.ends coa
