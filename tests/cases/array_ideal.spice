* Ideal stand-ins for the array bench's proof: each member is a VCCS from its
* drain to vss, controlled by its gate, of its units times 2.5 uS times
* (1 + error_<member>). The drain voltage has no effect, so a member's current
* over another's is their units times their (1 + error). A diode is the same
* VCCS on its own node. The test sets every error_<member>.

.subckt coa_copies x1p x1n inp inn ocp ocn xcp xcn vss
GM2P inp vss x1p vss {20 * 2.5u * (1 + error_m2p)}
GM2N inn vss x1n vss {20 * 2.5u * (1 + error_m2n)}
GMCDP ocp vss x1p vss {10 * 2.5u * (1 + error_mcdp)}
GMCDN ocn vss x1n vss {10 * 2.5u * (1 + error_mcdn)}
GMCXP xcp vss x1p vss {10 * 2.5u * (1 + error_mcxp)}
GMCXN xcn vss x1n vss {10 * 2.5u * (1 + error_mcxn)}
.ends coa_copies

.subckt coa_outn dp dn outp qp outn qn vss
GMNDP dp vss dp vss {2 * 2.5u * (1 + error_mndp)}
GMONP outp vss dp vss {2 * 2.5u * (1 + error_monp)}
GMOCP qp vss dp vss {2 * 2.5u * (1 + error_mocp)}
GMNDN dn vss dn vss {2 * 2.5u * (1 + error_mndn)}
GMONN outn vss dn vss {2 * 2.5u * (1 + error_monn)}
GMOCN qn vss dn vss {2 * 2.5u * (1 + error_mocn)}
.ends coa_outn

.subckt coa_nbias iref t1 pc vcasp vss
GMBN iref vss iref vss {4 * 2.5u * (1 + error_mbn)}
GMT1 t1 vss iref vss {4 * 2.5u * (1 + error_mt1)}
GMBP pc vss iref vss {2 * 2.5u * (1 + error_mbp)}
GMBC vcasp vss iref vss {2 * 2.5u * (1 + error_mbc)}
.ends coa_nbias
