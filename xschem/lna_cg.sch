v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 lna_cg.sch    cascoded common-gate LNA input stage
------------------------------------------------------------} 80 -840 0 0 0.4 0.4 {}
C {iopin.sym} 80 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} 80 -200 0 1 {name=p2 lab=vss}
C {iopin.sym} 600 -260 0 1 {name=p3 lab=rfin}
C {opin.sym} 960 -570 0 0 {name=p4 lab=out1}
C {ipin.sym} 400 -460 0 0 {name=p5 lab=vbn}
C {iopin.sym} 400 -390 0 1 {name=p6 lab=vg}
C {ipin.sym} 80 -640 0 0 {name=p7 lab=vbc}
C {iopin.sym} 80 -540 0 1 {name=p8 lab=vc}

N 80 -700 720 -700 {lab=vdd}
N 720 -700 720 -670 {lab=vdd}

C {sg13g2_pr/rppd.sym} 720 -640 0 0 {name=RL
w=6e-6
l=8.93e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {400 ohm, out1 0.5 V
at ff 85 C 1.08 V} 880 -660 0 0 0.2 0.2 {}

N 720 -610 720 -570 {lab=out1}
N 720 -570 720 -540 {lab=out1}
N 720 -570 960 -570 {lab=out1}

C {sg13g2_pr/sg13_lv_nmos.sym} 700 -510 0 0 {name=Mcas
l=0.13u
w=120u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {60 fingers, Vdsat 30 mV under
its VDS at ff 85 C 1.08 V} 860 -540 0 0 0.2 0.2 {}

N 720 -480 720 -440 {lab=casc}
N 720 -440 720 -400 {lab=casc}
C {lab_wire.sym} 720 -440 0 0 {name=l1 lab=casc}

C {sg13g2_pr/sg13_lv_nmos.sym} 700 -370 0 0 {name=Mcg
l=0.13u
w=240u
ng=120
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {120 fingers at 5 uA/um, gm/Id 13
at ff 85 C, gm + gmb 20 mS} 860 -400 0 0 0.2 0.2 {}

N 720 -340 720 -260 {lab=rfin}
N 600 -260 720 -260 {lab=rfin}

N 720 -510 840 -510 {lab=vss}
N 840 -510 840 -370 {lab=vss}
N 720 -370 840 -370 {lab=vss}
N 840 -370 840 -200 {lab=vss}

N 80 -640 240 -640 {lab=vbc}
C {sg13g2_pr/rppd.sym} 240 -610 0 0 {name=Rvc
w=1e-6
l=7.42e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {R_iso 2 kohm} 120 -615 0 0 0.2 0.2 {}
N 240 -580 240 -540 {lab=vc}
N 240 -540 240 -510 {lab=vc}
N 80 -540 240 -540 {lab=vc}
N 240 -510 680 -510 {lab=vc}
N 240 -510 240 -480 {lab=vc}
C {sg13g2_pr/cap_cmim.sym} 240 -450 0 0 {name=Cvc
model=cap_cmim
w=40.8e-6
l=40.8e-6
m=1
spiceprefix=X
}
T {2.5 pF} 160 -475 0 0 0.2 0.2 {}
N 240 -420 240 -200 {lab=vss}

N 400 -460 480 -460 {lab=vbn}
C {sg13g2_pr/rppd.sym} 480 -430 0 0 {name=Rvg
w=1e-6
l=7.42e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {R_iso 2 kohm} 360 -428 0 0 0.2 0.2 {}
N 480 -400 480 -390 {lab=vg}
N 480 -390 480 -370 {lab=vg}
N 400 -390 480 -390 {lab=vg}
N 480 -370 680 -370 {lab=vg}
N 480 -370 480 -340 {lab=vg}
C {sg13g2_pr/cap_cmim.sym} 480 -310 0 0 {name=Cvg
model=cap_cmim
w=40.8e-6
l=40.8e-6
m=1
spiceprefix=X
}
T {2.5 pF, 24 ohm at 2.6 GHz} 300 -335 0 0 0.2 0.2 {}
N 480 -280 480 -200 {lab=vss}

N 80 -200 240 -200 {lab=vss}
N 240 -200 480 -200 {lab=vss}
N 480 -200 840 -200 {lab=vss}
