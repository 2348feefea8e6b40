v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 lna_bias.sch    constant-gm loop, start-up, references and boost legs
------------------------------------------------------------} 100 -2120 0 0 0.4 0.4 {}
T {Start-up} 300 -1940 0 0 0.3 0.3 {}
T {The detector watches the loop's cascode gate vbl, not vn: at ss
a detector on vn lets the loop rest in a starved state with the
cascodes off.} 300 -1900 0 0 0.22 0.22 {}
T {Beta multiplier, K = 4, 40 uA a side} 880 -1940 0 0 0.3 0.3 {}
T {The pair is cascoded so that both sides see the CG device's drain
level; without it MN2 sits at a lower VDS and gm drifts with process.
The loop has its own cascode gate vbl, because vbc carries the 2.5 pF
bypass of the CG cascode and would hold the loop back for 150 ns at ss
after a release.} 880 -1900 0 0 0.22 0.22 {}
T {References} 1520 -1940 0 0 0.3 0.3 {}
T {MP6 asks for twice what MN7 takes, so it
sits in triode and vbf near vdd.} 2700 -1780 0 0 0.22 0.22 {}
T {Boost legs for the charge window, 5 times the references} 3150 -1940 0 0 0.3 0.3 {}
T {The boost mirror is 0.5 um long, not 1 um like the references: its gate vpb
must fall within a few ns of chg rising, driven by one loop current, and at
1 um its 3.5 pF took 45 ns at ss. A boost only needs to land near the
reference it joins.} 3150 -1900 0 0 0.22 0.22 {}
N 100 -1660 5660 -1660 {lab=vdd}
N 100 -700 5660 -700 {lab=vss}
N 100 -1610 2820 -1610 {lab=vp}
N 3920 -1610 5620 -1610 {lab=vpb}
N 320 -1330 4240 -1330 {lab=vbl}
N 360 -1660 360 -1570 {lab=vdd}
N 360 -1570 360 -1540 {lab=vdd}
N 360 -1510 360 -1150 {lab=vst}
N 320 -1540 320 -1120 {lab=vbl}
N 360 -1120 360 -1090 {lab=vss}
N 360 -1090 360 -700 {lab=vss}
N 360 -1200 580 -1200 {lab=vst}
N 580 -1200 580 -1000 {lab=vst}
N 620 -1610 620 -1150 {lab=vp}
N 620 -1120 620 -1090 {lab=vss}
N 620 -1090 620 -700 {lab=vss}
N 940 -1660 940 -1570 {lab=vdd}
N 940 -1570 940 -1540 {lab=vdd}
N 900 -1610 900 -1540 {lab=vp}
N 940 -1510 940 -1290 {lab=vn}
N 820 -1460 940 -1460 {lab=vn}
N 940 -1430 3560 -1430 {lab=vn}
N 1110 -1430 1110 -1120 {lab=vn}
N 900 -1330 900 -1260 {lab=vbl}
N 940 -1260 1000 -1260 {lab=vss}
N 940 -1230 940 -1150 {lab=d1}
N 940 -1120 940 -1090 {lab=vss}
N 940 -1090 940 -700 {lab=vss}
N 980 -1120 1220 -1120 {lab=vn}
N 1260 -1660 1260 -1570 {lab=vdd}
N 1260 -1570 1260 -1540 {lab=vdd}
N 1220 -1610 1220 -1460 {lab=vp}
N 1220 -1460 1260 -1460 {lab=vp}
N 1260 -1510 1260 -1290 {lab=vp}
N 1220 -1330 1220 -1260 {lab=vbl}
N 1260 -1260 1320 -1260 {lab=vss}
N 1260 -1230 1260 -1150 {lab=d2}
N 1260 -1120 1320 -1120 {lab=vss}
N 1260 -1090 1260 -970 {lab=nr}
N 1260 -910 1260 -700 {lab=vss}
N 1580 -1660 1580 -1570 {lab=vdd}
N 1580 -1570 1580 -1540 {lab=vdd}
N 1540 -1610 1540 -1540 {lab=vp}
N 1580 -1510 1580 -1290 {lab=vbn}
N 1580 -1400 1750 -1400 {lab=vbn}
N 1750 -1400 1750 -840 {lab=vbn}
N 1620 -1120 1750 -1120 {lab=vbn}
N 1750 -840 6300 -840 {lab=vbn}
N 1540 -1330 1540 -1260 {lab=vbl}
N 1580 -1260 1640 -1260 {lab=vss}
N 1580 -1230 1580 -1150 {lab=dn}
N 1580 -1120 1580 -1090 {lab=vss}
N 1580 -1090 1580 -700 {lab=vss}
N 1900 -1660 1900 -1570 {lab=vdd}
N 1900 -1570 1900 -1540 {lab=vdd}
N 1860 -1610 1860 -1540 {lab=vp}
N 1900 -1510 1900 -1330 {lab=vbl}
N 1900 -1330 1900 -1290 {lab=vbl}
N 1860 -1330 1860 -1260 {lab=vbl}
N 1900 -1260 1960 -1260 {lab=vss}
N 1900 -1230 1900 -970 {lab=xl}
N 1900 -910 1900 -700 {lab=vss}
N 2220 -1660 2220 -1570 {lab=vdd}
N 2220 -1570 2220 -1540 {lab=vdd}
N 2180 -1610 2180 -1540 {lab=vp}
N 2220 -1510 2220 -1290 {lab=vbc}
N 2180 -1260 2180 -1300 {lab=vbc}
N 2180 -1300 2220 -1300 {lab=vbc}
N 2220 -1400 2390 -1400 {lab=vbc}
N 2390 -1400 2390 -810 {lab=vbc}
N 2390 -810 6300 -810 {lab=vbc}
N 2220 -1260 2280 -1260 {lab=vss}
N 2220 -1230 2220 -970 {lab=xc}
N 2220 -910 2220 -700 {lab=vss}
N 2540 -1660 2540 -1570 {lab=vdd}
N 2540 -1570 2540 -1540 {lab=vdd}
N 2500 -1610 2500 -1540 {lab=vp}
N 2540 -1510 2540 -1150 {lab=vbs}
N 2500 -1120 2500 -1200 {lab=vbs}
N 2500 -1200 2540 -1200 {lab=vbs}
N 2540 -1400 2710 -1400 {lab=vbs}
N 2710 -1400 2710 -780 {lab=vbs}
N 2710 -1120 2820 -1120 {lab=vbs}
N 2710 -780 6300 -780 {lab=vbs}
N 2540 -1120 2540 -1090 {lab=vss}
N 2540 -1090 2540 -700 {lab=vss}
N 2860 -1660 2860 -1570 {lab=vdd}
N 2860 -1570 2860 -1540 {lab=vdd}
N 2820 -1610 2820 -1540 {lab=vp}
N 2860 -1510 2860 -1290 {lab=vbf}
N 2820 -1260 2820 -1300 {lab=vbf}
N 2820 -1300 2860 -1300 {lab=vbf}
N 2860 -1400 3030 -1400 {lab=vbf}
N 3030 -1400 3030 -750 {lab=vbf}
N 3030 -750 6300 -750 {lab=vbf}
N 2860 -1260 2920 -1260 {lab=vss}
N 2860 -1230 2860 -1150 {lab=rf}
N 2860 -1120 2860 -1090 {lab=vss}
N 2860 -1090 2860 -700 {lab=vss}
N 3120 -1030 5970 -1030 {lab=chg}
N 3180 -1660 3180 -1570 {lab=vdd}
N 3180 -1570 3180 -1540 {lab=vdd}
N 3220 -1540 3260 -1540 {lab=chg}
N 3180 -1510 3180 -1460 {lab=vpb}
N 3180 -1460 3920 -1460 {lab=vpb}
N 3300 -1660 3300 -1570 {lab=vdd}
N 3300 -1570 3300 -1540 {lab=vdd}
N 3260 -1540 3260 -1030 {lab=chg}
N 3300 -1510 3300 -1150 {lab=chgb}
N 3300 -1120 3300 -1090 {lab=vss}
N 3300 -1090 3300 -700 {lab=vss}
N 3300 -1200 3470 -1200 {lab=chgb}
N 3470 -1200 3470 -1010 {lab=chgb}
N 3470 -1010 6050 -1010 {lab=chgb}
N 3560 -1430 3560 -1290 {lab=vn}
N 3560 -1310 3800 -1310 {lab=vn}
N 3800 -1310 3800 -1290 {lab=vn}
N 3520 -1260 3520 -1030 {lab=chg}
N 3560 -1260 3620 -1260 {lab=vss}
N 3800 -1260 3740 -1260 {lab=vdd}
N 3560 -1230 3560 -1190 {lab=gvn}
N 3560 -1190 3800 -1190 {lab=gvn}
N 3800 -1230 3800 -1150 {lab=gvn}
N 3840 -1260 3840 -1010 {lab=chgb}
N 3800 -1160 3920 -1160 {lab=gvn}
N 3920 -1160 3920 -1120 {lab=gvn}
N 3800 -1120 3800 -1090 {lab=vss}
N 3800 -1090 3800 -700 {lab=vss}
N 3960 -1660 3960 -1570 {lab=vdd}
N 3960 -1570 3960 -1540 {lab=vdd}
N 3920 -1610 3920 -1460 {lab=vpb}
N 3920 -1460 3960 -1460 {lab=vpb}
N 3960 -1510 3960 -1290 {lab=vpb}
N 3920 -1330 3920 -1260 {lab=vbl}
N 3960 -1260 4020 -1260 {lab=vss}
N 3960 -1230 3960 -1150 {lab=d2b}
N 3960 -1120 4020 -1120 {lab=vss}
N 3960 -1090 3960 -970 {lab=nrb}
N 3960 -910 3960 -700 {lab=vss}
N 4280 -1660 4280 -1570 {lab=vdd}
N 4280 -1570 4280 -1540 {lab=vdd}
N 4240 -1610 4240 -1540 {lab=vpb}
N 4280 -1510 4280 -1290 {lab=vbnb}
N 4280 -1400 4450 -1400 {lab=vbnb}
N 4450 -1400 4450 -1120 {lab=vbnb}
N 4320 -1120 4450 -1120 {lab=vbnb}
N 4450 -1310 4750 -1310 {lab=vbnb}
N 4590 -1310 4590 -1290 {lab=vbnb}
N 4750 -1310 4750 -1290 {lab=vbnb}
N 4240 -1330 4240 -1260 {lab=vbl}
N 4280 -1260 4340 -1260 {lab=vss}
N 4280 -1230 4280 -1150 {lab=dnb}
N 4280 -1120 4280 -1090 {lab=vss}
N 4280 -1090 4280 -700 {lab=vss}
N 4590 -1230 4590 -840 {lab=vbn}
N 4750 -1230 4750 -840 {lab=vbn}
N 4630 -1260 4630 -1030 {lab=chg}
N 4710 -1260 4710 -1010 {lab=chgb}
N 4590 -1260 4530 -1260 {lab=vss}
N 4750 -1260 4810 -1260 {lab=vdd}
N 5000 -1660 5000 -1570 {lab=vdd}
N 5000 -1570 5000 -1540 {lab=vdd}
N 4960 -1610 4960 -1540 {lab=vpb}
N 5000 -1510 5000 -1290 {lab=vbcb}
N 4960 -1260 4960 -1300 {lab=vbcb}
N 4960 -1300 5000 -1300 {lab=vbcb}
N 5000 -1400 5170 -1400 {lab=vbcb}
N 5170 -1400 5170 -1310 {lab=vbcb}
N 5170 -1310 5470 -1310 {lab=vbcb}
N 5310 -1310 5310 -1290 {lab=vbcb}
N 5470 -1310 5470 -1290 {lab=vbcb}
N 5000 -1260 5060 -1260 {lab=vss}
N 5000 -1230 5000 -970 {lab=xcb}
N 5000 -910 5000 -700 {lab=vss}
N 5310 -1230 5310 -810 {lab=vbc}
N 5470 -1230 5470 -810 {lab=vbc}
N 5350 -1260 5350 -1030 {lab=chg}
N 5430 -1260 5430 -1010 {lab=chgb}
N 5310 -1260 5250 -1260 {lab=vss}
N 5470 -1260 5530 -1260 {lab=vdd}
N 5660 -1660 5660 -1570 {lab=vdd}
N 5660 -1570 5660 -1540 {lab=vdd}
N 5620 -1610 5620 -1540 {lab=vpb}
N 5660 -1510 5660 -1150 {lab=vbsb}
N 5620 -1120 5620 -1200 {lab=vbsb}
N 5620 -1200 5660 -1200 {lab=vbsb}
N 5660 -1310 6090 -1310 {lab=vbsb}
N 5930 -1310 5930 -1290 {lab=vbsb}
N 6090 -1310 6090 -1290 {lab=vbsb}
N 5660 -1120 5660 -1090 {lab=vss}
N 5660 -1090 5660 -700 {lab=vss}
N 5930 -1230 5930 -780 {lab=vbs}
N 6090 -1230 6090 -780 {lab=vbs}
N 5970 -1260 5970 -1030 {lab=chg}
N 6050 -1260 6050 -1010 {lab=chgb}
N 5930 -1260 5870 -1260 {lab=vss}
N 6090 -1260 6150 -1260 {lab=vdd}
C {iopin.sym} 100 -1660 0 1 {name=p1 lab=vdd}
C {iopin.sym} 100 -700 0 1 {name=p2 lab=vss}
C {ipin.sym} 3120 -1030 0 0 {name=p3 lab=chg}
C {iopin.sym} 100 -1610 0 1 {name=p4 lab=vp}
C {iopin.sym} 820 -1460 0 1 {name=p5 lab=vn}
C {iopin.sym} 580 -1000 0 1 {name=p6 lab=vst}
C {opin.sym} 6300 -840 0 0 {name=p7 lab=vbn}
C {opin.sym} 6300 -810 0 0 {name=p8 lab=vbc}
C {opin.sym} 6300 -780 0 0 {name=p9 lab=vbs}
C {opin.sym} 6300 -750 0 0 {name=p10 lab=vbf}
C {lab_wire.sym} 2100 -1330 0 0 {name=l1 lab=vbl}
C {lab_wire.sym} 940 -1190 0 0 {name=l2 lab=d1}
C {lab_wire.sym} 1260 -1190 0 0 {name=l3 lab=d2}
C {lab_wire.sym} 1260 -1030 0 0 {name=l4 lab=nr}
C {lab_wire.sym} 1580 -1190 0 0 {name=l5 lab=dn}
C {lab_wire.sym} 1900 -1100 0 0 {name=l6 lab=xl}
C {lab_wire.sym} 2220 -1100 0 0 {name=l7 lab=xc}
C {lab_wire.sym} 2860 -1190 0 0 {name=l8 lab=rf}
C {lab_wire.sym} 3470 -1100 0 0 {name=l9 lab=chgb}
C {lab_wire.sym} 3900 -1160 0 0 {name=l10 lab=gvn}
C {lab_wire.sym} 4100 -1610 0 0 {name=l11 lab=vpb}
C {lab_wire.sym} 3960 -1190 0 0 {name=l12 lab=d2b}
C {lab_wire.sym} 3960 -980 0 0 {name=l13 lab=nrb}
C {lab_wire.sym} 4380 -1400 0 0 {name=l14 lab=vbnb}
C {lab_wire.sym} 4280 -1190 0 0 {name=l15 lab=dnb}
C {lab_wire.sym} 5100 -1400 0 0 {name=l16 lab=vbcb}
C {lab_wire.sym} 5000 -1100 0 0 {name=l17 lab=xcb}
C {lab_wire.sym} 5800 -1310 0 0 {name=l18 lab=vbsb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -1540 0 0 {name=MP2
l=1u
w=25.6u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {mirror unit, 40 uA,
long for match} 1270 -1498 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -1540 0 0 {name=MP1
l=1u
w=25.6u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {equal to MP2} 950 -1498 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -1260 0 0 {name=MN1C
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -1260 0 1 {name=l19 lab=vss}
T {loop cascode, VDS of
MN1 = CG} 950 -1218 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -1120 0 1 {name=MN1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {CG density, 5 uA/um} 930 -1078 0 1 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -1260 0 0 {name=MN2C
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -1260 0 1 {name=l20 lab=vss}
T {equal to MN1C} 1270 -1218 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -1120 0 0 {name=MN2
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -1120 0 1 {name=l21 lab=vss}
T {K = 4} 1270 -1078 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1260 -940 0 0 {name=RB
w=2u
l=11.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=1.5k
}
T {1.5 kohm, gm = 20 mS
on the CG} 1275 -888 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1120 0 0 {name=MS1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {injector} 630 -1078 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -1120 0 0 {name=MS2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {detector, off until
vbl is up} 370 -1078 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -1540 0 0 {name=MS3
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {weak pull-up, off
once vbl is up} 370 -1498 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -1540 0 0 {name=MP3
l=1u
w=51.2u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {80 uA} 1590 -1498 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -1260 0 0 {name=MN8
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -1260 0 1 {name=l22 lab=vss}
T {replica cascode, CG
finger geometry} 1590 -1218 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1120 0 1 {name=MN3
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {replica, CG density,
1:15} 1570 -1078 0 1 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -1540 0 0 {name=MP7
l=1u
w=25.6u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {40 uA} 1910 -1498 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -1260 0 0 {name=MN9
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1960 -1260 0 1 {name=l23 lab=vss}
T {equal to MN4} 1910 -1218 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1900 -940 0 0 {name=RCL
w=1u
l=23u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=6.0k
}
T {equal to RC} 1915 -888 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1540 0 0 {name=MP4
l=1u
w=25.6u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {40 uA} 2230 -1498 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -1260 0 0 {name=MN4
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2280 -1260 0 1 {name=l24 lab=vss}
T {cascode gate diode} 2230 -1218 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2220 -940 0 0 {name=RC
w=1u
l=23u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=6.0k
}
T {lifts vbc for
cascode VDS} 2235 -888 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -1540 0 0 {name=MP5
l=1u
w=32u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {50 uA} 2550 -1498 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -1120 0 0 {name=MN5
l=2u
w=7.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {one sink finger, 1:48} 2550 -1078 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -1540 0 0 {name=MP6
l=1u
w=64u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {100 uA asked} 2870 -1498 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -1260 0 0 {name=MN6
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 -1260 0 1 {name=l25 lab=vss}
T {follower gate level} 2870 -1218 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -1120 0 0 {name=MN7
l=2u
w=7.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {50 uA, copy of MN5} 2870 -1078 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -1120 0 0 {name=MC1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 -1540 0 0 {name=MC2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 -1260 0 0 {name=MC7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 -1260 0 1 {name=l26 lab=vss}
T {vn to the boost gate} 3570 -1218 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3820 -1260 0 1 {name=MC8
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3740 -1260 0 0 {name=l27 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 -1120 0 1 {name=MC9
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {boost off when chg
is low} 3790 -1078 0 1 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3940 -1540 0 0 {name=MC3
l=0.5u
w=12.8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MP2's W/L, short for
a fast vpb} 3970 -1498 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -1540 0 1 {name=MC4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {boost mirror off} 3170 -1498 0 1 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 -1260 0 0 {name=MC5
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 -1260 0 1 {name=l28 lab=vss}
T {copy of MN2C} 3970 -1218 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 -1120 0 0 {name=MC6
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 -1120 0 1 {name=l29 lab=vss}
T {copy of MN2} 3970 -1078 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3960 -940 0 0 {name=RBB
w=2u
l=11.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=1.5k
}
T {copy of RB} 3975 -888 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 -1540 0 0 {name=MB1
l=0.5u
w=64u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {200 uA} 4290 -1498 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 -1260 0 0 {name=MB2
l=0.13u
w=15u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4340 -1260 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -1120 0 1 {name=MB3
l=0.13u
w=40u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MN3 density} 4270 -1078 0 1 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4980 -1540 0 0 {name=MB4
l=0.5u
w=64u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {200 uA} 5010 -1498 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4980 -1260 0 0 {name=MB5
l=0.13u
w=20u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5060 -1260 0 1 {name=l31 lab=vss}
T {5 copies of MN4} 5010 -1218 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 5000 -940 0 0 {name=RCB
w=5u
l=23u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=1.2k
}
T {RC / 5} 5015 -888 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5640 -1540 0 0 {name=MB6
l=0.5u
w=64u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {200 uA} 5670 -1498 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5640 -1120 0 0 {name=MB7
l=2u
w=30u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {4 copies of MN5} 5670 -1078 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4610 -1260 0 1 {name=MT1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4530 -1260 0 0 {name=l32 lab=vss}
T {joins} 4580 -1218 0 1 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4730 -1260 0 0 {name=MT2
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4810 -1260 0 1 {name=l33 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5330 -1260 0 1 {name=MT3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5250 -1260 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5450 -1260 0 0 {name=MT4
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5530 -1260 0 1 {name=l35 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5950 -1260 0 1 {name=MT5
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5870 -1260 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6070 -1260 0 0 {name=MT6
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 6150 -1260 0 1 {name=l37 lab=vdd}
