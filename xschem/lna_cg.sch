v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 lna_cg.sch    cascoded common-gate LNA input stage
------------------------------------------------------------} -120 -560 0 0 0.4 0.4 {}
C {iopin.sym} -80 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -80 -370 0 1 {name=p2 lab=vss}
C {iopin.sym} -80 -340 0 1 {name=p3 lab=rfin}
C {opin.sym} -100 -310 0 0 {name=p4 lab=out1}
C {ipin.sym} -80 -280 0 0 {name=p5 lab=vbn}
C {iopin.sym} -80 -250 0 1 {name=p6 lab=vg}
C {ipin.sym} -80 -220 0 0 {name=p7 lab=vbc}
C {iopin.sym} -80 -190 0 1 {name=p8 lab=vc}

T {signal path} 220 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 320 -320 0 0 {name=RL
w=6e-6
l=7.81e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 320 -350 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 320 -290 0 0 {name=l2 lab=out1}
T {350 ohm, out1 >= 0.5 V at 1.5 mA, ss 85 C 1.08 V
w = 6u for 0.25 mA/um} 350 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 -170 0 0 {name=Mcas
l=0.13u
w=60u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -200 0 0 {name=l3 lab=out1}
C {lab_pin.sym} 280 -170 0 0 {name=l4 lab=vc}
C {lab_pin.sym} 320 -140 0 0 {name=l5 lab=casc}
C {lab_pin.sym} 320 -170 0 1 {name=l6 lab=vss}
T {25 uA/um, about 40 fF on out1
Vdsat 0.22 V at ss 85 C} 350 -230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 -30 0 0 {name=Mcg
l=0.13u
w=120u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -60 0 0 {name=l7 lab=casc}
C {lab_pin.sym} 280 -30 0 0 {name=l8 lab=vg}
C {lab_pin.sym} 320 0 0 0 {name=l9 lab=rfin}
C {lab_pin.sym} 320 -30 0 1 {name=l10 lab=vss}
T {60 CG units at 25 uA each
gm + gmb = 20 mS at 1.5 mA} 350 -90 0 0 0.2 0.2 {}

T {bias filters} 600 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 640 -320 0 0 {name=Rvc
w=1e-6
l=7.42e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 640 -350 0 0 {name=l11 lab=vbc}
C {lab_pin.sym} 640 -290 0 0 {name=l12 lab=vc}
T {R_iso 2 kohm, tau 5 ns
plus the vbc source} 670 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -200 0 0 {name=Cvc
model=cap_cmim
w=40.8e-6
l=40.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 640 -230 0 0 {name=l13 lab=vc}
C {lab_pin.sym} 640 -170 0 0 {name=l14 lab=vss}
T {2.5 pF, 24 ohm at 2.6 GHz} 670 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 640 -90 0 0 {name=Rvg
w=1e-6
l=7.42e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 640 -120 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 640 -60 0 0 {name=l16 lab=vg}
T {R_iso 2 kohm
tau 9.4 ns with 1/gm_ref} 670 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 30 0 0 {name=Cvg
model=cap_cmim
w=40.8e-6
l=40.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 640 0 0 0 {name=l17 lab=vg}
C {lab_pin.sym} 640 60 0 0 {name=l18 lab=vss}
T {2.5 pF, 24 ohm at 2.6 GHz} 670 20 0 0 0.2 0.2 {}

T {wire loads} 960 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -320 0 0 {name=Cw_out1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 -350 0 0 {name=l19 lab=out1}
C {lab_pin.sym} 1000 -290 0 0 {name=l20 lab=vss}
T {RL to cascode drain and Cc} 1030 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -200 0 0 {name=Cw_casc model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l21 lab=casc}
C {lab_pin.sym} 1000 -170 0 0 {name=l22 lab=vss}
T {shared CG drain and cascode source} 1030 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -80 0 0 {name=Cw_rfin model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1000 -110 0 0 {name=l23 lab=rfin}
C {lab_pin.sym} 1000 -50 0 0 {name=l24 lab=vss}
T {source bus to the block edge} 1030 -90 0 0 0.2 0.2 {}
