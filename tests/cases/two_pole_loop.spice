* Two ideal two-pole loops of controlled sources for the tests of
* designs/coa/loops.py, in a block with the COA's ports so that they run in the
* circuit of benches/coa/ac.sp. A .param line after this file overrides any of
* the parameters below.
*
* Loop a closes through net fa: the two fingers of stage ampa sink gm each from
* na (r1 || c1), edrive_a copies v(na) with gain_a, and rout_a returns it to fa.
* Net fa carries three stage gates of rgate || cgate_a each, two of ampa and one
* of copya, so rout_a and the gates form the second pole. Loop b is the same
* with its own cgate_b and gain_b. A positive gain is negative feedback.

.param gm = 1m
.param r1 = 100k
.param c1 = 159.15p
.param rout = 10k
.param rgate = 30k
.param cgate_a = 6p
.param cgate_b = 6p
.param gain_a = 1
.param gain_b = 1
.param gin = 1m    $ the input pins reach each loop, so a drive left on would show

* One finger: a gate of finite impedance and a transconductance.
.subckt stage d g s b cgate=1p
RG g s {rgate}
CG g s {cgate}
GM d s g s {gm}
RB b s 1
.ends stage

.subckt coa inp inn outp outn iref vdd vss

* PINS, each with a DC path
RINP inp vss 1k
RINN inn vss 1k
ROUTP outp vss 1k
ROUTN outn vss 1k
RREF iref vss 10k
RSUPPLY vdd vss 100k

* LOOP A
XampaF0 na fa vss vss stage cgate={cgate_a}
XampaF1 na fa vss vss stage cgate={cgate_a}
XcopyaF0 ca fa vss vss stage cgate={cgate_a}
RCOPYA ca vss 1k
R1A na vss {r1}
C1A na vss {c1}
GINA na vss inp vss {gin}
EDRIVEA ea vss na vss {gain_a}
ROUTA ea fa {rout}

* LOOP B
XampbF0 nb fb vss vss stage cgate={cgate_b}
XampbF1 nb fb vss vss stage cgate={cgate_b}
XcopybF0 cb fb vss vss stage cgate={cgate_b}
RCOPYB cb vss 1k
R1B nb vss {r1}
C1B nb vss {c1}
GINB nb vss inn vss {gin}
EDRIVEB eb vss nb vss {gain_b}
ROUTB eb fb {rout}

.ends coa
