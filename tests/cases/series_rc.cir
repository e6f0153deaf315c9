series rc between two 50 ohm ports
* S11 = Z/(Z + 100) and S21 = 100/(Z + 100) with Z = 50 + 1/(jwC)
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
r1 p1 mid 50
c1 mid p2 1p

.control
set num_threads=1
sp lin 27 27e9 40e9
set wr_singlescale
set wr_vecnames
wrdata series_rc_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
