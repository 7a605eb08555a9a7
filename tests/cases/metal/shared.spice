* Two sides of one finger each, through their own 1 Ohm to a shared 0.5 Ohm up to the port
R1 fp s 1
R2 fn s 1
R3 s vss 0.5
