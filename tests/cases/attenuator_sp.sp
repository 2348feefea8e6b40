Known-answer lossy two-port, series capacitor
* ----------------------------------------------------------------------------
* attenuator_sp.sp
* Pi attenuator with a shunt and a series capacitor
* ----------------------------------------------------------------------------
vp1 a 0 dc 0 ac 1 portnum 1 z0 50
vp2 b 0 dc 0 ac 1 portnum 2 z0 50
r1  a 0 100
c1  a 0 1p
r2  a m 100
c2  m b 2p
r3  b 0 200
.control
sp lin 100 0.1e9 10e9
write case.raw
.endc
.end
