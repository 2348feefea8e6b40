Bias loop current after a cold supply ramp
* ----------------------------------------------------------------------------
* bias_loop.sp
* Loop current of the bias block after start-up
* ----------------------------------------------------------------------------
.param vdd=1.2

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------
* The supply ramps from 0 V in 1 us with every node at 0 V, and the charge
* window stays closed.
vsup    vdd     0       dc {vdd} pwl(0 0 1u {vdd})
vchg    chg     0       0
xdut    vdd 0 chg vp vn vst vbn vbc vbs vbf lna_bias

* Loads that the macro puts on the references
rbn     vbn     nbn     2k
cbn     nbn     0       2.5p
rbc     vbc     nbc     2k
cbc     nbc     0       2.5p
rbs     vbs     nbs     1.5k
cbs     nbs     0       2.5p

* ----------------------------------------------------------------------------
* Current sense
* ----------------------------------------------------------------------------
* A copy of the mirror unit MP1 is held at the gate, drain and source
* voltages of MP1, so the loop current is read without a probe inside the
* block.
.subckt loop_sense drain gate source
xmp     drain gate source source sg13_lv_pmos w=25.6u l=1u ng=4
.ends loop_sense

edrain  drain   0       vn      0 1
egate   gate    0       vp      0 1
esource source  0       vdd     0 1
vsense  sensed  drain   0
xsense  sensed gate source loop_sense

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
save i(vsense) v(vp) v(vn)
tran 1n 3u 0 2n uic
meas tran iref find i(vsense) at=2.9u
let iref_ua = 1e6 * iref
print iref_ua
.endc
.end
