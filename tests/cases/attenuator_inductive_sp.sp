Known-answer lossy two-port, series inductor
* ----------------------------------------------------------------------------
* attenuator_inductive_sp.sp
* Pi attenuator with a shunt capacitor and a series inductor
* ----------------------------------------------------------------------------
vp1 a 0 dc 0 ac 1 portnum 1 z0 50
vp2 b 0 dc 0 ac 1 portnum 2 z0 50
r1  a 0 100
c1  a 0 1p
r2  a m 100
l2  m b 5n
r3  b 0 200
.control
sp lin 100 0.1e9 10e9
write case.raw
.endc
.end
