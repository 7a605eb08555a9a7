* Two fingers, 1 and 3 Ohm of their own, sharing 0.5 Ohm up to the port
R1 f1 m 1
R2 f2 m 3
R3 m p 0.5
