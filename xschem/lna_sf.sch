v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 lna_sf.sch    source follower driving the mixer gate
------------------------------------------------------------} 80 -820 0 0 0.4 0.4 {}
C {iopin.sym} 80 -680 0 1 {name=p1 lab=vdd}
C {iopin.sym} 80 -240 0 1 {name=p2 lab=vss}
C {ipin.sym} 80 -480 0 0 {name=p3 lab=out1}
C {opin.sym} 920 -480 0 0 {name=p4 lab=rfout}
C {ipin.sym} 480 -480 0 0 {name=p5 lab=vbs}
C {iopin.sym} 480 -380 0 1 {name=p6 lab=vs}
C {ipin.sym} 360 -640 0 0 {name=p7 lab=vbf}
C {iopin.sym} 600 -640 0 1 {name=p8 lab=sg}

N 80 -680 760 -680 {lab=vdd}
N 760 -680 760 -590 {lab=vdd}

N 80 -480 160 -480 {lab=out1}
N 160 -480 160 -500 {lab=out1}
C {sg13g2_pr/cap_cmim.sym} 160 -530 0 0 {name=Cc
model=cap_cmim
w=28.25e-6
l=28.25e-6
m=1
spiceprefix=X
}
T {1.2 pF, top plate on sg} 80 -460 0 0 0.2 0.2 {}
N 160 -560 320 -560 {lab=sg}
N 320 -560 440 -560 {lab=sg}
N 440 -560 600 -560 {lab=sg}
N 600 -560 720 -560 {lab=sg}
N 600 -640 600 -560 {lab=sg}

N 360 -640 440 -640 {lab=vbf}
C {sg13g2_pr/rppd.sym} 440 -610 0 0 {name=Rb
w=0.5e-6
l=17.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {9 kohm, Rb Cc 11 ns} 460 -665 0 0 0.2 0.2 {}
N 440 -580 440 -560 {lab=sg}

C {sg13g2_pr/sg13_lv_nmos.sym} 740 -560 0 0 {name=Mf
l=0.13u
w=96u
ng=48
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {follower, 48 fingers at 50 uA,
a wider one loads sg with its Cgd} 1060 -580 0 0 0.2 0.2 {}

N 760 -530 760 -480 {lab=rfout}
N 760 -480 760 -430 {lab=rfout}
N 760 -480 840 -480 {lab=rfout}
N 840 -480 920 -480 {lab=rfout}

C {sg13g2_pr/sg13_lv_nmos.sym} 740 -400 0 0 {name=Ms
l=2u
w=360u
ng=48
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {sink 2.4 mA, L = 2u for low gm/Id,
VDS 55 mV over Vdsat at ss 85 C 1.08 V} 1060 -390 0 0 0.2 0.2 {}
N 760 -370 760 -240 {lab=vss}

N 760 -560 1040 -560 {lab=vss}
N 1040 -560 1040 -420 {lab=vss}
N 1040 -420 1040 -400 {lab=vss}
N 760 -400 1040 -400 {lab=vss}
N 1040 -400 1040 -240 {lab=vss}

C {sg13g2_pr/cap_cpara.sym} 320 -530 0 0 {name=Cwsg model=cparasitic C=10f spiceprefix=X}
T {wire load} 335 -505 0 0 0.2 0.2 {}
N 320 -500 320 -240 {lab=vss}

C {sg13g2_pr/cap_cpara.sym} 840 -450 0 0 {name=Cwout model=cparasitic C=15f spiceprefix=X}
T {wire load} 780 -462 0 0 0.2 0.2 {}
N 840 -420 1040 -420 {lab=vss}

N 480 -480 560 -480 {lab=vbs}
C {sg13g2_pr/rppd.sym} 560 -450 2 1 {name=Riso
w=1e-6
l=5.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {R_iso 1.5 kohm} 590 -520 0 0 0.2 0.2 {}
N 560 -420 560 -400 {lab=vs}
N 560 -400 720 -400 {lab=vs}
N 560 -400 560 -380 {lab=vs}
N 560 -380 560 -370 {lab=vs}
N 480 -380 560 -380 {lab=vs}
C {sg13g2_pr/cap_cmim.sym} 560 -340 0 0 {name=Cbyp
model=cap_cmim
w=40.8e-6
l=40.8e-6
m=1
spiceprefix=X
}
T {2.5 pF on the sink gate} 400 -300 0 0 0.2 0.2 {}
N 560 -310 560 -240 {lab=vss}

N 80 -240 320 -240 {lab=vss}
N 320 -240 560 -240 {lab=vss}
N 560 -240 760 -240 {lab=vss}
N 760 -240 1040 -240 {lab=vss}
