v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac5: 5-bit R-2R DAC on the vref rail, scaled onto the varactors' C-V step} -300 -1100 0 0 0.5 0.5 {}
T {Each bit passes two inverters, so a high d drives its 2R leg to vref and the ladder rises with the code.} -300 -1040 0 0 0.3 0.3 {}
T {The ladder gives vref code/32 behind R. 1.5R to vref and 3R to vss at its output make out = vref (1/3 + code/64), 0.400 to 0.981 V at vref 1.2 V, behind R/2.} -300 -1010 0 0 0.3 0.3 {}
T {The span keeps all 32 codes on the C-V step (about 0.55 to 0.91 V over the corners), so one LSB is 18.75 mV and moves a state by about half the state spacing.} -300 -980 0 0 0.3 0.3 {}
T {R = 5.5 kOhm: the worst code draws about 0.25 mW from vref, so two DACs stay inside the 0.6 mW row with the rest, and Rout = 2.75 kOhm keeps the va against vb mode near 19 ns at ss_hot.} -300 -950 0 0 0.3 0.3 {}
T {Every resistor is a unit of 5.5 kOhm (70/w + 260 l/(w + 6 nm) ohm with b = 0, w = 2 um, l = 42.17 um), so the ratios hold at every corner and the units match as a set.} -300 -920 0 0 0.3 0.3 {}
T {All drivers are alike, Ron about 90 ohm or 0.8% of a leg, and the termination has the same NMOS in series, so every 2R leg carries the same Ron.} -300 -890 0 0 0.3 0.3 {}
C {devices/ipin.sym} -240 -360 0 0 {name=p1 lab=d0 sim_pinnumber=1}
C {devices/ipin.sym} -240 -320 0 0 {name=p2 lab=d1 sim_pinnumber=2}
C {devices/ipin.sym} -240 -280 0 0 {name=p3 lab=d2 sim_pinnumber=3}
C {devices/ipin.sym} -240 -240 0 0 {name=p4 lab=d3 sim_pinnumber=4}
C {devices/ipin.sym} -240 -200 0 0 {name=p5 lab=d4 sim_pinnumber=5}
C {devices/iopin.sym} -260 -120 0 0 {name=p7 lab=vref sim_pinnumber=7}
C {devices/iopin.sym} -260 -80 0 0 {name=p8 lab=vss sim_pinnumber=8}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l1 lab=d0}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -340 0 0 {name=MP_input0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -220 0 0 {name=MN_input0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 300 -310 300 -280 {}
N 300 -280 300 -250 {}
N 260 -340 260 -280 {}
N 260 -280 260 -220 {}
N 220 -280 260 -280 {}
N 300 -370 300 -410 {}
N 300 -410 400 -410 {}
N 300 -340 400 -340 {}
N 400 -340 400 -410 {}
C {devices/lab_pin.sym} 400 -410 2 0 {name=l2 lab=vref}
N 300 -190 300 -150 {}
N 300 -150 400 -150 {}
N 300 -220 400 -220 {}
N 400 -220 400 -150 {}
C {devices/lab_pin.sym} 400 -150 2 0 {name=l3 lab=vss}
T {small, input under 3 fF} 240 -460 0 0 0.25 0.25 {}
T {small, input under 3 fF} 240 -130 0 0 0.25 0.25 {}
N 300 -280 520 -280 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -340 0 0 {name=MP_drive0
l=0.13u
w=11u
ng=4
m=2
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -220 0 0 {name=MN_drive0
l=0.13u
w=4u
ng=2
m=2
model=sg13_lv_nmos
spiceprefix=X}
N 600 -310 600 -280 {}
N 600 -280 600 -250 {}
N 560 -340 560 -280 {}
N 560 -280 560 -220 {}
N 520 -280 560 -280 {}
N 600 -370 600 -410 {}
N 600 -410 700 -410 {}
N 600 -340 700 -340 {}
N 700 -340 700 -410 {}
C {devices/lab_pin.sym} 700 -410 2 0 {name=l4 lab=vref}
N 600 -190 600 -150 {}
N 600 -150 700 -150 {}
N 600 -220 700 -220 {}
N 700 -220 700 -150 {}
C {devices/lab_pin.sym} 700 -150 2 0 {name=l5 lab=vss}
T {Ron 90 ohm, as the NMOS} 540 -460 0 0 0.25 0.25 {}
T {Ron 90 ohm, 0.8% of the leg} 540 -130 0 0 0.25 0.25 {}
N 600 -280 780 -280 {}
N 780 -280 780 -570 {}
C {sg13g2_pr/rppd.sym} 780 -740 0 0 {name=Rleg0_a
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 780 -600 0 0 {name=Rleg0_b
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 780 -800 780 -770 {}
N 780 -710 780 -630 {}
T {2R leg, two units} 610 -680 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 920 -280 0 0 {name=l6 lab=d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -340 0 0 {name=MP_input1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -220 0 0 {name=MN_input1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1000 -310 1000 -280 {}
N 1000 -280 1000 -250 {}
N 960 -340 960 -280 {}
N 960 -280 960 -220 {}
N 920 -280 960 -280 {}
N 1000 -370 1000 -410 {}
N 1000 -410 1100 -410 {}
N 1000 -340 1100 -340 {}
N 1100 -340 1100 -410 {}
C {devices/lab_pin.sym} 1100 -410 2 0 {name=l7 lab=vref}
N 1000 -190 1000 -150 {}
N 1000 -150 1100 -150 {}
N 1000 -220 1100 -220 {}
N 1100 -220 1100 -150 {}
C {devices/lab_pin.sym} 1100 -150 2 0 {name=l8 lab=vss}
T {small, input under 3 fF} 940 -460 0 0 0.25 0.25 {}
T {small, input under 3 fF} 940 -130 0 0 0.25 0.25 {}
N 1000 -280 1220 -280 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -340 0 0 {name=MP_drive1
l=0.13u
w=11u
ng=4
m=2
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -220 0 0 {name=MN_drive1
l=0.13u
w=4u
ng=2
m=2
model=sg13_lv_nmos
spiceprefix=X}
N 1300 -310 1300 -280 {}
N 1300 -280 1300 -250 {}
N 1260 -340 1260 -280 {}
N 1260 -280 1260 -220 {}
N 1220 -280 1260 -280 {}
N 1300 -370 1300 -410 {}
N 1300 -410 1400 -410 {}
N 1300 -340 1400 -340 {}
N 1400 -340 1400 -410 {}
C {devices/lab_pin.sym} 1400 -410 2 0 {name=l9 lab=vref}
N 1300 -190 1300 -150 {}
N 1300 -150 1400 -150 {}
N 1300 -220 1400 -220 {}
N 1400 -220 1400 -150 {}
C {devices/lab_pin.sym} 1400 -150 2 0 {name=l10 lab=vss}
T {Ron 90 ohm, as the NMOS} 1240 -460 0 0 0.25 0.25 {}
T {Ron 90 ohm, 0.8% of the leg} 1240 -130 0 0 0.25 0.25 {}
N 1300 -280 1480 -280 {}
N 1480 -280 1480 -570 {}
C {sg13g2_pr/rppd.sym} 1480 -740 0 0 {name=Rleg1_a
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1480 -600 0 0 {name=Rleg1_b
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1480 -800 1480 -770 {}
N 1480 -710 1480 -630 {}
T {2R leg, two units} 1310 -680 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1620 -280 0 0 {name=l11 lab=d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -340 0 0 {name=MP_input2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -220 0 0 {name=MN_input2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1700 -310 1700 -280 {}
N 1700 -280 1700 -250 {}
N 1660 -340 1660 -280 {}
N 1660 -280 1660 -220 {}
N 1620 -280 1660 -280 {}
N 1700 -370 1700 -410 {}
N 1700 -410 1800 -410 {}
N 1700 -340 1800 -340 {}
N 1800 -340 1800 -410 {}
C {devices/lab_pin.sym} 1800 -410 2 0 {name=l12 lab=vref}
N 1700 -190 1700 -150 {}
N 1700 -150 1800 -150 {}
N 1700 -220 1800 -220 {}
N 1800 -220 1800 -150 {}
C {devices/lab_pin.sym} 1800 -150 2 0 {name=l13 lab=vss}
T {small, input under 3 fF} 1640 -460 0 0 0.25 0.25 {}
T {small, input under 3 fF} 1640 -130 0 0 0.25 0.25 {}
N 1700 -280 1920 -280 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -340 0 0 {name=MP_drive2
l=0.13u
w=11u
ng=4
m=2
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -220 0 0 {name=MN_drive2
l=0.13u
w=4u
ng=2
m=2
model=sg13_lv_nmos
spiceprefix=X}
N 2000 -310 2000 -280 {}
N 2000 -280 2000 -250 {}
N 1960 -340 1960 -280 {}
N 1960 -280 1960 -220 {}
N 1920 -280 1960 -280 {}
N 2000 -370 2000 -410 {}
N 2000 -410 2100 -410 {}
N 2000 -340 2100 -340 {}
N 2100 -340 2100 -410 {}
C {devices/lab_pin.sym} 2100 -410 2 0 {name=l14 lab=vref}
N 2000 -190 2000 -150 {}
N 2000 -150 2100 -150 {}
N 2000 -220 2100 -220 {}
N 2100 -220 2100 -150 {}
C {devices/lab_pin.sym} 2100 -150 2 0 {name=l15 lab=vss}
T {Ron 90 ohm, as the NMOS} 1940 -460 0 0 0.25 0.25 {}
T {Ron 90 ohm, 0.8% of the leg} 1940 -130 0 0 0.25 0.25 {}
N 2000 -280 2180 -280 {}
N 2180 -280 2180 -570 {}
C {sg13g2_pr/rppd.sym} 2180 -740 0 0 {name=Rleg2_a
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 2180 -600 0 0 {name=Rleg2_b
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 2180 -800 2180 -770 {}
N 2180 -710 2180 -630 {}
T {2R leg, two units} 2010 -680 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 2320 -280 0 0 {name=l16 lab=d3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -340 0 0 {name=MP_input3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -220 0 0 {name=MN_input3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2400 -310 2400 -280 {}
N 2400 -280 2400 -250 {}
N 2360 -340 2360 -280 {}
N 2360 -280 2360 -220 {}
N 2320 -280 2360 -280 {}
N 2400 -370 2400 -410 {}
N 2400 -410 2500 -410 {}
N 2400 -340 2500 -340 {}
N 2500 -340 2500 -410 {}
C {devices/lab_pin.sym} 2500 -410 2 0 {name=l17 lab=vref}
N 2400 -190 2400 -150 {}
N 2400 -150 2500 -150 {}
N 2400 -220 2500 -220 {}
N 2500 -220 2500 -150 {}
C {devices/lab_pin.sym} 2500 -150 2 0 {name=l18 lab=vss}
T {small, input under 3 fF} 2340 -460 0 0 0.25 0.25 {}
T {small, input under 3 fF} 2340 -130 0 0 0.25 0.25 {}
N 2400 -280 2620 -280 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -340 0 0 {name=MP_drive3
l=0.13u
w=11u
ng=4
m=2
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -220 0 0 {name=MN_drive3
l=0.13u
w=4u
ng=2
m=2
model=sg13_lv_nmos
spiceprefix=X}
N 2700 -310 2700 -280 {}
N 2700 -280 2700 -250 {}
N 2660 -340 2660 -280 {}
N 2660 -280 2660 -220 {}
N 2620 -280 2660 -280 {}
N 2700 -370 2700 -410 {}
N 2700 -410 2800 -410 {}
N 2700 -340 2800 -340 {}
N 2800 -340 2800 -410 {}
C {devices/lab_pin.sym} 2800 -410 2 0 {name=l19 lab=vref}
N 2700 -190 2700 -150 {}
N 2700 -150 2800 -150 {}
N 2700 -220 2800 -220 {}
N 2800 -220 2800 -150 {}
C {devices/lab_pin.sym} 2800 -150 2 0 {name=l20 lab=vss}
T {Ron 90 ohm, as the NMOS} 2640 -460 0 0 0.25 0.25 {}
T {Ron 90 ohm, 0.8% of the leg} 2640 -130 0 0 0.25 0.25 {}
N 2700 -280 2880 -280 {}
N 2880 -280 2880 -570 {}
C {sg13g2_pr/rppd.sym} 2880 -740 0 0 {name=Rleg3_a
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 2880 -600 0 0 {name=Rleg3_b
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 2880 -800 2880 -770 {}
N 2880 -710 2880 -630 {}
T {2R leg, two units} 2710 -680 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 3020 -280 0 0 {name=l21 lab=d4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -340 0 0 {name=MP_input4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 -220 0 0 {name=MN_input4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 3100 -310 3100 -280 {}
N 3100 -280 3100 -250 {}
N 3060 -340 3060 -280 {}
N 3060 -280 3060 -220 {}
N 3020 -280 3060 -280 {}
N 3100 -370 3100 -410 {}
N 3100 -410 3200 -410 {}
N 3100 -340 3200 -340 {}
N 3200 -340 3200 -410 {}
C {devices/lab_pin.sym} 3200 -410 2 0 {name=l22 lab=vref}
N 3100 -190 3100 -150 {}
N 3100 -150 3200 -150 {}
N 3100 -220 3200 -220 {}
N 3200 -220 3200 -150 {}
C {devices/lab_pin.sym} 3200 -150 2 0 {name=l23 lab=vss}
T {small, input under 3 fF} 3040 -460 0 0 0.25 0.25 {}
T {small, input under 3 fF} 3040 -130 0 0 0.25 0.25 {}
N 3100 -280 3320 -280 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 -340 0 0 {name=MP_drive4
l=0.13u
w=11u
ng=4
m=2
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 -220 0 0 {name=MN_drive4
l=0.13u
w=4u
ng=2
m=2
model=sg13_lv_nmos
spiceprefix=X}
N 3400 -310 3400 -280 {}
N 3400 -280 3400 -250 {}
N 3360 -340 3360 -280 {}
N 3360 -280 3360 -220 {}
N 3320 -280 3360 -280 {}
N 3400 -370 3400 -410 {}
N 3400 -410 3500 -410 {}
N 3400 -340 3500 -340 {}
N 3500 -340 3500 -410 {}
C {devices/lab_pin.sym} 3500 -410 2 0 {name=l24 lab=vref}
N 3400 -190 3400 -150 {}
N 3400 -150 3500 -150 {}
N 3400 -220 3500 -220 {}
N 3500 -220 3500 -150 {}
C {devices/lab_pin.sym} 3500 -150 2 0 {name=l25 lab=vss}
T {Ron 90 ohm, as the NMOS} 3340 -460 0 0 0.25 0.25 {}
T {Ron 90 ohm, 0.8% of the leg} 3340 -130 0 0 0.25 0.25 {}
N 3400 -280 3580 -280 {}
N 3580 -280 3580 -570 {}
C {sg13g2_pr/rppd.sym} 3580 -740 0 0 {name=Rleg4_a
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 3580 -600 0 0 {name=Rleg4_b
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 3580 -800 3580 -770 {}
N 3580 -710 3580 -630 {}
T {2R leg, two units} 3410 -680 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 480 -740 0 0 {name=Rterm_a
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 480 -600 0 0 {name=Rterm_b
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 480 -800 480 -770 {}
N 480 -710 480 -630 {}
N 480 -570 480 -540 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -510 0 0 {name=MN_term
l=0.13u
w=4u
ng=2
m=2
model=sg13_lv_nmos
spiceprefix=X}
N 420 -510 440 -510 {}
C {devices/lab_pin.sym} 420 -510 0 0 {name=l28 lab=vref}
N 480 -510 560 -510 {}
C {devices/lab_pin.sym} 560 -510 2 0 {name=l29 lab=vss}
N 480 -480 480 -450 {}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l26 lab=vss}
N 480 -800 780 -800 {}
T {2R termination} 290 -680 0 0 0.25 0.25 {}
T {on the drivers' NMOS} 290 -640 0 0 0.25 0.25 {}
N 3580 -800 3780 -800 {}
N 3780 -800 3900 -800 {}
C {devices/capa.sym} 3780 -770 0 0 {name=Cwire_out
m=1
value=60f}
N 3780 -740 3780 -710 {}
C {devices/lab_pin.sym} 3780 -710 0 0 {name=l27 lab=vss}
T {estimated wiring} 3720 -680 0 0 0.25 0.25 {}
T {to both banks} 3720 -660 0 0 0.25 0.25 {}
C {devices/opin.sym} 3900 -800 0 0 {name=p6 lab=out sim_pinnumber=6}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l41 lab=ladder0}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l42 lab=ladder1}
C {devices/lab_pin.sym} 2180 -800 0 0 {name=l43 lab=ladder2}
C {devices/lab_pin.sym} 2880 -800 0 0 {name=l44 lab=ladder3}
T {series R between the ladder nodes} 1060 -980 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1130 -880 0 0 {name=Rseries1
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1130 -910 0 0 {name=l45 lab=ladder1}
C {devices/lab_pin.sym} 1130 -850 0 0 {name=l46 lab=ladder0}
C {sg13g2_pr/rppd.sym} 1830 -880 0 0 {name=Rseries2
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1830 -910 0 0 {name=l47 lab=ladder2}
C {devices/lab_pin.sym} 1830 -850 0 0 {name=l48 lab=ladder1}
C {sg13g2_pr/rppd.sym} 2530 -880 0 0 {name=Rseries3
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2530 -910 0 0 {name=l49 lab=ladder3}
C {devices/lab_pin.sym} 2530 -850 0 0 {name=l50 lab=ladder2}
C {sg13g2_pr/rppd.sym} 3230 -880 0 0 {name=Rseries4
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 3230 -910 0 0 {name=l51 lab=out}
C {devices/lab_pin.sym} 3230 -850 0 0 {name=l52 lab=ladder3}
T {1.5R to vref: one unit and two in parallel} 3960 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 4000 -1000 0 0 {name=Rspan_up_a
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 4000 -1030 0 0 {name=l53 lab=vref}
C {devices/lab_pin.sym} 4000 -970 0 0 {name=l54 lab=span_top}
C {sg13g2_pr/rppd.sym} 4000 -880 0 0 {name=Rspan_up_b
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=2}
C {devices/lab_pin.sym} 4000 -910 0 0 {name=l55 lab=span_top}
C {devices/lab_pin.sym} 4000 -850 0 0 {name=l56 lab=out}
T {3R to vss: three units} 4180 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 4200 -880 0 0 {name=Rspan_down_a
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 4200 -910 0 0 {name=l57 lab=out}
C {devices/lab_pin.sym} 4200 -850 0 0 {name=l58 lab=span_low}
C {sg13g2_pr/rppd.sym} 4200 -760 0 0 {name=Rspan_down_b
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 4200 -790 0 0 {name=l59 lab=span_low}
C {devices/lab_pin.sym} 4200 -730 0 0 {name=l60 lab=span_bottom}
C {sg13g2_pr/rppd.sym} 4200 -640 0 0 {name=Rspan_down_c
w=2u
l=42.17u
value=5.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 4200 -670 0 0 {name=l61 lab=span_bottom}
C {devices/lab_pin.sym} 4200 -610 0 0 {name=l62 lab=vss}
