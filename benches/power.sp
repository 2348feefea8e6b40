Supply power after wake-up from power-down
* ----------------------------------------------------------------------------
* power.sp
* Supply power after wake-up from power-down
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
ven     en_in  0     pwl(0 0 100n 0 100.1n {vdig})
vchg    chg_in 0     pwl(0 0 140n 0 140.1n {vdig} 200n {vdig} 200.1n 0)
xdrv    vdig en_in chg_in bias_en charge lna_drivers
vs      src    0     0
rs      src    rfin  50
vchk    rfin   chk   0
xchoke  chk    lna_choke
xload   rfout  lna_mixer_load

xdut vdd 0 rfin rfout bias_en charge lna_core

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.meas tran power_mw avg par('-v(supply) * i(vsup) * 1e3') from=1.5u to=2u
.meas tran icg_ma    avg par('i(vchk) * 1e3')               from=1.5u to=2u

* A circuit that never biased draws almost nothing and would pass, so a CG
* branch under half its 1.5 mA budget fails the run.
.control
tran 1n 2u 0 1n
meas tran cg_branch avg i(vchk) from=1.5u to=2u
if cg_branch < 0.75e-3
  echo "error: the CG branch carries $&cg_branch A, under half of its 1.5 mA budget"
end
.endc
.end
