v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {load: pi reflection load of RF varactors with band switch} -460 -960 0 0 0.5 0.5 {}
T {Varactor gates sit on the pi nodes and their channels on vrf, which Cbyp bypasses here and rf_bias holds.} -460 -900 0 0 0.3 0.3 {}
T {The pi nodes take their control voltage through Rfeed, behind the DC blocks Cin and Cpi.} -460 -870 0 0 0.3 0.3 {}
C {devices/ipin.sym} -440 -520 0 0 {name=p5 lab=va sim_pinnumber=5}
C {devices/ipin.sym} -440 -480 0 0 {name=p6 lab=vb sim_pinnumber=6}
C {devices/ipin.sym} -440 -440 0 0 {name=p7 lab=sw sim_pinnumber=7}
C {devices/ipin.sym} -440 -400 0 0 {name=p8 lab=vrf sim_pinnumber=8}
C {devices/iopin.sym} -460 -360 0 0 {name=p9 lab=vss sim_pinnumber=9}
C {devices/iopin.sym} -460 -720 0 0 {name=p1 lab=rf sim_pinnumber=1}
C {devices/iopin.sym} -460 -680 0 0 {name=p2 lab=n1 sim_pinnumber=2}
C {devices/iopin.sym} -460 -640 0 0 {name=p3 lab=p2 sim_pinnumber=3}
C {devices/iopin.sym} -460 -600 0 0 {name=p4 lab=s sim_pinnumber=4}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=Cin
model=cap_cmim
w=13.02u
l=13.02u
m=1
spiceprefix=X}
N 0 -630 0 -650 {}
C {devices/lab_pin.sym} 0 -650 2 0 {name=l1 lab=rf}
N 0 -570 0 -550 {}
C {devices/lab_pin.sym} 0 -550 2 0 {name=l2 lab=n1}
T {DC block, 0.26 pF, kept small} -40 -520 0 0 0.25 0.25 {}
T {because va charges it} -40 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 200 -600 0 0 {name=Rfeed_a
w=1u
l=7.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 200 -630 200 -650 {}
C {devices/lab_pin.sym} 200 -650 2 0 {name=l3 lab=va}
N 200 -570 200 -550 {}
C {devices/lab_pin.sym} 200 -550 2 0 {name=l4 lab=n1}
T {2 kOhm, 40 times the} 160 -520 0 0 0.25 0.25 {}
T {pi node's impedance} 160 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 -600 0 0 {name=MC1
l=0.25u
w=4u
ng=4
m=8
rfmode=1
model=sg13_lv_nmos
spiceprefix=X}
N 380 -600 340 -600 {}
C {devices/lab_pin.sym} 340 -600 0 0 {name=l5 lab=n1}
N 420 -630 420 -650 {}
C {devices/lab_pin.sym} 420 -650 2 0 {name=l6 lab=vrf}
N 420 -570 420 -550 {}
C {devices/lab_pin.sym} 420 -550 2 0 {name=l7 lab=vrf}
N 420 -600 460 -600 {}
C {devices/lab_pin.sym} 460 -600 2 0 {name=l8 lab=vss}
T {C1 bank, 8 rfnmos cells of 4 fingers of 1 um:} 360 -520 0 0 0.25 0.25 {}
T {0.25 um: ratio 2.9 at a Q of 3 to 10} 360 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 -600 0 0 {name=Cpi
model=cap_cmim
w=22.46u
l=22.46u
m=1
spiceprefix=X}
N 600 -630 600 -650 {}
C {devices/lab_pin.sym} 600 -650 2 0 {name=l9 lab=p2}
N 600 -570 600 -550 {}
C {devices/lab_pin.sym} 600 -550 2 0 {name=l10 lab=n2}
T {DC block in the pi, 0.76 pF,} 560 -460 0 0 0.25 0.25 {}
T {lets n1 and n2 sit at va and vb} 560 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 -600 0 0 {name=Rfeed_b
w=1u
l=7.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 800 -630 800 -650 {}
C {devices/lab_pin.sym} 800 -650 2 0 {name=l11 lab=vb}
N 800 -570 800 -550 {}
C {devices/lab_pin.sym} 800 -550 2 0 {name=l12 lab=n2}
T {2 kOhm, as Rfeed_a} 760 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 -600 0 0 {name=MC2
l=0.25u
w=4u
ng=4
m=13
rfmode=1
model=sg13_lv_nmos
spiceprefix=X}
N 980 -600 940 -600 {}
C {devices/lab_pin.sym} 940 -600 0 0 {name=l13 lab=n2}
N 1020 -630 1020 -650 {}
C {devices/lab_pin.sym} 1020 -650 2 0 {name=l14 lab=vrf}
N 1020 -570 1020 -550 {}
C {devices/lab_pin.sym} 1020 -550 2 0 {name=l15 lab=vrf}
N 1020 -600 1060 -600 {}
C {devices/lab_pin.sym} 1060 -600 2 0 {name=l16 lab=vss}
T {C2 bank, 13 of the same cell;} 960 -520 0 0 0.25 0.25 {}
T {its size sets the pi's asymmetry} 960 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1200 -600 0 0 {name=Msw
l=0.13u
w=2u
ng=2
m=21
rfmode=1
model=sg13_lv_nmos
spiceprefix=X}
N 1180 -600 1140 -600 {}
C {devices/lab_pin.sym} 1140 -600 0 0 {name=l17 lab=sw}
N 1220 -630 1220 -650 {}
C {devices/lab_pin.sym} 1220 -650 2 0 {name=l18 lab=s}
N 1220 -570 1220 -550 {}
C {devices/lab_pin.sym} 1220 -550 2 0 {name=l19 lab=vss}
N 1220 -600 1260 -600 {}
C {devices/lab_pin.sym} 1260 -600 2 0 {name=l20 lab=vss}
T {band switch, two-finger cells:} 1160 -520 0 0 0.25 0.25 {}
T {Ron against Coff on the secondary} 1160 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -600 0 0 {name=Cbyp
model=cap_cmim
w=36.8u
l=36.8u
m=1
spiceprefix=X}
N 1400 -630 1400 -650 {}
C {devices/lab_pin.sym} 1400 -650 2 0 {name=l21 lab=vrf}
N 1400 -570 1400 -550 {}
C {devices/lab_pin.sym} 1400 -550 2 0 {name=l22 lab=vss}
T {2 pF local bypass of the channels,} 1360 -520 0 0 0.25 0.25 {}
T {0.07 ohm at 39 GHz per bank current} 1360 -500 0 0 0.25 0.25 {}
