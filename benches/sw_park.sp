On-resistance of the vbc to vc gate of lna_sw in the charge window
* ----------------------------------------------------------------------------
* sw_park.sp
* On-resistance of the vbc to vc gate
* ----------------------------------------------------------------------------
.param vdd=1.2 vdig=1.2
.param vbias=0.81 vstep=10m

* ----------------------------------------------------------------------------
* Fixture
* ----------------------------------------------------------------------------
* Awake and inside the charge window, so the gates conduct and the park
* switches are off. vbc sits at its running level at every corner (0.81 V),
* and the other pairs are held equal so that their gates carry no current.
vsup    vdd      0  {vdd}
ven     bias_en  0  {vdig}
vchg    charge   0  {vdig}
vbc     vbc      0  {vbias + vstep / 2}
vc      vc       0  {vbias - vstep / 2}
vbn     vbn      0  0.5
vg      vg       0  0.5
vbs     vbs      0  0.5
vs      vs       0  0.5
vp      vp       0  {vdd - 0.6}
vn      vn       0  0.5
vst     vst      0  0
vsg     sg       0  {vdd - 0.1}

xdut vdd 0 bias_en charge chg vp vn vst vbn vg vbc vc vbs vs sg lna_sw

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* A buffer that never asserts chg would leave the gate off and read as a
* large resistance, so a low chg fails the run instead.
.control
op
let ron = v(vbc, vc) / -i(vbc)
let level = v(chg) / v(vdd)
if level < 0.9
  echo "error: chg sits at $&level of vdd, so the gate is not driven on"
end
echo "tg_vc_ron_ohm = $&ron"
.endc
.end
