* Two fingers next to head h1, and 2 Ohm on to head h2 of the same resistor
R1 f1 h1 1
R2 f2 h1 1
R3 h1 h2 2
