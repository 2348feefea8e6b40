v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {# ------------------------------------------------------------
# lna_sf.sch
# Source follower driving the 150 fF mixer gate
# ------------------------------------------------------------} 40 -820 0 0 0.4 0.4 {}
C {devices/iopin.sym} 80 -680 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 80 -650 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 80 -620 0 0 {name=p3 lab=out1}
C {devices/opin.sym} 80 -590 0 0 {name=p4 lab=rfout}
C {devices/ipin.sym} 80 -560 0 0 {name=p5 lab=vbs}
C {devices/iopin.sym} 80 -530 0 0 {name=p6 lab=vs}
C {devices/ipin.sym} 80 -500 0 0 {name=p7 lab=vbf}
C {devices/iopin.sym} 80 -470 0 0 {name=p8 lab=sg}
C {sg13g2_pr/cap_cmim.sym} 300 -560 0 0 {name=Cc
model=cap_cmim
w=28.25e-6
l=28.25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -590 0 0 {name=l1 lab=sg}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l2 lab=out1}
T {Cc 1.2 pF, top plate on sg
divider -0.5 dB against 60 fF at sg} 200 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 -560 0 0 {name=Rb
w=0.5e-6
l=17.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 480 -590 0 0 {name=l3 lab=vbf}
C {devices/lab_pin.sym} 480 -530 0 0 {name=l4 lab=sg}
T {Rb 9 kohm, Rb x Cc under 15 ns at ss
loads out1 by 0.25 dB, 4 kohm would cost 0.6 dB} 420 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -560 0 0 {name=Mf
l=0.13u
w=96u
ng=48
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 -590 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 700 -560 0 0 {name=l6 lab=sg}
C {devices/lab_pin.sym} 740 -530 0 1 {name=l7 lab=rfout}
C {devices/lab_pin.sym} 740 -560 0 1 {name=l8 lab=vss}
T {follower, 48 units of 2u / 0.13u at 50 uA
gm 21 mS at 2.2 mA, 63 fF seen at out1} 640 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -360 0 0 {name=Ms
l=0.5u
w=240u
ng=48
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 -390 0 1 {name=l9 lab=rfout}
C {devices/lab_pin.sym} 700 -360 0 0 {name=l10 lab=vs}
C {devices/lab_pin.sym} 740 -330 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 740 -360 0 1 {name=l12 lab=vss}
T {sink, 48 units of 5u / 0.5u mirroring vbs
2.2 mA, VDS 0.3 V over Vdsat 0.19 V} 640 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -360 0 0 {name=Riso
w=1e-6
l=5.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 300 -390 0 0 {name=l13 lab=vbs}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l14 lab=vs}
T {Riso 1.5 kohm, with 2 kohm of reference
and 0.7 pF of sink gate, 10 to 13 ns} 200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -360 0 0 {name=Cbyp
model=cap_cmim
w=40.8e-6
l=40.8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 480 -390 0 0 {name=l15 lab=vs}
C {devices/lab_pin.sym} 480 -330 0 0 {name=l16 lab=vss}
T {Cbyp 2.5 pF, holds vs against
0.1 pF of sink Cgd} 420 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 -560 0 0 {name=Cwsg
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 960 -590 0 0 {name=l17 lab=sg}
C {devices/lab_pin.sym} 960 -530 0 0 {name=l18 lab=vss}
T {sg wire to Cc and 48 gates} 900 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 -360 0 0 {name=Cwout
model=cparasitic
C=15f
spiceprefix=X}
C {devices/lab_pin.sym} 960 -390 0 0 {name=l19 lab=rfout}
C {devices/lab_pin.sym} 960 -330 0 0 {name=l20 lab=vss}
T {rfout wire, follower source
and sink drain} 900 -300 0 0 0.2 0.2 {}
