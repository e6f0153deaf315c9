v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {band_driver: sw follows band} -300 -360 0 0 0.5 0.5 {}
C {devices/ipin.sym} -240 -160 0 0 {name=p1 lab=band sim_pinnumber=1}
C {devices/opin.sym} -240 -120 0 0 {name=p2 lab=sw sim_pinnumber=2}
C {devices/iopin.sym} -260 -80 0 0 {name=p3 lab=vdd sim_pinnumber=3}
C {devices/iopin.sym} -260 -40 0 0 {name=p4 lab=vss sim_pinnumber=4}
C {devices/lab_pin.sym} 100 100 0 0 {name=l28 lab=band}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 40 0 0 {name=MP_input
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 160 0 0 {name=MN_input
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 180 70 180 100 {}
N 180 100 180 130 {}
N 140 40 140 100 {}
N 140 100 140 160 {}
N 100 100 140 100 {}
N 180 10 180 -30 {}
N 180 -30 280 -30 {}
N 180 40 280 40 {}
N 280 40 280 -30 {}
C {devices/lab_pin.sym} 280 -30 2 0 {name=l29 lab=vdd}
N 180 190 180 230 {}
N 180 230 280 230 {}
N 180 160 280 160 {}
N 280 160 280 230 {}
C {devices/lab_pin.sym} 280 230 2 0 {name=l30 lab=vss}
T {small, light load on band} 120 -80 0 0 0.25 0.25 {}
T {small, light load on band} 120 250 0 0 0.25 0.25 {}
N 180 100 400 100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 40 0 0 {name=MP_drive
l=0.13u
w=6u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 160 0 0 {name=MN_drive
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 480 70 480 100 {}
N 480 100 480 130 {}
N 440 40 440 100 {}
N 440 100 440 160 {}
N 400 100 440 100 {}
N 480 10 480 -30 {}
N 480 -30 580 -30 {}
N 480 40 580 40 {}
N 580 40 580 -30 {}
C {devices/lab_pin.sym} 580 -30 2 0 {name=l31 lab=vdd}
N 480 190 480 230 {}
N 480 230 580 230 {}
N 480 160 580 160 {}
N 580 160 580 230 {}
C {devices/lab_pin.sym} 580 230 2 0 {name=l32 lab=vss}
T {rise 4.2 ns at ss, 85 C, 1.08 V, with Csw_rf} 420 -80 0 0 0.25 0.25 {}
T {fall 3.8 ns at ss, 85 C, 1.08 V, with Csw_rf} 420 250 0 0 0.25 0.25 {}
N 480 100 800 100 {}
N 800 100 920 100 {}
C {devices/lab_pin.sym} 920 100 2 0 {name=l33 lab=sw}
C {devices/capa.sym} 800 130 0 0 {name=Cwire_sw
m=1
value=40f}
N 800 160 800 190 {}
C {devices/lab_pin.sym} 800 190 0 0 {name=l34 lab=vss}
T {estimated wiring} 780 220 0 0 0.25 0.25 {}
T {to both switch gates} 780 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1040 130 0 0 {name=Csw_rf
model=cap_cmim
w=36.8u
l=36.8u
m=1
spiceprefix=X}
N 1040 100 1040 70 {}
C {devices/lab_pin.sym} 1040 70 2 0 {name=l35 lab=sw}
N 1040 160 1040 190 {}
C {devices/lab_pin.sym} 1040 190 0 0 {name=l36 lab=vss}
T {RF ground for the switch gates, 2 pF:} 1000 220 0 0 0.25 0.25 {}
T {their drains swing with the open secondary} 1000 240 0 0 0.25 0.25 {}
T {in n261 and would move sw through Cgd} 1000 260 0 0 0.25 0.25 {}
