Quadrature coupler alone as a 4-port from 27 to 41 GHz
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/coupler.spice
.include ../spice/coils.spice
.param vdd=1.2 vref=1.2
.temp 27

* vrf at its typical level from rf_bias
Vrf vrf 0 0.236

* 50-ohm ports: 1 rf_in, 2 rf_out (isolated), 3 thru, 4 cpl
V1 rf_in 0 dc 0 ac 1 portnum=1 z0=50
V2 rf_out 0 dc 0 ac 0 portnum=2 z0=50
V3 thru 0 dc 0 ac 0 portnum=3 z0=50
V4 cpl 0 dc 0 ac 0 portnum=4 z0=50

Xcoupler rf_in rf_out thru cpl vrf 0 coupler

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 281 27e9 41e9
wrdata coupler_s.txt S_1_1 S_2_1 S_3_1 S_4_1
.endc
.end
