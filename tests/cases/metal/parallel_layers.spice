* Two fingers of metal1 to a node, then one resistor that Magic joined from 1 Ohm of metal1 and
* 2/3 Ohm of metal2 in parallel, then 0.5 Ohm of via1 beside 1 Ohm of metal2 to the port
R1 f1 a 1
R2 f2 a 1
R3 a b 0.4
R4 b p 0.5
R5 b p 1
