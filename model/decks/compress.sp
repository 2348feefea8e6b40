Gain compression of the chain at 2.45 GHz, five rising levels
* ----------------------------------------------------------------------------
* compress.sp
* Five-level compression transient at 2.45 GHz
* ----------------------------------------------------------------------------
.param segment=6n
.param p1=-30 p2=-25 p3=-20 p4=-15 p5=-10     $ available power, dBm

* ----------------------------------------------------------------------------
* Fixture
* ----------------------------------------------------------------------------
vsup    supply 0     {vdd}
xfeed   supply vdd   lna_feed
vdig    vdig   0     {vdig}
ven     en_in  0     {vdig}
vchg    chg_in 0     0
xdrv    vdig en_in chg_in bias_en charge lna_drivers

* EMF amplitude 2 sqrt(2 Rs P) from 50 ohm, a step each segment
.func emf(dbm) {2 * sqrt(100 * 1e-3 * pow(10, dbm / 10))}
vlevel  level  0     pwl(0 {emf(p1)} {segment} {emf(p1)} {segment + 10p} {emf(p2)}
+                        {2 * segment} {emf(p2)} {2 * segment + 10p} {emf(p3)}
+                        {3 * segment} {emf(p3)} {3 * segment + 10p} {emf(p4)}
+                        {4 * segment} {emf(p4)} {4 * segment + 10p} {emf(p5)})
bs      src    0     v = v(level) * sin(2 * pi * 2.45e9 * time)
rs      src    rfin  50
xchoke  rfin   lna_choke
xload   rfout  lna_mixer_load

xdut vdd 0 rfin rfout bias_en charge lna_core

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
save v(rfin) v(rfout)
tran 2p 30n 0 2p
write compress.raw v(rfin) v(rfout)
.endc
.end
