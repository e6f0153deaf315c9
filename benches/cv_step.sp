C-V step of one varactor bank at 39 GHz over the 32 codes of its DAC
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/load.spice
.include ../build/netlist/rf_bias.spice
.include ../build/netlist/dac5.spice
.include ../spice/load_pair.spice
.param vdd=1.2 vref=1.2
.temp 27
.option method=gear reltol=1e-4
.csparam vdd_level={vdd}

* supplies
Vref vref 0 {vref}

* DAC inputs: bank a swept below, bank b held at code 16
Va0 a0 0 0
Va1 a1 0 0
Va2 a2 0 0
Va3 a3 0 0
Va4 a4 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 {vdd}

Xdac_a a0 a1 a2 a3 a4 va vref 0 dac5
Xdac_b b0 b1 b2 b3 b4 vb vref 0 dac5
Xpair n1 n1 n2 0 m1 m1 m2 0 va vb sw vrf vref 0 load_pair

* band switch off, with its secondary shorted to vss through the s port
Vsw sw 0 0

* Cin shorted and Cpi's outer plate held by 1 GOhm, so the probe sees load a's C1 bank with its feed
* alone; load b is terminated alike and only loads vrf
Rp2 n2 0 1g
Rp2b m2 0 1g

* 1 A test current into n1, so v(n1) reads as the impedance
Iprobe 0 n1 dc 0 ac 1

.control
set num_threads=1
let carrier = 39e9
let codes = 32

* Scalars set inside an analysis must already exist here, or they vanish with its plot.
let control = 0
let bias = 0
let gate = 0
let capacitance = 0
let conductance = 0

let code = 0
while code < codes
  let rest = code
  let bit = 0
  while bit < 5
    let level = vdd_level*(rest - 2*floor(rest/2))
    alter va$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end

  op
  let control = v(va)
  let bias = v(vrf)
  let gate = v(n1)
  destroy all

  ac lin 1 $&carrier $&carrier
  let admittance = 1/v(n1)
  let capacitance = imag(admittance)/(2*pi*carrier)
  let conductance = real(admittance)
  echo "point $&code $&control $&bias $&gate $&capacitance $&conductance"
  destroy all

  let code = code + 1
end
.endc
.end
