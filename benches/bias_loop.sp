Loop gain and start-up of the vrf follower inside the whole top, DACs at code 16
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/coupler.spice
.include ../build/netlist/load.spice
.include ../build/netlist/rf_bias.spice
.include ../build/netlist/dac5.spice
.include ../build/netlist/band_driver.spice
.include ../spice/rigduo.spice
.param vdd=1.2 vref=1.2
.temp 27
.option method=gear reltol=1e-4

* Middlebrook injection at the sink's gate. The benches move that gate onto x_loop in their copy
* of rf_bias or of the extracted load_pair, name the sink Xsink and add Vloop (plus side on x_loop)
* and Iloop (into x_loop), both 0 at DC. On the extraction the probes lose their xbias level.
.param loop_voltage=1 loop_current=0

* supplies; vref ramps from 0 to its level in 1 us for the start-up run
Vdd vdd 0 {vdd}
Vref vref 0 dc {vref} pwl(0 0 1u {vref})

* DACs at code 16, band n260
Va0 a0 0 0
Va1 a1 0 0
Va2 a2 0 0
Va3 a3 0 0
Va4 a4 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 {vdd}
Vband band 0 {vdd}

* 50-ohm terminations at both RF ports
Rin rf_in 0 50
Rout rf_out 0 50

Xdut rf_in rf_out a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 band vdd vref 0 rigduo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point and the sink's saturation voltage
op
let vrf_op = v(xdut.vrf)
let vref_op = v(vref)
let sink_vds = @n.xdut.xpair.xbias.xsink.nsg13_hv_nmos[vds]
let sink_vdsat = @n.xdut.xpair.xbias.xsink.nsg13_hv_nmos[vdss]
echo "point $&vrf_op $&vref_op $&sink_vds $&sink_vdsat"

* voltage injection
ac dec 20 1e3 1e11
wrdata loop_voltage.txt v(xdut.xpair.xbias.x_loop)

* current injection
alterparam loop_voltage=0
alterparam loop_current=1
reset
ac dec 20 1e3 1e11
wrdata loop_current.txt i(v.xdut.xpair.xbias.vloop)

* start-up with the loop closed, 8 us after the ramp
alterparam loop_current=0
reset
save v(xdut.vrf) v(vref)
tran 1n 9u 0 2n
wrdata startup.txt v(xdut.vrf) v(vref)
.endc
.end
