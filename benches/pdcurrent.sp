Supply current in power-down
* ----------------------------------------------------------------------------
* pdcurrent.sp
* Supply current in power-down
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
ven     en_in  0     0
vchg    chg_in 0     0
xdrv    vdig en_in chg_in bias_en charge lna_drivers
vs      src    0     0
rs      src    rfin  50
xchoke  rfin   lna_choke
xload   rfout  lna_mixer_load

xdut vdd 0 rfin rfout bias_en charge lna_core

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.tran 1n 2u 0 2n
.meas tran idd_pd_ua avg par('-i(vsup) * 1e6') from=1u to=2u
.end
