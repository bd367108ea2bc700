* Resistor string cells for the res bench's proof: R1 is 10.1 kOhm and R2
* 10.0 kOhm in every size, so 100 |R1/R2 - 1| is 1.000 %.

.subckt res_s r1a r1b r2a r2b b
R1 r1a r1b 10.1k
R2 r2a r2b 10k
.ends res_s

.subckt res_m r1a r1b r2a r2b b
R1 r1a r1b 10.1k
R2 r2a r2b 10k
.ends res_m

.subckt res_l r1a r1b r2a r2b b
R1 r1a r1b 10.1k
R2 r2a r2b 10k
.ends res_l
