* two nets split by extraction, written in the form of Magic's RC extraction
.subckt pair a b vss
X0 a__label1xt0 b__label2xt0 vss vss sky130_fd_pr__nfet_01v8 ad=1.2 pd=5.4 as=0.6 ps=2.7 w=2 l=1
X1 a__label1xt1 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Rw0 a a__label1xt0 12.5
Rw1 a__label1xt0 a__label1xt1 30
Rw2 b b__label2xt0 4
Cw0 a__label1xt1 vss 2e-15
Cw1 a__label1xt0 b__label2xt0 5e-16
Cw2 b__label2xt0 vss 1e-15
.ends pair
