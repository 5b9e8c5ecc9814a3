* two-pole loop a0 / ((1 + s/p1)(1 + s/p2)) seen as fb / (inp - fb),
* with a series rc of 10 ns between n1 and g for the zero
.subckt loop drive a0=1000 f1=10k f2=20meg
einp inp 0 drive 0 1
ex x 0 inp fb {a0}
r1 x y 1k
c1 y 0 {1/(6.283185307*1000*f1)}
ey y2 0 y 0 1
r2 y2 fb 1k
c2 fb 0 {1/(6.283185307*1000*f2)}
en1 n1 0 drive 0 1
vg g 0 0
xcomp n1 g rc_branch
.ends loop
.subckt rc_branch n1 g
r n1 nc 10k
c nc g 1p
.ends rc_branch
