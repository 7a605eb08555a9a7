* Finger f2 is drawn apart from the port
R1 f1 p 1
R2 f2 island 1
