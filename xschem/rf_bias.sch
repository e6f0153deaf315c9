v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rf_bias: vrf = vm - Vgs of a varactor replica} -460 -960 0 0 0.5 0.5 {}
T {Mrep and Msink form a flipped voltage follower, and Msrc sources current when vrf is kicked low.} -460 -900 0 0 0.3 0.3 {}
T {vm is about 0.43 V from a tap of vref mixed with a diode voltage, and vrf sits between 0.15 and 0.23 V.} -460 -870 0 0 0.3 0.3 {}
C {devices/iopin.sym} -460 -200 0 0 {name=p1 lab=vref sim_pinnumber=1}
C {devices/opin.sym} 1480 -260 0 0 {name=p2 lab=vrf sim_pinnumber=2}
C {devices/iopin.sym} -460 -160 0 0 {name=p3 lab=vss sim_pinnumber=3}
C {devices/lab_pin.sym} 0 -740 0 0 {name=l1 lab=vref}
N 0 -740 0 -720 {}
C {sg13g2_pr/rppd.sym} 0 -690 0 0 {name=Rtop
w=2u
l=149.5u
value=19.4k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {19.4 kOhm from vref} -360 -700 0 0 0.25 0.25 {}
N 0 -660 0 -560 {}
C {devices/lab_wire.sym} 0 -560 0 0 {name=l2 lab=vm}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=Rbot
w=1u
l=409.4u
value=106k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 0 -560 0 -530 {}
N 0 -470 0 -440 {}
C {devices/lab_pin.sym} 0 -440 0 0 {name=l3 lab=vss}
T {106 kOhm to vss, vm = 0.43 V;} -360 -510 0 0 0.25 0.25 {}
T {1 um wide to keep it short} -360 -490 0 0 0.25 0.25 {}
N 0 -560 -160 -560 {}
C {sg13g2_pr/rppd.sym} -190 -560 1 0 {name=Rmix
w=2u
l=38.53u
value=5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {5 kOhm from the diode} -330 -620 0 0 0.25 0.25 {}
T {gives d 3/4 of vm's slope} -330 -600 0 0 0.25 0.25 {}
N -220 -560 -300 -560 {}
C {devices/lab_wire.sym} -300 -560 0 0 {name=l4 lab=d}
N -300 -560 -300 -620 {}
C {sg13g2_pr/rppd.sym} -300 -650 0 0 {name=Rdiode
w=0.5u
l=466.6u
value=240k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -300 -680 -300 -700 {}
C {devices/lab_pin.sym} -300 -700 0 0 {name=l5 lab=vref}
T {240 kOhm, 4 uA} -560 -700 0 0 0.25 0.25 {}
N -300 -560 -300 -440 {}
N -300 -440 -340 -440 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -400 0 1 {name=Mdiode
l=0.5u
w=110u
ng=22
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -340 -440 -340 -430 {}
N -300 -440 -300 -400 {}
N -340 -370 -340 -340 {}
C {devices/lab_pin.sym} -340 -340 0 0 {name=l6 lab=vss}
N -340 -400 -380 -400 {}
C {devices/lab_pin.sym} -380 -400 0 0 {name=l7 lab=vss}
T {diode in weak inversion: d falls} -620 -360 0 0 0.25 0.25 {}
T {by 0.74 mV/K and vm by 0.57 mV/K,} -620 -340 0 0 0.25 0.25 {}
T {so vrf rises 0.34 mV/K and holds the} -620 -320 0 0 0.25 0.25 {}
T {midpoint of the varactor step;} -620 -300 0 0 0.25 0.25 {}
T {short and wide for a low current} -620 -280 0 0 0.25 0.25 {}
T {density, 22 fingers of 5 um as drawn} -620 -260 0 0 0.25 0.25 {}
N 0 -560 200 -560 {}
C {sg13g2_pr/cap_cmim.sym} 200 -510 0 0 {name=Cvm
model=cap_cmim
w=66u
l=66u
m=1
spiceprefix=X}
N 200 -560 200 -540 {}
N 200 -480 200 -460 {}
C {devices/lab_pin.sym} 200 -460 0 0 {name=l8 lab=vss}
T {6.5 pF, scaled with the} 180 -440 0 0 0.25 0.25 {}
T {replica, holds vm while a} 180 -420 0 0 0.25 0.25 {}
T {kick on vrf couples through} 180 -400 0 0 0.25 0.25 {}
T {the replica's gate} 180 -380 0 0 0.25 0.25 {}
N 200 -560 380 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -560 0 0 {name=Mrep
l=0.25u
w=400u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {replica: 400 um x 0.25 um,} 560 -760 0 0 0.25 0.25 {}
T {the varactor's length and} 560 -740 0 0 0.25 0.25 {}
T {source-to-body voltage;} 560 -720 0 0 0.25 0.25 {}
T {400 um keeps its threshold} 560 -700 0 0 0.25 0.25 {}
T {mismatch in vrf at 0.33 mV} 560 -680 0 0 0.25 0.25 {}
N 420 -560 520 -560 {}
C {devices/lab_pin.sym} 520 -560 2 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 420 -740 0 0 {name=l10 lab=vref}
N 420 -740 420 -720 {}
C {sg13g2_pr/rppd.sym} 420 -690 0 0 {name=Rbias
w=1u
l=95u
value=24.6k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {24.6 kOhm,} 200 -710 0 0 0.25 0.25 {}
T {about 25 uA} 200 -690 0 0 0.25 0.25 {}
N 420 -660 420 -620 {}
N 420 -620 420 -590 {}
C {devices/lab_wire.sym} 420 -620 0 0 {name=l11 lab=x}
N 420 -620 760 -620 {}
N 760 -620 760 -400 {}
N 420 -530 420 -480 {}
N 420 -480 720 -480 {}
N 720 -480 720 -430 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -400 0 1 {name=Msink
l=0.45u
w=160u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {thick oxide in weak inversion:} 800 -440 0 0 0.25 0.25 {}
T {saturated down to vrf = 0.13 V,} 800 -420 0 0 0.25 0.25 {}
T {and its 0.53 to 0.73 V threshold} 800 -400 0 0 0.25 0.25 {}
T {keeps the replica saturated} 800 -380 0 0 0.25 0.25 {}
N 720 -370 720 -340 {}
N 720 -340 640 -340 {}
N 720 -400 640 -400 {}
N 640 -400 640 -340 {}
C {devices/lab_pin.sym} 640 -340 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 1040 -420 0 0 {name=l13 lab=vm}
N 1040 -420 1100 -420 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -420 0 0 {name=Msrc
l=0.45u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1140 -450 1140 -490 {}
C {devices/lab_pin.sym} 1140 -490 2 0 {name=l14 lab=vref}
N 1140 -420 1240 -420 {}
C {devices/lab_pin.sym} 1240 -420 2 0 {name=l15 lab=vss}
T {a seventh of the replica's current,} 1060 -580 0 0 0.25 0.25 {}
T {sources a negative kick} 1060 -560 0 0 0.25 0.25 {}
N 420 -480 420 -260 {}
N 420 -260 1140 -260 {}
N 1140 -390 1140 -260 {}
N 1140 -260 1320 -260 {}
C {sg13g2_pr/cap_cmim.sym} 1320 -210 0 0 {name=Cvrf
model=cap_cmim
w=80u
l=80u
m=1
spiceprefix=X}
N 1320 -260 1320 -240 {}
N 1320 -180 1320 -160 {}
C {devices/lab_pin.sym} 1320 -160 0 0 {name=l16 lab=vss}
T {9.6 pF bypass} 1300 -140 0 0 0.25 0.25 {}
N 1320 -260 1480 -260 {}
