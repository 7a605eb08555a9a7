* A resistor whose value is not a number
R1 f1 p one
