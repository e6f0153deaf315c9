Phase and gain balance of the two reflective loads of load_pair at 39 GHz
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/load.spice
.include ../build/netlist/rf_bias.spice
.include ../spice/load_pair.spice
.include ../spice/coils.spice
.param vdd=1.2 vref=1.2 control=0.65

* both banks at mid-step, where the phase is steepest in the control voltage, switch closed (n260)
Vcontrol_a control_a 0 {control}
Rcontrol_a control_a va 5k
Vcontrol_b control_b 0 {control}
Rcontrol_b control_b vb 5k
Vsw sw 0 {vdd}
Vref vref 0 {vref}

Xpair ta n1a p2a sa tb n1b p2b sb va vb sw vrf vref 0 load_pair
Xtransformer_a n1a p2a sa 0 switch_transformer
Xtransformer_b n1b p2b sb 0 switch_transformer

* 50-ohm ports; Cin blocks DC inside each load
Vport_a drive_a 0 dc 0 ac 1
Rport_a drive_a ta 50
Vport_b drive_b 0 dc 0 ac 0
Rport_b drive_b tb 50

.control
set num_threads=1

* one port driven at a time, the other terminated
ac lin 1 39e9 39e9
let gamma_a = 2 * v(ta) - 1
alter @vport_a[acmag] = 0
alter @vport_b[acmag] = 1
ac lin 1 39e9 39e9
let gamma_b = 2 * v(tb) - 1

let ratio = ac1.gamma_a / gamma_b
let imbalance_phase_deg = abs(180 / pi * cph(ratio))
let imbalance_gain_db = abs(db(ratio))
print imbalance_phase_deg imbalance_gain_db
.endc
.end
