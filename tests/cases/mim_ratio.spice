* Ideal MiM arrays for the proofs of benches/prims/mim.sp: C1 = 1.00 pF, C2 = 1.01 pF in every size
.subckt mim_s c1t c1b c2t c2b
C1 c1t c1b 1.00p
C2 c2t c2b 1.01p
.ends mim_s

.subckt mim_m c1t c1b c2t c2b
C1 c1t c1b 1.00p
C2 c2t c2b 1.01p
.ends mim_m

.subckt mim_l c1t c1b c2t c2b
C1 c1t c1b 1.00p
C2 c2t c2b 1.01p
.ends mim_l
