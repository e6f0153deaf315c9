v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {load: varactor reflection load with band switch} -460 -960 0 0 0.5 0.5 {}
T {Each bank is an anti-series pair of NMOS varactors with drain and source tied. Both pairs return through ret, which Cret bypasses to vss.} -460 -900 0 0 0.3 0.3 {}
T {Gates and ret are fed through 1 kOhm to keep the control and bias nodes off the RF path.} -460 -870 0 0 0.3 0.3 {}
C {devices/ipin.sym} -440 -200 0 0 {name=p4 lab=va sim_pinnumber=4}
C {devices/ipin.sym} -440 -160 0 0 {name=p5 lab=vb sim_pinnumber=5}
C {devices/ipin.sym} -440 -120 0 0 {name=p6 lab=sw sim_pinnumber=6}
C {devices/ipin.sym} -440 -80 0 0 {name=p7 lab=vrf sim_pinnumber=7}
C {devices/iopin.sym} -460 -40 0 0 {name=p8 lab=vss sim_pinnumber=8}
C {devices/iopin.sym} 2240 -600 0 0 {name=p1 lab=n1 sim_pinnumber=1}
C {devices/iopin.sym} 2240 -560 0 0 {name=p2 lab=n2 sim_pinnumber=2}
C {devices/iopin.sym} 2240 -520 0 0 {name=p3 lab=s sim_pinnumber=3}
C {devices/lab_pin.sym} -80 -620 0 0 {name=l1 lab=va}
N -80 -620 -80 -590 {}
C {sg13g2_pr/rppd.sym} -80 -560 0 0 {name=Rfeed_a
w=1u
l=3.5u
value=975
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {1 kOhm, 200 times the gate} -320 -580 0 0 0.25 0.25 {}
T {reactance at 28 GHz} -320 -560 0 0 0.25 0.25 {}
N -80 -530 -80 -500 {}
N -80 -500 40 -500 {}
C {devices/lab_wire.sym} 40 -500 0 0 {name=l2 lab=ga}
N 40 -500 40 -640 {}
N 40 -640 80 -640 {}
N 40 -500 40 -360 {}
N 40 -360 80 -360 {}
C {sg13_lv_nmos_junction.sym} 100 -640 0 0 {name=Mc1_rf
l=0.45u
w=130u
ng=65
m=1
model=sg13_lv_nmos
spiceprefix=X
as=25p
ad=25p
ps=157u
pd=157u}
N 120 -670 120 -690 {}
C {devices/lab_pin.sym} 120 -690 2 0 {name=l3 lab=n1}
N 120 -610 120 -590 {}
C {devices/lab_pin.sym} 120 -590 2 0 {name=l4 lab=n1}
N 120 -640 220 -640 {}
C {devices/lab_pin.sym} 220 -640 2 0 {name=l5 lab=vss}
T {C1 bank, 65 x 2 um / 0.45 um,} 280 -670 0 0 0.25 0.25 {}
T {3.6 ratio, Q above 30 at 39 GHz} 280 -650 0 0 0.25 0.25 {}
C {sg13_lv_nmos_junction.sym} 100 -360 0 0 {name=Mc1_ret
l=0.45u
w=130u
ng=65
m=1
model=sg13_lv_nmos
spiceprefix=X
as=25p
ad=25p
ps=157u
pd=157u}
N 120 -390 120 -410 {}
C {devices/lab_pin.sym} 120 -410 2 0 {name=l6 lab=ret}
N 120 -330 120 -310 {}
C {devices/lab_pin.sym} 120 -310 2 0 {name=l7 lab=ret}
N 120 -360 220 -360 {}
C {devices/lab_pin.sym} 220 -360 2 0 {name=l8 lab=vss}
T {return half of the pair,} 280 -390 0 0 0.25 0.25 {}
T {same size} 280 -370 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 720 -620 0 0 {name=l9 lab=vb}
N 720 -620 720 -590 {}
C {sg13g2_pr/rppd.sym} 720 -560 0 0 {name=Rfeed_b
w=1u
l=3.5u
value=975
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {1 kOhm, 200 times the gate} 480 -580 0 0 0.25 0.25 {}
T {reactance at 28 GHz} 480 -560 0 0 0.25 0.25 {}
N 720 -530 720 -500 {}
N 720 -500 840 -500 {}
C {devices/lab_wire.sym} 840 -500 0 0 {name=l10 lab=gb}
N 840 -500 840 -640 {}
N 840 -640 880 -640 {}
N 840 -500 840 -360 {}
N 840 -360 880 -360 {}
C {sg13_lv_nmos_junction.sym} 900 -640 0 0 {name=Mc2_rf
l=0.45u
w=130u
ng=65
m=1
model=sg13_lv_nmos
spiceprefix=X
as=25p
ad=25p
ps=157u
pd=157u}
N 920 -670 920 -690 {}
C {devices/lab_pin.sym} 920 -690 2 0 {name=l11 lab=n2}
N 920 -610 920 -590 {}
C {devices/lab_pin.sym} 920 -590 2 0 {name=l12 lab=n2}
N 920 -640 1020 -640 {}
C {devices/lab_pin.sym} 1020 -640 2 0 {name=l13 lab=vss}
T {C2 bank, the same size,} 1080 -670 0 0 0.25 0.25 {}
T {the code search favoured} 1080 -650 0 0 0.25 0.25 {}
T {equal banks} 1080 -630 0 0 0.25 0.25 {}
C {sg13_lv_nmos_junction.sym} 900 -360 0 0 {name=Mc2_ret
l=0.45u
w=130u
ng=65
m=1
model=sg13_lv_nmos
spiceprefix=X
as=25p
ad=25p
ps=157u
pd=157u}
N 920 -390 920 -410 {}
C {devices/lab_pin.sym} 920 -410 2 0 {name=l14 lab=ret}
N 920 -330 920 -310 {}
C {devices/lab_pin.sym} 920 -310 2 0 {name=l15 lab=ret}
N 920 -360 1020 -360 {}
C {devices/lab_pin.sym} 1020 -360 2 0 {name=l16 lab=vss}
T {return half of the pair,} 1080 -390 0 0 0.25 0.25 {}
T {same size} 1080 -370 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1600 -690 0 0 {name=l17 lab=vrf}
N 1600 -690 1600 -670 {}
C {sg13g2_pr/rppd.sym} 1600 -640 0 0 {name=Rret
w=1u
l=3.5u
value=975
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {1 kOhm, recovers a kick} 1720 -660 0 0 0.25 0.25 {}
T {with tau near 4 ns} 1720 -640 0 0 0.25 0.25 {}
N 1600 -610 1600 -560 {}
N 1540 -560 1600 -560 {}
C {devices/lab_pin.sym} 1540 -560 0 0 {name=l18 lab=ret}
C {sg13g2_pr/cap_cmim.sym} 1600 -510 0 0 {name=Cret
model=cap_cmim
w=50u
l=50u
m=1
spiceprefix=X}
N 1600 -560 1600 -540 {}
N 1600 -480 1600 -460 {}
C {devices/lab_pin.sym} 1600 -460 0 0 {name=l19 lab=vss}
T {3.75 pF bypass,} 1580 -440 0 0 0.25 0.25 {}
T {1.5 ohm at 28 GHz} 1580 -420 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1520 -260 0 0 {name=l20 lab=sw}
N 1520 -260 1580 -260 {}
C {sg13_lv_nmos_junction.sym} 1600 -260 0 0 {name=Msw
l=0.13u
w=60u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
as=12p
ad=11.4p
ps=76u
pd=71.4u}
N 1620 -290 1620 -320 {}
C {devices/lab_pin.sym} 1620 -320 2 0 {name=l21 lab=s}
N 1620 -230 1620 -190 {}
N 1620 -190 1720 -190 {}
N 1620 -260 1720 -260 {}
N 1720 -260 1720 -190 {}
C {devices/lab_pin.sym} 1720 -190 2 0 {name=l22 lab=vss}
T {Ron 11 ohm at 1.2 V,} 1540 -160 0 0 0.25 0.25 {}
T {Coff 38 fF} 1540 -140 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1880 -340 0 0 {name=l23 lab=n1}
C {devices/capa.sym} 1880 -290 0 0 {name=Cwire_n1
m=1
value=8f}
N 1880 -340 1880 -320 {}
N 1880 -260 1880 -240 {}
C {devices/lab_pin.sym} 1880 -240 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 2000 -340 0 0 {name=l25 lab=n2}
C {devices/capa.sym} 2000 -290 0 0 {name=Cwire_n2
m=1
value=8f}
N 2000 -340 2000 -320 {}
N 2000 -260 2000 -240 {}
C {devices/lab_pin.sym} 2000 -240 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 2120 -340 0 0 {name=l27 lab=s}
C {devices/capa.sym} 2120 -290 0 0 {name=Cwire_s
m=1
value=5f}
N 2120 -340 2120 -320 {}
N 2120 -260 2120 -240 {}
C {devices/lab_pin.sym} 2120 -240 0 0 {name=l28 lab=vss}
T {estimated wiring,} 1860 -220 0 0 0.25 0.25 {}
T {not extracted} 1860 -200 0 0 0.25 0.25 {}
