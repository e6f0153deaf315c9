dac5 check: span, INL, output resistance, worst vref current and full-scale settling
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../build/netlist/dac5.spice
.temp 27
.param vref=1.2
.option method=gear reltol=1e-4

* supplies
Vref vref 0 {vref}
Vss vss 0 0

* code inputs, DC for the sweep and a 0 to 31 step for the transient
Vd0 d0 0 dc 0 pwl(0 0 1n 0 1.1n {vref})
Vd1 d1 0 dc 0 pwl(0 0 1n 0 1.1n {vref})
Vd2 d2 0 dc 0 pwl(0 0 1n 0 1.1n {vref})
Vd3 d3 0 dc 0 pwl(0 0 1n 0 1.1n {vref})
Vd4 d4 0 dc 0 pwl(0 0 1n 0 1.1n {vref})

Xdac d0 d1 d2 d3 d4 out vref vss dac5

* the gate and wiring budget of one control node, on top of Cwire_out
Cgates out vss 2.1p

* 1 A of AC test current into out, so v(out) reads as the output impedance
Iprobe vss out dc 0 ac 1

.control
set num_threads=1
let vref = 1.2
let lsb = vref/64
let codes = 32
let vout = vector(codes)
let iref = vector(codes)
let rout = vector(codes)

* static transfer and output resistance at every code
let code = 0
while code < codes
  let rest = code
  let bit = 0
  while bit < 5
    let level = vref*(rest - 2*floor(rest/2))
    alter vd{$&bit} dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  op
  let vout[code] = v(out)
  let iref[code] = -i(vref)
  destroy all
  ac lin 1 1k 1k
  let rout[code] = mag(v(out))
  destroy all
  let code = code + 1
end

* INL against the ideal vref (1/3 + code/64), with no endpoint fit
let ideal = vref/3 + lsb*vector(codes)
let inl = (vout - ideal)/lsb
let inl_worst = vecmax(abs(inl))
let dnl = vector(codes - 1)
let k = 0
while k < codes - 1
  let dnl[k] = (vout[k + 1] - vout[k])/lsb - 1
  let k = k + 1
end
let dnl_worst = vecmax(abs(dnl))
let iref_worst = vecmax(iref)
let worst_code = 0
let k = 0
while k < codes
  if iref[k] = iref_worst
    let worst_code = k
  end
  let k = k + 1
end
let vref_power_mw = 1e3*vref*iref_worst
let rout_worst = vecmax(rout)
let out_code0 = vout[0]
let out_code31 = vout[31]
let lsb_mv = 1e3*lsb

echo "out_code0_v = $&out_code0"
echo "out_code31_v = $&out_code31"
echo "lsb_mv = $&lsb_mv"
echo "inl_worst_lsb = $&inl_worst"
echo "dnl_worst_lsb = $&dnl_worst"
echo "rout_worst_ohm = $&rout_worst"
echo "vref_power_worst_mw = $&vref_power_mw"
echo "vref_power_worst_code = $&worst_code"

* full-scale step into the gate load
let k = 0
while k < 5
  alter vd{$&k} dc = 0
  let k = k + 1
end
tran 20p 200n
meas tran out_start find v(out) at=0.9n
meas tran out_final find v(out) at=200n
let out_quarter = out_final - lsb/4
meas tran settle_quarter_lsb trig v(d4) val=0.6 rise=1 targ v(out) val=$&out_quarter rise=last
let settle_quarter_lsb_ns = 1e9*settle_quarter_lsb
echo "settle_quarter_lsb_ns = $&settle_quarter_lsb_ns"
.endc
.end
