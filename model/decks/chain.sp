Gain and input-referred noise of the chain at 2.45 GHz
* ----------------------------------------------------------------------------
* chain.sp
* Gain and input noise of the chain at 2.45 GHz
* ----------------------------------------------------------------------------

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
ac lin 1 2.45e9 2.45e9
let a1 = mag(v(rfout) / v(rfin))
print a1

* Noise EMF of the circuit in series with the noiseless source
noise v(rfout) vs lin 1 2.45e9 2.45e9 1
setplot noise1
let noise_emf = inoise_spectrum
print noise_emf
.endc
.end
