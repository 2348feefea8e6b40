Noise figure referred to a noiseless 50 ohm source
* ----------------------------------------------------------------------------
* noise.sp
* Noise figure referred to a noiseless 50 ohm source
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
vs      src    0     dc 0 ac 1
rs      src    rfin  50 noisy=0
xchoke  rfin   lna_choke
xload   rfout  lna_mixer_load

xdut vdd 0 rfin rfout bias_en charge lna_core

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
noise v(rfout) vs lin 251 0.5e9 3e9
setplot noise1
write noise.raw
.endc
.end
