three identical single-pole stages driven by a sine at {{ frequency }} Hz
* The ladder of q_ladder.sp, driven in a transient as the tool drives the opened ring.
Vin in 0 sin(0 1m {{ frequency }})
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
.tran {{ step }} {{ stop }} 0 {{ step }}
.end
