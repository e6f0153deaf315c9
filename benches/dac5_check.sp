dac5 check at vref 1.2 V: 32-code transfer and full-scale settling
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../build/netlist/dac5.spice
.temp 27
.option method=gear reltol=1e-4

* supplies
Vref vref 0 1.2
Vss vss 0 0

* code inputs, DC for the sweep and a 0 to 31 step for the transient
Vd0 d0 0 dc 0 pwl(0 0 1n 0 1.1n 1.2)
Vd1 d1 0 dc 0 pwl(0 0 1n 0 1.1n 1.2)
Vd2 d2 0 dc 0 pwl(0 0 1n 0 1.1n 1.2)
Vd3 d3 0 dc 0 pwl(0 0 1n 0 1.1n 1.2)
Vd4 d4 0 dc 0 pwl(0 0 1n 0 1.1n 1.2)

Xdac d0 d1 d2 d3 d4 out vref vss dac5

* the 2.1 pF budget of gates and wiring, on top of Cwire_out
Cgates out vss 2.1p

.control
set num_threads=1
let vref = 1.2
let lsb = vref/32
let codes = 32
let vout = vector(codes)
let iref = vector(codes)

* static transfer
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
  destroy
  let code = code + 1
end

* INL is taken against vref*code/32 itself, with no endpoint fit
let inl = (vout - vref*vector(codes)/32)/lsb
let inl_worst = vecmax(abs(inl))
let dnl = vector(codes - 1)
let k = 0
while k < codes - 1
  let dnl[k] = (vout[k + 1] - vout[k])/lsb - 1
  let k = k + 1
end
let dnl_worst = vecmax(abs(dnl))
let dnl_lowest = vecmin(dnl)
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
let iref_worst_ua = 1e6*iref_worst
let out_code0 = vout[0]
let out_code16 = vout[16]
let out_code31 = vout[31]

echo "inl_worst_lsb = $&inl_worst"
echo "dnl_worst_lsb = $&dnl_worst"
echo "dnl_lowest_lsb = $&dnl_lowest"
echo "out_code0_v = $&out_code0"
echo "out_code16_v = $&out_code16"
echo "out_code31_v = $&out_code31"
echo "iref_worst_ua = $&iref_worst_ua"
echo "iref_worst_code = $&worst_code"
echo "vref_power_worst_mw = $&vref_power_mw"

* full-scale step into the gate load
let k = 0
while k < 5
  alter vd{$&k} dc = 0
  let k = k + 1
end
tran 20p 200n
meas tran out_start find v(out) at=0.9n
meas tran out_final find v(out) at=200n
let out_90 = out_start + 0.9*(out_final - out_start)
let out_quarter = out_final - lsb/4
meas tran settle_90 trig v(d4) val=0.6 rise=1 targ v(out) val=$&out_90 rise=1
meas tran settle_quarter_lsb trig v(d4) val=0.6 rise=1 targ v(out) val=$&out_quarter rise=last
let settle_90_ns = 1e9*settle_90
let settle_quarter_lsb_ns = 1e9*settle_quarter_lsb
echo "settle_90_ns = $&settle_90_ns"
echo "settle_quarter_lsb_ns = $&settle_quarter_lsb_ns"
.endc
.end
