* Pair cells for the pair bench's proof: every half is made of whole units,
* except that half A of each pair has one finger more. With no wiring, the
* greater current error of a half is then 1/4, 1/8 and 1/16 of a unit's
* current for the s, m and l sizes (25, 12.5 and 6.25 %).

.subckt finger d g s b
X1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
.ends finger

.subckt unit d g s b
X1 d g s b finger
X2 d g s b finger
.ends unit

.subckt ring_p_s d g s vss
XW d g s vss unit
.ends ring_p_s

.subckt pair_s da db ga gb s b
XA1 da ga s b unit
XA2 da ga s b unit
XB1 db gb s b unit
XB2 db gb s b unit
XEXTRA da ga s b finger
.ends pair_s

.subckt pair_m da db ga gb s b
XA1 da ga s b unit
XA2 da ga s b unit
XA3 da ga s b unit
XA4 da ga s b unit
XB1 db gb s b unit
XB2 db gb s b unit
XB3 db gb s b unit
XB4 db gb s b unit
XEXTRA da ga s b finger
.ends pair_m

.subckt pair_l da db ga gb s b
XA1 da ga s b unit
XA2 da ga s b unit
XA3 da ga s b unit
XA4 da ga s b unit
XA5 da ga s b unit
XA6 da ga s b unit
XA7 da ga s b unit
XA8 da ga s b unit
XB1 db gb s b unit
XB2 db gb s b unit
XB3 db gb s b unit
XB4 db gb s b unit
XB5 db gb s b unit
XB6 db gb s b unit
XB7 db gb s b unit
XB8 db gb s b unit
XEXTRA da ga s b finger
.ends pair_l

.subckt spair_s da db sa sb g b
XA1 da g sa b unit
XA2 da g sa b unit
XB1 db g sb b unit
XB2 db g sb b unit
XEXTRA da g sa b finger
.ends spair_s

.subckt spair_m da db sa sb g b
XA1 da g sa b unit
XA2 da g sa b unit
XA3 da g sa b unit
XA4 da g sa b unit
XB1 db g sb b unit
XB2 db g sb b unit
XB3 db g sb b unit
XB4 db g sb b unit
XEXTRA da g sa b finger
.ends spair_m

.subckt spair_l da db sa sb g b
XA1 da g sa b unit
XA2 da g sa b unit
XA3 da g sa b unit
XA4 da g sa b unit
XA5 da g sa b unit
XA6 da g sa b unit
XA7 da g sa b unit
XA8 da g sa b unit
XB1 db g sb b unit
XB2 db g sb b unit
XB3 db g sb b unit
XB4 db g sb b unit
XB5 db g sb b unit
XB6 db g sb b unit
XB7 db g sb b unit
XB8 db g sb b unit
XEXTRA da g sa b finger
.ends spair_l
