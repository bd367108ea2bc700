* Resistor string cells for the res bench's proof: R1 and R2 are both
* 10.0 kOhm in every size, so the ratio error is zero.

.subckt res_s r1a r1b r2a r2b b
R1 r1a r1b 10k
R2 r2a r2b 10k
.ends res_s

.subckt res_m r1a r1b r2a r2b b
R1 r1a r1b 10k
R2 r2a r2b 10k
.ends res_m

.subckt res_l r1a r1b r2a r2b b
R1 r1a r1b 10k
R2 r2a r2b 10k
.ends res_l
