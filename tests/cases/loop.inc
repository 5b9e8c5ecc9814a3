* two-pole loop a0 / ((1 + s/p1)(1 + s/p2)) seen as fb / (inp - fb), with a
* third pole from r3 into 1 pF and the caller's capacitance at vout (far away
* at the default r3);
* beside it a second stage for the zero: gm7 from n1 into g, a series
* rc of 10 kOhm and 1 pF from n1 to g, and 10 kOhm with 5 pF at g
.subckt loop drive vout a0=1000 f1=10k f2=20meg gm7=1.5m r3=1m
einp inp 0 drive 0 1
ex x 0 inp fb {a0}
r1 x y 1k
c1 y 0 {1/(6.283185307*1000*f1)}
ey y2 0 y 0 1
r2 y2 z 1k
c2 z 0 {1/(6.283185307*1000*f2)}
ez z2 0 z 0 1
r3 z2 vout {r3}
c3 vout 0 1p
efb fb 0 vout 0 1
rn1 drive n1 10k
gm g 0 n1 0 {gm7}
rl g 0 10k
cl g 0 5p
xcomp n1 g rc_branch
.ends loop
.subckt rc_branch n1 g
r n1 nc 10k
c nc g 1p
.ends rc_branch
