v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {# ------------------------------------------------------------
# lna_sw.sch
# Power-down park switches and fast-charge gates
# ------------------------------------------------------------} 100 -1640 0 0 0.4 0.4 {}
N 100 -1400 320 -1400 {lab=vdd}
N 320 -1400 580 -1400 {lab=vdd}
N 580 -1400 940 -1400 {lab=vdd}
N 940 -1400 1200 -1400 {lab=vdd}
N 1200 -1400 3520 -1400 {lab=vdd}
N 100 -100 140 -100 {lab=vss}
N 140 -100 440 -100 {lab=vss}
N 440 -100 1880 -100 {lab=vss}
N 1880 -100 2480 -100 {lab=vss}
N 2480 -100 3080 -100 {lab=vss}
N 3080 -100 3200 -100 {lab=vss}
N 3200 -100 3300 -100 {lab=vss}
N 3300 -100 3720 -100 {lab=vss}
N 3720 -100 3920 -100 {lab=vss}
N 3920 -100 4260 -100 {lab=vss}
N 4260 -100 4420 -100 {lab=vss}
N 140 -1040 320 -1040 {lab=vss}
N 320 -1040 580 -1040 {lab=vss}
N 580 -1040 940 -1040 {lab=vss}
N 940 -1040 1200 -1040 {lab=vss}
N 140 -1040 140 -100 {lab=vss}
N 320 -1330 320 -1400 {lab=vdd}
N 320 -1300 340 -1300 {lab=vdd}
N 340 -1300 340 -1330 {lab=vdd}
N 340 -1330 320 -1330 {lab=vdd}
N 320 -1270 320 -1220 {lab=#net1}
N 320 -1220 320 -1170 {lab=#net1}
N 320 -1140 340 -1140 {lab=vss}
N 340 -1140 340 -1110 {lab=vss}
N 340 -1110 320 -1110 {lab=vss}
N 320 -1110 320 -1040 {lab=vss}
N 280 -1300 260 -1300 {lab=bias_en}
N 260 -1300 260 -1220 {lab=bias_en}
N 260 -1220 260 -1140 {lab=bias_en}
N 260 -1140 280 -1140 {lab=bias_en}
N 200 -1220 260 -1220 {lab=bias_en}
N 320 -1220 440 -1220 {lab=#net1}
N 440 -1220 520 -1220 {lab=#net1}
N 440 -1220 440 -440 {lab=#net1}
N 580 -1330 580 -1400 {lab=vdd}
N 580 -1300 600 -1300 {lab=vdd}
N 600 -1300 600 -1330 {lab=vdd}
N 600 -1330 580 -1330 {lab=vdd}
N 580 -1270 580 -1220 {lab=#net2}
N 580 -1220 580 -1170 {lab=#net2}
N 580 -1140 600 -1140 {lab=vss}
N 600 -1140 600 -1110 {lab=vss}
N 600 -1110 580 -1110 {lab=vss}
N 580 -1110 580 -1040 {lab=vss}
N 540 -1300 520 -1300 {lab=#net1}
N 520 -1300 520 -1220 {lab=#net1}
N 520 -1220 520 -1140 {lab=#net1}
N 520 -1140 540 -1140 {lab=#net1}
N 580 -1220 680 -1220 {lab=#net2}
N 680 -1220 680 -960 {lab=#net2}
N 940 -1330 940 -1400 {lab=vdd}
N 940 -1300 960 -1300 {lab=vdd}
N 960 -1300 960 -1330 {lab=vdd}
N 960 -1330 940 -1330 {lab=vdd}
N 940 -1270 940 -1220 {lab=#net3}
N 940 -1220 940 -1170 {lab=#net3}
N 940 -1140 960 -1140 {lab=vss}
N 960 -1140 960 -1110 {lab=vss}
N 960 -1110 940 -1110 {lab=vss}
N 940 -1110 940 -1040 {lab=vss}
N 900 -1300 880 -1300 {lab=charge}
N 880 -1300 880 -1220 {lab=charge}
N 880 -1220 880 -1140 {lab=charge}
N 880 -1140 900 -1140 {lab=charge}
N 820 -1220 880 -1220 {lab=charge}
N 940 -1220 1060 -1220 {lab=#net3}
N 1060 -1220 1140 -1220 {lab=#net3}
N 1060 -1220 1060 -800 {lab=#net3}
N 1200 -1330 1200 -1400 {lab=vdd}
N 1200 -1300 1220 -1300 {lab=vdd}
N 1220 -1300 1220 -1330 {lab=vdd}
N 1220 -1330 1200 -1330 {lab=vdd}
N 1200 -1270 1200 -1220 {lab=chg}
N 1200 -1220 1200 -1170 {lab=chg}
N 1200 -1140 1220 -1140 {lab=vss}
N 1220 -1140 1220 -1110 {lab=vss}
N 1220 -1110 1200 -1110 {lab=vss}
N 1200 -1110 1200 -1040 {lab=vss}
N 1160 -1300 1140 -1300 {lab=#net3}
N 1140 -1300 1140 -1220 {lab=#net3}
N 1140 -1220 1140 -1140 {lab=#net3}
N 1140 -1140 1160 -1140 {lab=#net3}
N 1200 -1220 1300 -1220 {lab=chg}
N 1300 -1220 1300 -880 {lab=chg}
N 680 -960 3460 -960 {lab=#net2}
N 3460 -960 4060 -960 {lab=#net2}
N 1300 -880 1460 -880 {lab=chg}
N 1460 -880 2060 -880 {lab=chg}
N 2060 -880 2660 -880 {lab=chg}
N 2660 -880 3300 -880 {lab=chg}
N 3300 -880 3360 -880 {lab=chg}
N 1060 -800 1800 -800 {lab=#net3}
N 1800 -800 2400 -800 {lab=#net3}
N 2400 -800 3000 -800 {lab=#net3}
N 440 -440 1820 -440 {lab=#net1}
N 1820 -440 2420 -440 {lab=#net1}
N 2420 -440 3020 -440 {lab=#net1}
N 3020 -440 3660 -440 {lab=#net1}
N 3660 -440 3860 -440 {lab=#net1}
N 3860 -440 4360 -440 {lab=#net1}
N 1520 -630 1520 -660 {lab=vbn}
N 1520 -660 1630 -660 {lab=vbn}
N 1630 -660 1740 -660 {lab=vbn}
N 1740 -660 1740 -630 {lab=vbn}
N 1630 -660 1630 -700 {lab=vbn}
N 1630 -700 1590 -700 {lab=vbn}
N 1520 -570 1520 -540 {lab=vg}
N 1520 -540 1740 -540 {lab=vg}
N 1740 -540 1740 -570 {lab=vg}
N 1740 -540 1880 -540 {lab=vg}
N 1880 -540 1920 -540 {lab=vg}
N 1880 -540 1880 -310 {lab=vg}
N 1520 -600 1580 -600 {lab=vss}
N 1740 -600 1680 -600 {lab=vdd}
N 1460 -880 1460 -600 {lab=chg}
N 1460 -600 1480 -600 {lab=chg}
N 1800 -800 1800 -600 {lab=#net3}
N 1800 -600 1780 -600 {lab=#net3}
N 1820 -440 1820 -280 {lab=#net1}
N 1820 -280 1840 -280 {lab=#net1}
N 1880 -250 1880 -100 {lab=vss}
N 1880 -280 1900 -280 {lab=vss}
N 1900 -280 1900 -250 {lab=vss}
N 1900 -250 1880 -250 {lab=vss}
N 2120 -630 2120 -660 {lab=vbc}
N 2120 -660 2230 -660 {lab=vbc}
N 2230 -660 2340 -660 {lab=vbc}
N 2340 -660 2340 -630 {lab=vbc}
N 2230 -660 2230 -700 {lab=vbc}
N 2230 -700 2190 -700 {lab=vbc}
N 2120 -570 2120 -540 {lab=vc}
N 2120 -540 2340 -540 {lab=vc}
N 2340 -540 2340 -570 {lab=vc}
N 2340 -540 2480 -540 {lab=vc}
N 2480 -540 2520 -540 {lab=vc}
N 2480 -540 2480 -310 {lab=vc}
N 2120 -600 2180 -600 {lab=vss}
N 2340 -600 2280 -600 {lab=vdd}
N 2060 -880 2060 -600 {lab=chg}
N 2060 -600 2080 -600 {lab=chg}
N 2400 -800 2400 -600 {lab=#net3}
N 2400 -600 2380 -600 {lab=#net3}
N 2420 -440 2420 -280 {lab=#net1}
N 2420 -280 2440 -280 {lab=#net1}
N 2480 -250 2480 -100 {lab=vss}
N 2480 -280 2500 -280 {lab=vss}
N 2500 -280 2500 -250 {lab=vss}
N 2500 -250 2480 -250 {lab=vss}
N 2720 -630 2720 -660 {lab=vbs}
N 2720 -660 2830 -660 {lab=vbs}
N 2830 -660 2940 -660 {lab=vbs}
N 2940 -660 2940 -630 {lab=vbs}
N 2830 -660 2830 -700 {lab=vbs}
N 2830 -700 2790 -700 {lab=vbs}
N 2720 -570 2720 -540 {lab=vs}
N 2720 -540 2940 -540 {lab=vs}
N 2940 -540 2940 -570 {lab=vs}
N 2940 -540 3080 -540 {lab=vs}
N 3080 -540 3120 -540 {lab=vs}
N 3080 -540 3080 -310 {lab=vs}
N 2720 -600 2780 -600 {lab=vss}
N 2940 -600 2880 -600 {lab=vdd}
N 2660 -880 2660 -600 {lab=chg}
N 2660 -600 2680 -600 {lab=chg}
N 3000 -800 3000 -600 {lab=#net3}
N 3000 -600 2980 -600 {lab=#net3}
N 3020 -440 3020 -280 {lab=#net1}
N 3020 -280 3040 -280 {lab=#net1}
N 3080 -250 3080 -100 {lab=vss}
N 3080 -280 3100 -280 {lab=vss}
N 3100 -280 3100 -250 {lab=vss}
N 3100 -250 3080 -250 {lab=vss}
N 3520 -1330 3520 -1400 {lab=vdd}
N 3520 -1300 3540 -1300 {lab=vdd}
N 3540 -1300 3540 -1330 {lab=vdd}
N 3540 -1330 3520 -1330 {lab=vdd}
N 3520 -1270 3520 -1220 {lab=vp}
N 3520 -1220 3580 -1220 {lab=vp}
N 3480 -1300 3460 -1300 {lab=#net2}
N 3460 -1300 3460 -960 {lab=#net2}
N 3660 -440 3660 -280 {lab=#net1}
N 3660 -280 3680 -280 {lab=#net1}
N 3720 -310 3720 -360 {lab=vn}
N 3720 -360 3780 -360 {lab=vn}
N 3720 -250 3720 -100 {lab=vss}
N 3720 -280 3740 -280 {lab=vss}
N 3740 -280 3740 -250 {lab=vss}
N 3740 -250 3720 -250 {lab=vss}
N 3860 -440 3860 -280 {lab=#net1}
N 3860 -280 3880 -280 {lab=#net1}
N 3920 -310 3920 -340 {lab=vst}
N 3920 -340 4060 -340 {lab=vst}
N 4060 -340 4120 -340 {lab=vst}
N 4060 -510 4060 -340 {lab=vst}
N 3920 -250 3920 -100 {lab=vss}
N 3920 -280 3940 -280 {lab=vss}
N 3940 -280 3940 -250 {lab=vss}
N 3940 -250 3920 -250 {lab=vss}
N 4060 -960 4060 -570 {lab=#net2}
N 4360 -440 4360 -280 {lab=#net1}
N 4360 -280 4380 -280 {lab=#net1}
N 4420 -310 4420 -360 {lab=sg}
N 4420 -360 4480 -360 {lab=sg}
N 4420 -250 4420 -100 {lab=vss}
N 4420 -280 4440 -280 {lab=vss}
N 4440 -280 4440 -250 {lab=vss}
N 4440 -250 4420 -250 {lab=vss}
C {iopin.sym} 100 -1400 0 1 {name=p1 lab=vdd}
C {iopin.sym} 100 -100 0 1 {name=p2 lab=vss}
C {ipin.sym} 200 -1220 0 0 {name=p3 lab=bias_en}
C {ipin.sym} 820 -1220 0 0 {name=p4 lab=charge}
C {opin.sym} 3360 -880 0 0 {name=p5 lab=chg}
C {iopin.sym} 3580 -1220 0 0 {name=p6 lab=vp}
C {iopin.sym} 3780 -360 0 0 {name=p7 lab=vn}
C {iopin.sym} 4120 -340 0 0 {name=p8 lab=vst}
C {ipin.sym} 1590 -700 0 0 {name=p9 lab=vbn}
C {iopin.sym} 1920 -540 0 0 {name=p10 lab=vg}
C {ipin.sym} 2190 -700 0 0 {name=p11 lab=vbc}
C {iopin.sym} 2520 -540 0 0 {name=p12 lab=vc}
C {ipin.sym} 2790 -700 0 0 {name=p13 lab=vbs}
C {iopin.sym} 3120 -540 0 0 {name=p14 lab=vs}
C {iopin.sym} 4480 -360 0 0 {name=p15 lab=sg}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1300 0 0 {name=MI2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1140 0 0 {name=MI1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {1u / 2u, light load
on the kit buffer} 345 -1268 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1300 0 0 {name=MI4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1140 0 0 {name=MI3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {1u / 2u, drives the vp
park and the vst kick} 605 -1268 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -1300 0 0 {name=MI6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -1140 0 0 {name=MI5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {1u / 2u, light load
on the kit buffer} 965 -1268 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -1300 0 0 {name=MI8
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -1140 0 0 {name=MI7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {2u / 4u, drives three gate
pairs and the boost legs} 1225 -1268 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -600 0 0 {name=MT1
l=0.13u
w=10u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -600 0 1 {name=MT2
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -600 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 1680 -600 0 0 {name=l2 lab=vdd}
T {10u / 20u, pass vbn
at ss, -20 C, 1.08 V} 1640 -770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -280 0 0 {name=MK4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {2u, empties the
bypass in a few ns} 1910 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=MT3
l=0.13u
w=10u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -600 0 1 {name=MT4
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 -600 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 2280 -600 0 0 {name=l4 lab=vdd}
T {10u / 20u, pass vbc
at ss, -20 C, 1.08 V} 2240 -770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 -280 0 0 {name=MK5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {2u, empties the
bypass in a few ns} 2510 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -600 0 0 {name=MT5
l=0.13u
w=10u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -600 0 1 {name=MT6
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2780 -600 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 2880 -600 0 0 {name=l6 lab=vdd}
T {10u / 20u, pass vbs
at ss, -20 C, 1.08 V} 2840 -770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 -280 0 0 {name=MK6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {2u, empties the
bypass in a few ns} 3110 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -1300 0 0 {name=MK1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {2u, pulls the mirror
gates to vdd} 3545 -1268 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -280 0 0 {name=MK2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {1u, vn holds
gate charge only} 3750 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -280 0 0 {name=MK3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {1u, holds the injector
off against its pull-up} 3950 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 4060 -540 0 0 {name=CK
model=cap_cmim
w=3.65e-6
l=11e-6
m=1
spiceprefix=X
}
T {60 fF, kicks vst to start
the loop at release} 4080 -660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -280 0 0 {name=MK7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {2u, parks the
follower gate} 4450 -250 0 0 0.18 0.18 {}
