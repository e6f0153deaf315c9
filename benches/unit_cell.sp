Capacitance and Q of one varactor cell at 28 and 39 GHz over the control voltage, four arrangements
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27

* Every subcircuit holds 20 cells of one finger, w = 1 um, and its own probe. The RF port is the
* node rf behind the 0 V meter vmeter, driven from drive_rf, and the control node is tune, fed 1 A
* from drive_control. An instance is numbered 100*arrangement + 10*length index + rfmode, with the
* lengths 0.13, 0.15, 0.2, 0.3 and 0.45 um in that order.

* 1: channel on the RF node at 0.3 V, gate on the control node behind 20 pF
.subckt channel_on_rf control drive_rf drive_control length=0.13u mode=0
Vbias bias 0 0.3
Edrive port bias drive_rf 0 1
Vmeter port rf 0
XM rf tune rf 0 sg13_lv_nmos w=1u l={length} ng=1 m=20 rfmode={mode}
XRfeed control tune 0 rppd w=1u l=7.4u b=0
XCbypass tune 0 cap_cmim w=25.77u l=25.77u m=20
Ginject 0 tune drive_control 0 1
.ends

* 2: gate on the RF node at 1.0 V, channel on the control node behind 1.2 pF
.subckt gate_on_rf control drive_rf drive_control length=0.13u mode=0
Vbias bias 0 1.0
Edrive port bias drive_rf 0 1
Vmeter port rf 0
XM tune rf tune 0 sg13_lv_nmos w=1u l={length} ng=1 m=20 rfmode={mode}
XRfeed control tune 0 rppd w=1u l=7.4u b=0
XCbypass tune 0 cap_cmim w=28.23u l=28.23u m=1
Ginject 0 tune drive_control 0 1
.ends

* 3: anti-series pairs, gates at 1.0 V, channels on the unbypassed control node fed through 5 kOhm
.subckt anti_series control drive_rf drive_control length=0.13u mode=0
Vbias bias 0 1.0
Edrive port bias drive_rf 0 1
Vmeter port rf 0
XM tune rf tune 0 sg13_lv_nmos w=1u l={length} ng=1 m=20 rfmode={mode}
XMreturn tune return tune 0 sg13_lv_nmos w=1u l={length} ng=1 m=20 rfmode={mode}
XRfeed control tune 0 rppd w=1u l=19.08u b=0
XRreturn bias return 0 rppd w=1u l=7.4u b=0
XCreturn return 0 cap_cmim w=25.77u l=25.77u m=20
Ginject 0 tune drive_control 0 1
.ends

* 4: gate on the RF node, which carries the control voltage through 2 kOhm, channel on vrf at 0.2 V
.subckt gate_on_control control drive_rf drive_control length=0.13u mode=0
* The meter sits between the feed and the gates, so the feed stays out of the cells' admittance.
XRfeed control tune 0 rppd w=1u l=7.4u b=0
Gdrive 0 tune drive_rf 0 1
Vmeter tune rf 0
XM channel rf channel 0 sg13_lv_nmos w=1u l={length} ng=1 m=20 rfmode={mode}
Vvrf vrf 0 0.2
XRvrf vrf channel 0 rppd w=1u l=7.4u b=0
XCvrf channel 0 cap_cmim w=25.77u l=25.77u m=20
Ginject 0 tune drive_control 0 1
.ends

* 5: arrangement 2 with the channel straight on the ideal control source
.subckt gate_on_rf_ideal control drive_rf drive_control length=0.13u mode=0
Vbias bias 0 1.0
Edrive port bias drive_rf 0 1
Vmeter port rf 0
XM control rf control 0 sg13_lv_nmos w=1u l={length} ng=1 m=20 rfmode={mode}
.ends

* control and test drives
Vcontrol control 0 0
Vdrive_rf drive_rf 0 dc 0 ac 1
Vdrive_control drive_control 0 dc 0 ac 0

X100 control drive_rf drive_control channel_on_rf length=0.13u mode=0
X101 control drive_rf drive_control channel_on_rf length=0.13u mode=1
X110 control drive_rf drive_control channel_on_rf length=0.15u mode=0
X111 control drive_rf drive_control channel_on_rf length=0.15u mode=1
X120 control drive_rf drive_control channel_on_rf length=0.2u mode=0
X121 control drive_rf drive_control channel_on_rf length=0.2u mode=1
X130 control drive_rf drive_control channel_on_rf length=0.3u mode=0
X131 control drive_rf drive_control channel_on_rf length=0.3u mode=1
X140 control drive_rf drive_control channel_on_rf length=0.45u mode=0
X141 control drive_rf drive_control channel_on_rf length=0.45u mode=1

X200 control drive_rf drive_control gate_on_rf length=0.13u mode=0
X201 control drive_rf drive_control gate_on_rf length=0.13u mode=1
X210 control drive_rf drive_control gate_on_rf length=0.15u mode=0
X211 control drive_rf drive_control gate_on_rf length=0.15u mode=1
X220 control drive_rf drive_control gate_on_rf length=0.2u mode=0
X221 control drive_rf drive_control gate_on_rf length=0.2u mode=1
X230 control drive_rf drive_control gate_on_rf length=0.3u mode=0
X231 control drive_rf drive_control gate_on_rf length=0.3u mode=1
X240 control drive_rf drive_control gate_on_rf length=0.45u mode=0
X241 control drive_rf drive_control gate_on_rf length=0.45u mode=1

X300 control drive_rf drive_control anti_series length=0.13u mode=0
X301 control drive_rf drive_control anti_series length=0.13u mode=1
X310 control drive_rf drive_control anti_series length=0.15u mode=0
X311 control drive_rf drive_control anti_series length=0.15u mode=1
X320 control drive_rf drive_control anti_series length=0.2u mode=0
X321 control drive_rf drive_control anti_series length=0.2u mode=1
X330 control drive_rf drive_control anti_series length=0.3u mode=0
X331 control drive_rf drive_control anti_series length=0.3u mode=1
X340 control drive_rf drive_control anti_series length=0.45u mode=0
X341 control drive_rf drive_control anti_series length=0.45u mode=1

X400 control drive_rf drive_control gate_on_control length=0.13u mode=0
X401 control drive_rf drive_control gate_on_control length=0.13u mode=1
X410 control drive_rf drive_control gate_on_control length=0.15u mode=0
X411 control drive_rf drive_control gate_on_control length=0.15u mode=1
X420 control drive_rf drive_control gate_on_control length=0.2u mode=0
X421 control drive_rf drive_control gate_on_control length=0.2u mode=1
X430 control drive_rf drive_control gate_on_control length=0.3u mode=0
X431 control drive_rf drive_control gate_on_control length=0.3u mode=1
X440 control drive_rf drive_control gate_on_control length=0.45u mode=0
X441 control drive_rf drive_control gate_on_control length=0.45u mode=1

X500 control drive_rf drive_control gate_on_rf_ideal length=0.13u mode=0
X501 control drive_rf drive_control gate_on_rf_ideal length=0.13u mode=1
X510 control drive_rf drive_control gate_on_rf_ideal length=0.15u mode=0
X511 control drive_rf drive_control gate_on_rf_ideal length=0.15u mode=1
X520 control drive_rf drive_control gate_on_rf_ideal length=0.2u mode=0
X521 control drive_rf drive_control gate_on_rf_ideal length=0.2u mode=1
X530 control drive_rf drive_control gate_on_rf_ideal length=0.3u mode=0
X531 control drive_rf drive_control gate_on_rf_ideal length=0.3u mode=1
X540 control drive_rf drive_control gate_on_rf_ideal length=0.45u mode=0
X541 control drive_rf drive_control gate_on_rf_ideal length=0.45u mode=1

.control
set num_threads=1
let steps = 49
let lengths = 5

* Scalars set inside an analysis must already exist here, or they vanish with its plot.
let id = 0
let length = 0
let frequency_low = 0
let frequency_high = 0
let conductance_low = 0
let susceptance_low = 0
let conductance_high = 0
let susceptance_high = 0

* Save only the probe vectors, since the loops below look vectors up by name and run six times
* slower with every vector saved.
let arrangement = 1
while arrangement <= 5
  let index = 0
  while index < lengths
    let mode = 0
    while mode < 2
      let id = 100*arrangement + 10*index + mode
      save x{$&id}.rf v.x{$&id}.vmeter#branch
      if arrangement < 5
        save x{$&id}.tune
      end
      let mode = mode + 1
    end
    let index = index + 1
  end
  let arrangement = arrangement + 1
end

* RF admittance at 28 and 39 GHz, arrangements 1 to 5
let step = 0
while step < steps
  let level = 0.025*step
  alter vcontrol dc = $&level

  * ac lin 2 gives a single point here, so we take three and drop the middle one
  ac lin 3 28e9 39e9
  let frequency_low = real(frequency[0])
  let frequency_high = real(frequency[2])
  let arrangement = 1
  while arrangement <= 5
    let index = 0
    while index < lengths
      let mode = 0
      while mode < 2
        let id = 100*arrangement + 10*index + mode
        let length = 1e6*@n.x{$&id}.xm.nsg13_lv_nmos[l]
        let admittance = i(v.x{$&id}.vmeter)/v(x{$&id}.rf)
        let conductance_low = real(admittance[0])
        let susceptance_low = imag(admittance[0])
        let conductance_high = real(admittance[2])
        let susceptance_high = imag(admittance[2])
        echo "point $&arrangement $&length $&mode $&frequency_low $&level $&conductance_low $&susceptance_low"
        echo "point $&arrangement $&length $&mode $&frequency_high $&level $&conductance_high $&susceptance_high"
        let mode = mode + 1
      end
      let index = index + 1
    end
    let arrangement = arrangement + 1
  end
  destroy all
  let step = step + 1
end

* control node admittance at 100 MHz with the RF drive off, arrangements 1 to 4
alter vdrive_rf acmag = 0
alter vdrive_control acmag = 1
let step = 0
while step < steps
  let level = 0.025*step
  alter vcontrol dc = $&level

  ac lin 1 1e8 1e8
  let frequency_low = real(frequency)
  let arrangement = 1
  while arrangement <= 4
    let index = 0
    while index < lengths
      let mode = 0
      while mode < 2
        let id = 100*arrangement + 10*index + mode
        let length = 1e6*@n.x{$&id}.xm.nsg13_lv_nmos[l]
        let admittance = 1/v(x{$&id}.tune)
        let conductance_low = real(admittance)
        let susceptance_low = imag(admittance)
        echo "point $&arrangement $&length $&mode $&frequency_low $&level $&conductance_low $&susceptance_low"
        let mode = mode + 1
      end
      let index = index + 1
    end
    let arrangement = arrangement + 1
  end
  destroy all
  let step = step + 1
end
.endc
.end
