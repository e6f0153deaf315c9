v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rf_bias: vrf = vm - Vgs of a varactor replica} -460 -960 0 0 0.5 0.5 {}
T {Mrep and Msink form a flipped voltage follower, and Msrc sources current when vrf is kicked low.} -460 -900 0 0 0.3 0.3 {}
T {vm is 0.48 V from a tap of vref mixed with a diode voltage, and vrf sits near 0.2 to 0.25 V.} -460 -870 0 0 0.3 0.3 {}
C {devices/iopin.sym} -460 -200 0 0 {name=p1 lab=vref sim_pinnumber=1}
C {devices/opin.sym} 1480 -260 0 0 {name=p2 lab=vrf sim_pinnumber=2}
C {devices/iopin.sym} -460 -160 0 0 {name=p3 lab=vss sim_pinnumber=3}
C {devices/lab_pin.sym} 0 -740 0 0 {name=l1 lab=vref}
N 0 -740 0 -720 {}
C {sg13g2_pr/rppd.sym} 0 -690 0 0 {name=Rtop
w=2u
l=238.91u
value=31k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {31 kOhm from vref} -360 -700 0 0 0.25 0.25 {}
N 0 -660 0 -560 {}
C {devices/lab_wire.sym} 0 -560 0 0 {name=l2 lab=vm}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=Rbot
w=2u
l=365.44u
value=47.4k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 0 -560 0 -530 {}
N 0 -470 0 -440 {}
C {devices/lab_pin.sym} 0 -440 0 0 {name=l3 lab=vss}
T {47 kOhm to vss, vm = 0.48 V} -360 -510 0 0 0.25 0.25 {}
N 0 -560 -160 -560 {}
C {sg13g2_pr/rppd.sym} -190 -560 1 0 {name=Rmix
w=2u
l=96.17u
value=12.5k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {12.5 kOhm from the diode} -330 -620 0 0 0.25 0.25 {}
T {sets the slope of vm} -330 -600 0 0 0.25 0.25 {}
N -220 -560 -300 -560 {}
C {devices/lab_wire.sym} -300 -560 0 0 {name=l4 lab=d}
N -300 -560 -300 -620 {}
C {sg13g2_pr/rppd.sym} -300 -650 0 0 {name=Rdiode
w=0.5u
l=233.3u
value=120k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -300 -680 -300 -700 {}
C {devices/lab_pin.sym} -300 -700 0 0 {name=l5 lab=vref}
T {120 kOhm, 7 uA} -560 -700 0 0 0.25 0.25 {}
N -300 -560 -300 -440 {}
N -300 -440 -340 -440 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -400 0 1 {name=Mdiode
l=2u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -340 -440 -340 -430 {}
N -300 -440 -300 -400 {}
N -340 -370 -340 -340 {}
C {devices/lab_pin.sym} -340 -340 0 0 {name=l6 lab=vss}
N -340 -400 -380 -400 {}
C {devices/lab_pin.sym} -380 -400 0 0 {name=l7 lab=vss}
T {diode in weak inversion, -1.5 mV/K;} -620 -360 0 0 0.25 0.25 {}
T {a quarter of it reaches vm, so the} -620 -340 0 0 0.25 0.25 {}
T {varactor step holds within a few mV} -620 -320 0 0 0.25 0.25 {}
T {from -40 to 85 C} -620 -300 0 0 0.25 0.25 {}
N 0 -560 200 -560 {}
C {sg13g2_pr/cap_cmim.sym} 200 -510 0 0 {name=Cvm
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X}
N 200 -560 200 -540 {}
N 200 -480 200 -460 {}
C {devices/lab_pin.sym} 200 -460 0 0 {name=l8 lab=vss}
T {4.1 pF, a kick through} 180 -440 0 0 0.25 0.25 {}
T {the replica gate dies} 180 -420 0 0 0.25 0.25 {}
T {within 30 ns} 180 -400 0 0 0.25 0.25 {}
N 200 -560 380 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -560 0 0 {name=Mrep
l=0.25u
w=250u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {replica: 250 um x 0.25 um,} 560 -720 0 0 0.25 0.25 {}
T {the varactor's length and} 560 -700 0 0 0.25 0.25 {}
T {source-to-body voltage} 560 -680 0 0 0.25 0.25 {}
N 420 -560 520 -560 {}
C {devices/lab_pin.sym} 520 -560 2 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 420 -740 0 0 {name=l10 lab=vref}
N 420 -740 420 -720 {}
C {sg13g2_pr/rppd.sym} 420 -690 0 0 {name=Rbias
w=0.5u
l=57.7u
value=29.8k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {30 kOhm,} 200 -710 0 0 0.25 0.25 {}
T {about 20 uA} 200 -690 0 0 0.25 0.25 {}
N 420 -660 420 -620 {}
N 420 -620 420 -590 {}
C {devices/lab_wire.sym} 420 -620 0 0 {name=l11 lab=x}
N 420 -620 760 -620 {}
N 760 -620 760 -400 {}
N 420 -530 420 -480 {}
N 420 -480 720 -480 {}
N 720 -480 720 -430 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -400 0 1 {name=Msink
l=1u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {long device keeps x 100 mV} 800 -440 0 0 0.25 0.25 {}
T {above vrf at ff and 85 C} 800 -420 0 0 0.25 0.25 {}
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
T {a seventh of the replica's W/L,} 1060 -580 0 0 0.25 0.25 {}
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
