v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coupler: lumped quadrature hybrid with DC blocks and vrf feeds} -720 -920 0 0 0.5 0.5 {}
T {The coils are the lumped L, K and Q model of the SPICE level, and we keep them outside the drawn core.} -720 -860 0 0 0.3 0.3 {}
T {Port and across-winding capacitors set Z0e = 120.7 ohm and Z0o = 20.7 ohm at 39.1 GHz.} -720 -830 0 0 0.3 0.3 {}
C {devices/iopin.sym} -720 -520 0 1 {name=p1 lab=rf_in sim_pinnumber=1}
C {devices/iopin.sym} 1240 -240 0 0 {name=p2 lab=rf_out sim_pinnumber=2}
C {devices/iopin.sym} 1240 -520 0 0 {name=p3 lab=thru sim_pinnumber=3}
C {devices/iopin.sym} -720 -240 0 1 {name=p4 lab=cpl sim_pinnumber=4}
C {devices/ipin.sym} -700 20 0 0 {name=p5 lab=vrf sim_pinnumber=5}
C {devices/iopin.sym} -720 60 0 0 {name=p6 lab=vss sim_pinnumber=6}
N -720 -520 -590 -520 {}
C {sg13g2_pr/cap_cmim.sym} -560 -520 3 0 {name=Cdc_in
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
T {DC block, 1.0 pF,} -620 -460 0 0 0.25 0.25 {}
T {4 ohm at 39 GHz} -620 -440 0 0 0.25 0.25 {}
N -530 -520 -400 -520 {}
C {sg13g2_pr/rppd.sym} -400 -610 0 0 {name=Rfeed_in
w=1u
l=7.4u
value=1.98k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -400 -580 -400 -520 {}
N -400 -640 -400 -660 {}
C {devices/lab_pin.sym} -400 -660 0 0 {name=l1 lab=vrf}
T {2 kOhm costs 0.05 dB,} -620 -630 0 0 0.25 0.25 {}
T {recovers in a few ns} -620 -610 0 0 0.25 0.25 {}
N -400 -520 -300 -520 {}
C {devices/lab_wire.sym} -300 -520 0 0 {name=l2 lab=p_in}
N -300 -520 -200 -520 {}
C {sg13g2_pr/cap_cmim.sym} -200 -470 0 0 {name=Cg_in
model=cap_cmim
w=4.75u
l=4.75u
m=1
spiceprefix=X}
N -200 -520 -200 -500 {}
N -200 -440 -200 -420 {}
C {devices/lab_pin.sym} -200 -420 0 0 {name=l3 lab=vss}
T {34 fF = 1/(w0 Z0e)} -220 -400 0 0 0.25 0.25 {}
T {at 39.1 GHz} -220 -380 0 0 0.25 0.25 {}
N -200 -520 0 -520 {}
C {sg13g2_pr/cap_cmim.sym} 0 -380 0 0 {name=Cm_in
model=cap_cmim
w=7.37u
l=7.37u
m=1
spiceprefix=X}
N 0 -520 0 -410 {}
N 0 -350 0 -240 {}
T {83 fF across} 20 -340 0 0 0.25 0.25 {}
T {the windings, Z0o} 20 -320 0 0 0.25 0.25 {}
N 0 -520 160 -520 {}
N 160 -520 160 -420 {}
N 160 -420 200 -420 {}
N -720 -240 -400 -240 {}
C {sg13g2_pr/cap_cmim.sym} -400 -190 0 0 {name=Cg_cpl
model=cap_cmim
w=4.75u
l=4.75u
m=1
spiceprefix=X}
N -400 -240 -400 -220 {}
N -400 -160 -400 -140 {}
C {devices/lab_pin.sym} -400 -140 0 0 {name=l4 lab=vss}
T {34 fF = 1/(w0 Z0e)} -420 -120 0 0 0.25 0.25 {}
T {at 39.1 GHz} -420 -100 0 0 0.25 0.25 {}
N -400 -240 -200 -240 {}
C {devices/capa.sym} -200 -190 0 0 {name=Cwire_cpl
m=1
value=5f}
N -200 -240 -200 -220 {}
N -200 -160 -200 -140 {}
C {devices/lab_pin.sym} -200 -140 0 0 {name=l5 lab=vss}
T {estimated wiring,} -220 -120 0 0 0.25 0.25 {}
T {not extracted} -220 -100 0 0 0.25 0.25 {}
N -200 -240 0 -240 {}
N 0 -240 160 -240 {}
N 160 -240 160 -340 {}
N 160 -340 200 -340 {}
C {hybrid_coils.sym} 280 -380 0 0 {name=Lhyb
spiceprefix=X}
T {288 pH each,} 220 -300 0 0 0.25 0.25 {}
T {k = 0.707} 220 -280 0 0 0.25 0.25 {}
N 360 -420 400 -420 {}
N 400 -420 400 -520 {}
N 400 -520 480 -520 {}
C {sg13g2_pr/cap_cmim.sym} 480 -380 0 0 {name=Cm_out
model=cap_cmim
w=7.37u
l=7.37u
m=1
spiceprefix=X}
N 480 -520 480 -410 {}
N 480 -350 480 -240 {}
T {83 fF across} 500 -340 0 0 0.25 0.25 {}
T {the windings, Z0o} 500 -320 0 0 0.25 0.25 {}
N 480 -520 680 -520 {}
C {sg13g2_pr/cap_cmim.sym} 680 -470 0 0 {name=Cg_thru
model=cap_cmim
w=4.75u
l=4.75u
m=1
spiceprefix=X}
N 680 -520 680 -500 {}
N 680 -440 680 -420 {}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l6 lab=vss}
T {34 fF = 1/(w0 Z0e)} 660 -400 0 0 0.25 0.25 {}
T {at 39.1 GHz} 660 -380 0 0 0.25 0.25 {}
N 680 -520 880 -520 {}
C {devices/capa.sym} 880 -470 0 0 {name=Cwire_thru
m=1
value=5f}
N 880 -520 880 -500 {}
N 880 -440 880 -420 {}
C {devices/lab_pin.sym} 880 -420 0 0 {name=l7 lab=vss}
T {estimated wiring,} 860 -400 0 0 0.25 0.25 {}
T {not extracted} 860 -380 0 0 0.25 0.25 {}
N 880 -520 1240 -520 {}
N 360 -340 400 -340 {}
N 400 -340 400 -240 {}
N 400 -240 480 -240 {}
N 480 -240 580 -240 {}
C {devices/lab_wire.sym} 580 -240 0 0 {name=l8 lab=p_out}
N 580 -240 680 -240 {}
C {sg13g2_pr/rppd.sym} 680 -190 2 0 {name=Rfeed_out
w=1u
l=7.4u
value=1.98k
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 680 -240 680 -220 {}
N 680 -160 680 -140 {}
C {devices/lab_pin.sym} 680 -140 0 0 {name=l9 lab=vrf}
T {2 kOhm costs 0.05 dB,} 660 -120 0 0 0.25 0.25 {}
T {recovers in a few ns} 660 -100 0 0 0.25 0.25 {}
N 680 -240 880 -240 {}
C {sg13g2_pr/cap_cmim.sym} 880 -190 0 0 {name=Cg_out
model=cap_cmim
w=4.75u
l=4.75u
m=1
spiceprefix=X}
N 880 -240 880 -220 {}
N 880 -160 880 -140 {}
C {devices/lab_pin.sym} 880 -140 0 0 {name=l10 lab=vss}
T {34 fF = 1/(w0 Z0e)} 860 -120 0 0 0.25 0.25 {}
T {at 39.1 GHz} 860 -100 0 0 0.25 0.25 {}
N 880 -240 1050 -240 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -240 1 0 {name=Cdc_out
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
T {DC block, 1.0 pF,} 1020 -300 0 0 0.25 0.25 {}
T {4 ohm at 39 GHz} 1020 -280 0 0 0.25 0.25 {}
N 1110 -240 1240 -240 {}
