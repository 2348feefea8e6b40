Voltage gain of the input stage alone
* ----------------------------------------------------------------------------
* cg_gain.sp
* Voltage gain of the input stage alone
* ----------------------------------------------------------------------------
.include fixture.spice
.param vdd=1.2

* ----------------------------------------------------------------------------
* Fixture
* ----------------------------------------------------------------------------
vsup    vdd    0     {vdd}
vbn     vbn    0     0.517          $ lna_bias at tt_27C_1v20
vbc     vbc    0     0.812          $ lna_bias at tt_27C_1v20
vs      src    0     dc 0 ac 1
rs      src    rfin  50
xchoke  rfin   lna_choke
cload   out1   0     60f            $ lna_sf input

xdut vdd 0 rfin out1 vbn vg vbc vc lna_cg

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
op
print v(out1) v(rfin) v(vg) v(vc) i(vsup)

ac lin 1 2.45e9 2.45e9
let gain = db(v(out1) / v(rfin))
echo "gain_2g45_db = $&gain"
.endc
.end
