* Mirror cells for the mirror bench's proof: two reference units and 2m output
* units, as the sign-off cells hold, plus one finger more on the output side of
* both rows, so that the output cascode keeps its current density and the mirror
* row its drain voltage. The reference's four fingers set a finger's current, so the
* output reads 1/(4m) over m times the reference: 25, 12.5 and 6.25 % for
* m = 1, 2 and 4, and 12.5 % for the PMOS mirror. The test moves the fingers to
* the reference side, where every size reads 4/5 of the ratio, an error of 20 %.

.subckt finger d g s b
X1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
.ends finger

.subckt unit d g s b
X1 d g s b finger
X2 d g s b finger
.ends unit

.subckt pfinger d g s b
X1 d g s b sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
.ends pfinger

.subckt punit d g s b
X1 d g s b pfinger
X2 d g s b pfinger
.ends punit

.subckt mirror_s iref iout vcas s b
XMR1 xr iref s b unit
XCR1 iref vcas xr b unit
XMR2 xr iref s b unit
XCR2 iref vcas xr b unit
XMO1 xo iref s b unit
XCO1 iout vcas xo b unit
XMO2 xo iref s b unit
XCO2 iout vcas xo b unit
XEXTRA xo iref s b finger
XEXTRAC iout vcas xo b finger
.ends mirror_s

.subckt mirror_m iref iout vcas s b
XMR1 xr iref s b unit
XCR1 iref vcas xr b unit
XMR2 xr iref s b unit
XCR2 iref vcas xr b unit
XMO1 xo iref s b unit
XCO1 iout vcas xo b unit
XMO2 xo iref s b unit
XCO2 iout vcas xo b unit
XMO3 xo iref s b unit
XCO3 iout vcas xo b unit
XMO4 xo iref s b unit
XCO4 iout vcas xo b unit
XEXTRA xo iref s b finger
XEXTRAC iout vcas xo b finger
.ends mirror_m

.subckt mirror_l iref iout vcas s b
XMR1 xr iref s b unit
XCR1 iref vcas xr b unit
XMR2 xr iref s b unit
XCR2 iref vcas xr b unit
XMO1 xo iref s b unit
XCO1 iout vcas xo b unit
XMO2 xo iref s b unit
XCO2 iout vcas xo b unit
XMO3 xo iref s b unit
XCO3 iout vcas xo b unit
XMO4 xo iref s b unit
XCO4 iout vcas xo b unit
XMO5 xo iref s b unit
XCO5 iout vcas xo b unit
XMO6 xo iref s b unit
XCO6 iout vcas xo b unit
XMO7 xo iref s b unit
XCO7 iout vcas xo b unit
XMO8 xo iref s b unit
XCO8 iout vcas xo b unit
XEXTRA xo iref s b finger
XEXTRAC iout vcas xo b finger
.ends mirror_l

.subckt mirror_pmos_m iref iout vcas s b
XMR1 xr iref s b punit
XCR1 iref vcas xr b punit
XMR2 xr iref s b punit
XCR2 iref vcas xr b punit
XMO1 xo iref s b punit
XCO1 iout vcas xo b punit
XMO2 xo iref s b punit
XCO2 iout vcas xo b punit
XMO3 xo iref s b punit
XCO3 iout vcas xo b punit
XMO4 xo iref s b punit
XCO4 iout vcas xo b punit
XEXTRA xo iref s b pfinger
XEXTRAC iout vcas xo b pfinger
.ends mirror_pmos_m
