S-parameters and Rollett K with the mixer load in place
* ----------------------------------------------------------------------------
* sparam.sp
* S-parameters and Rollett K with the mixer load in place
* ----------------------------------------------------------------------------
.include ../spice/lna_core.spice
.include fixture.spice
.param vdd=1.2 vdig=1.2

* ----------------------------------------------------------------------------
* Fixture
* ----------------------------------------------------------------------------
vsup    supply 0     {vdd}
xfeed   supply vdd   lna_feed
vdig    vdig   0     {vdig}
ven     en_in  0     {vdig}
vchg    chg_in 0     0
xdrv    vdig en_in chg_in bias_en charge lna_drivers
vp1     rfin   0     dc 0 ac 1 portnum 1 z0 50
cblk    rfout  port2 100p
vp2     port2  0     dc 0 ac 1 portnum 2 z0 50
xchoke  rfin   lna_choke
xload   rfout  lna_mixer_load

xdut vdd 0 rfin rfout bias_en charge lna_core

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
sp lin 100 0.1e9 10e9
write sparam.raw
.endc
.end
