band_driver check at vdd 1.08 V: sw edges into both switch gates
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../build/netlist/band_driver.spice
.temp 27
.option method=gear reltol=1e-4

* supplies
Vdd vdd 0 1.08
Vss vss 0 0

* band toggled with 100 ps edges
Vband band 0 pwl(0 0 2n 0 2.1n 1.08 8n 1.08 8.1n 0)

Xdriver band sw vdd vss band_driver

* two switch gates, W = 60 um and ng = 30 each
Cgates sw vss 0.2p

.control
set num_threads=1
let vdd = 1.08
let low = 0.1*vdd
let high = 0.9*vdd
let middle = 0.5*vdd
tran 5p 14n
meas tran sw_rise trig v(sw) val=$&low rise=1 targ v(sw) val=$&high rise=1
meas tran sw_fall trig v(sw) val=$&high fall=1 targ v(sw) val=$&low fall=1
meas tran delay_rise trig v(band) val=$&middle rise=1 targ v(sw) val=$&middle rise=1
meas tran delay_fall trig v(band) val=$&middle fall=1 targ v(sw) val=$&middle fall=1
let sw_rise_ns = 1e9*sw_rise
let sw_fall_ns = 1e9*sw_fall
let delay_rise_ns = 1e9*delay_rise
let delay_fall_ns = 1e9*delay_fall
echo "sw_rise_ns = $&sw_rise_ns"
echo "sw_fall_ns = $&sw_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
.endc
.end
