v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 lna_cg.sch    cascoded common-gate LNA input stage
------------------------------------------------------------} 300 -660 0 0 0.4 0.4 {}
C {iopin.sym} 520 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} 300 -60 0 1 {name=p2 lab=vss}
C {iopin.sym} 840 -140 0 0 {name=p3 lab=rfin}
C {opin.sym} 840 -380 0 0 {name=p4 lab=out1}
C {ipin.sym} 440 -290 0 0 {name=p5 lab=vbn}
C {iopin.sym} 400 -210 0 1 {name=p6 lab=vg}
C {ipin.sym} 460 -460 0 0 {name=p7 lab=vbc}
C {iopin.sym} 360 -330 0 1 {name=p8 lab=vc}

N 520 -500 620 -500 {lab=vdd}
N 620 -500 620 -460 {lab=vdd}
N 620 -400 620 -380 {lab=out1}
N 620 -380 620 -360 {lab=out1}
N 620 -380 840 -380 {lab=out1}
N 620 -300 620 -270 {lab=casc}
N 620 -270 620 -240 {lab=casc}
N 620 -270 660 -270 {lab=casc}
N 620 -180 620 -140 {lab=rfin}
N 620 -140 840 -140 {lab=rfin}
N 580 -330 460 -330 {lab=vc}
N 460 -330 360 -330 {lab=vc}
N 460 -360 460 -330 {lab=vc}
N 460 -330 460 -300 {lab=vc}
N 460 -460 460 -420 {lab=vbc}
N 440 -290 520 -290 {lab=vbn}
N 520 -230 520 -210 {lab=vg}
N 580 -210 520 -210 {lab=vg}
N 520 -210 400 -210 {lab=vg}
N 520 -210 520 -180 {lab=vg}
N 300 -60 340 -60 {lab=vss}

T {signal path} 660 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 620 -430 0 0 {name=RL
w=6e-6
l=8.93e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {RL 400 ohm, out1 0.5 V at ff 85 C 1.08 V} 650 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -330 0 0 {name=Mcas
l=0.13u
w=120u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -330 0 1 {name=l1 lab=vss}
T {60 fingers, Vdsat 30 mV under
its VDS at ff 85 C 1.08 V} 650 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -210 0 0 {name=Mcg
l=0.13u
w=240u
ng=120
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -210 0 1 {name=l2 lab=vss}
T {120 fingers at 5 uA/um, gm/Id 13
at ff 85 C, gm + gmb 20 mS} 650 -230 0 0 0.2 0.2 {}

T {bias filters} 300 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 460 -390 0 0 {name=Rvc
w=1e-6
l=7.42e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {R_iso 2 kohm} 360 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 -270 0 0 {name=Cvc
model=cap_cmim
w=40.8e-6
l=40.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 460 -240 0 0 {name=l6 lab=vss}
T {2.5 pF} 390 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -260 0 0 {name=Rvg
w=1e-6
l=7.42e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {R_iso 2 kohm} 530 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -150 0 0 {name=Cvg
model=cap_cmim
w=40.8e-6
l=40.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 520 -120 0 0 {name=l7 lab=vss}
T {2.5 pF, 24 ohm at 2.6 GHz} 420 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -60 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 660 -270 0 0 {name=l9 lab=casc}
