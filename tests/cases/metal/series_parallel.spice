* Two resistors in series to port p, and two in parallel to port q
R1 f1 mid 1
R2 mid p 2
R3 f2 q 4
R4 f2 q 4
