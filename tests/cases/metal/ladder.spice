* Three fingers on a ladder of 1 Ohm rungs to port p
R1 f1 a 1
R2 a b 1
R3 b p 1
R4 f2 a 1
R5 f3 b 1
