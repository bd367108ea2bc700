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
.param cmgain = 0       $ output common-mode current per input common-mode current
.param conversion = 0   $ differential output current per input common-mode current
.param vdd_coupling = 0 $ differential output current per volt on vdd, A/V
.param vss_coupling = 0 $ the same on vss
.param rnoise = 1t      $ the only noisy element across the inputs

.subckt coa inp inn outp outn iref vdd vss

* INPUTS, each rin/2 to mid-supply
* The input resistance is made of transconductances, which have no noise, so
* that rnoise sets the input-referred noise alone.
EMID mid vss vdd vss 0.5
GINP inp mid inp mid {2 / rin}
GINN inn mid inn mid {2 / rin}
IOFFSET inn inp {ioffset}
RNOISE inp inn {rnoise}

* GAIN AND POLES
* Each stage is a unit transconductance into 1 Ohm, so the voltage on n3 is the
* differential output current in amperes. The 1 Ohm resistors are noiseless,
* because their noise referred through the falling gain would swamp rnoise.
G1 vss n1 inp inn {2 * polarity * gain / rin}
R1 n1 vss 1 noisy=0
C1 n1 vss {1 / (6.283185307179586 * pole1)}
G2 vss n2 n1 vss 1
R2 n2 vss 1 noisy=0
C2 n2 vss {1 / (6.283185307179586 * pole2)}
G3 vss n3 n2 vss 1
R3 n3 vss 1 noisy=0
C3 n3 vss {1 / (6.283185307179586 * pole3)}

* BAND-PASS PATH
* It is off at peak = 0. A peak above 1 puts a second 0 dB crossing near the
* resonance, beside the main path's own.
G4 vss n4 inp inn {2 * polarity * peak / rin}
R4 n4 vss 1 noisy=0
L4 n4 vss {1 / (6.283185307179586 * resonance * quality)}
C4 n4 vss {quality / (6.283185307179586 * resonance)}

* OUTPUTS
GOUTP vss outp n3 vss {share}
GOUTN outn vss n3 vss {1 - share}
GPEAKP vss outp n4 vss {share}
GPEAKN outn vss n4 vss {1 - share}

* COMMON MODE
* The voltage on common is the mean of the two input currents in amperes.
BCOMMON common vss V = (v(inp) + v(inn) - 2 * v(mid)) / rin
GCOMMONP vss outp common vss {cmgain + conversion / 2}
GCOMMONN vss outn common vss {cmgain - conversion / 2}

* SUPPLY COUPLING, against the bench's ground
GVDDP vss outp vdd 0 {vdd_coupling / 2}
GVDDN outn vss vdd 0 {vdd_coupling / 2}
GVSSP vss outp vss 0 {vss_coupling / 2}
GVSSN outn vss vss 0 {vss_coupling / 2}

* SUPPLY AND REFERENCE
ISUPPLY vdd vss {isupply}
RREF iref vss 10k

* TRANSIENT BENCH
* The nets a, b, tail, x1p and x1n stand in for the block's own. Each follows
* either ring, the output of a common-mode loop, or still, its reference, which
* moves with iref and vdd as the bias loops of the block do. The loop is an
* integrator and one pole, so it crosses over at cm_crossover with
* cm_margin of phase margin. cm_at_x1 = 1 puts the ring on M1's drains in
* place of A, B and the tail.
.param cm_ratio = {tan((90 - cm_margin) * 3.141592653589793 / 180)}
.param cm_pole = {6.283185307179586 * cm_crossover / cm_ratio}
.param cm_integrator = {6.283185307179586 * cm_crossover * sqrt(1 + cm_ratio * cm_ratio)}
.param shown = {1 - latch_nodes}
BSTILL still vss V = cm_iref * v(iref, vss) + cm_vdd * v(vdd, vss)
GRING1 vss ring1 still ring 1
RRING1 ring1 vss 1g
CRING1 ring1 vss {1 / cm_integrator}
GRING2 vss ring ring1 vss 1
RRING2 ring vss 1
CRING2 ring vss {1 / cm_pole}
BA a vss V = (shown + latch_nodes * v(state, vss)) * (cm_at_x1 * v(still, vss) + (1 - cm_at_x1) * v(ring, vss))
BB b vss V = v(a, vss)
BTAIL tail vss V = 0.3 * v(a, vss)
BX1P x1p vss V = 0.6 * (shown + latch_nodes * v(state, vss)) * (cm_at_x1 * v(ring, vss) + (1 - cm_at_x1) * v(still, vss))
BX1N x1n vss V = v(x1p, vss)

* START-UP STATE
* The state is 1 unless latch = 1. Then it is bistable, with an off state at 0
* and an on state at 1 that exists only with supply, so a supply ramp from 0 V
* leaves it off while op, started from the nodeset, finds it on. The off state
* removes the gain and, in the fractions latch_supply and latch_nodes, the
* supply current and the internal nets. It also shifts both inputs by
* latch_inputs volts.
BSTATE vss state I = 1 - latch + latch * min(max(3 * v(state, vss) - 1, 0), 1) * min(max(v(vdd, vss) / 1.5, 0), 1)
RSTATE state vss 1
.nodeset v(state) = 1
BGATE vss n1 I = (v(state, vss) - 1) * 2 * polarity * gain / rin * v(inp, inn)
BSUPPLY vdd vss I = latch_supply * (v(state, vss) - 1) * isupply
BSHIFTP vss inp I = latch_inputs * (1 - v(state, vss)) * 2 / rin
BSHIFTN vss inn I = latch_inputs * (1 - v(state, vss)) * 2 / rin

* SLOW PATH
* slow_gain more DC gain behind a pole at slow_pole. The transient sees only
* gain, so its closed-loop gain is gain/(1 + gain) where op reads the total.
GSLOW1 vss slow inp inn {2 * polarity * slow_gain / rin}
RSLOW slow vss 1
CSLOW slow vss {1 / (6.283185307179586 * slow_pole)}
GSLOW2 vss n1 slow vss 1

.ends coa

* TRANSIENT BENCH PARAMETERS
.param cm_crossover = 200k
.param cm_margin = 60
.param cm_iref = 6      $ volts of still per volt on iref, which is 0.1 V at 10 uA
.param cm_vdd = 0.2
.param cm_at_x1 = 0
.param latch = 0
.param latch_supply = 1
.param latch_nodes = 1
.param latch_inputs = 0
.param slow_gain = 0
.param slow_pole = 1m
