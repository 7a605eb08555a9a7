Four-port of resistors, a capacitor and a transconductance for the S-parameter reader
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
v3 p3 0 dc 0 ac 1 portnum 3 z0 50
v4 p4 0 dc 0 ac 1 portnum 4 z0 50
r12 p1 p2 100
r13 p1 p3 30
c24 p2 p4 1p
r4 p4 0 200
r3 p3 0 75
g41 p4 0 p1 0 10m
.control
set num_threads=1
sp lin 4 1e9 4e9
set wr_singlescale
set wr_vecnames
wrdata fourport_s.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
