Reflection phase of one load and its transformer over the 32 x 32 code grid
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/load.spice
.include ../build/netlist/rf_bias.spice
.include ../build/netlist/dac5.spice
.include ../build/netlist/band_driver.spice
.include ../spice/coils.spice
.param vdd=1.2 vref=1.2
.temp 27
.option method=gear reltol=1e-4
.csparam vdd_level={vdd}

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vref}

* DAC and band inputs, set in the loops below
Va0 a0 0 0
Va1 a1 0 0
Va2 a2 0 0
Va3 a3 0 0
Va4 a4 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vband band 0 0

Xdac_a a0 a1 a2 a3 a4 va vref 0 dac5
Xdac_b b0 b1 b2 b3 b4 vb vref 0 dac5
Xdriver band sw vdd 0 band_driver
Xbias vref vrf 0 rf_bias
Xtransformer n1 p2 s 0 switch_transformer
Xload rf n1 p2 s va vb sw vrf 0 load

* rf fed from vrf as the coupler's 2 kOhm feed does
XRfeed vrf rf 0 rppd w=1u l=7.4u b=0

* 50-ohm port behind a 1 nF block, 6 mOhm at 28 GHz, so that rf keeps its bias
Vport source 0 dc 0 ac 1
Rport source port 50
Cblock port rf 1n

.control
set num_threads=1
let codes = 32

* Scalars set inside an analysis must already exist here, or they vanish with its plot.
let reflection_real = 0
let reflection_imag = 0

let band_index = 0
while band_index < 2
  if band_index = 0
    let carrier = 28e9
  else
    let carrier = 39e9
  end
  let level = vdd_level*band_index
  alter vband dc = $&level

  let code_a = 0
  while code_a < codes
    let rest = code_a
    let bit = 0
    while bit < 5
      let level = vdd_level*(rest - 2*floor(rest/2))
      alter va$&bit dc = $&level
      let rest = floor(rest/2)
      let bit = bit + 1
    end

    let code_b = 0
    while code_b < codes
      let rest = code_b
      let bit = 0
      while bit < 5
        let level = vdd_level*(rest - 2*floor(rest/2))
        alter vb$&bit dc = $&level
        let rest = floor(rest/2)
        let bit = bit + 1
      end

      ac lin 1 $&carrier $&carrier
      let reflection_real = real(2*v(port) - 1)
      let reflection_imag = imag(2*v(port) - 1)
      echo "point $&band_index $&code_a $&code_b $&reflection_real $&reflection_imag"
      destroy all

      let code_b = code_b + 1
    end
    let code_a = code_a + 1
  end
  let band_index = band_index + 1
end
.endc
.end
