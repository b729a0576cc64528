three identical single-pole stages with ideal transconductors
* gm R = 2 at each stage, R = 1 kohm, C = 1 pF, so the pole is at 159.15 MHz and the loop phase
* closes at sqrt(3) times it, 275.66 MHz, where Q = 3 sqrt(3) / 8 = 0.6495.
Vin in 0 dc 0 ac 1
G1 n1 0 in 0 2m
R1 n1 0 1k
C1 n1 0 1p
G2 n2 0 n1 0 2m
R2 n2 0 1k
C2 n2 0 1p
G3 n3 0 n2 0 2m
R3 n3 0 1k
C3 n3 0 1p
.save v(in) v(n3)
.ac dec 2000 1meg 10g
.end
