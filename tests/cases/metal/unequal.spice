* Finger a is 1 Ohm from the port, finger b 3 Ohm
R1 a p 1
R2 b p 3
