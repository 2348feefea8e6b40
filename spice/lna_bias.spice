* LNA bias: constant-gm beta multiplier with references
* ----------------------------------------------------------------------------
* lna_bias.spice
* Constant-gm loop, start-up, references and boost legs
* ----------------------------------------------------------------------------

.subckt lna_bias vdd vss chg vp vn vst vbn vbc vbs vbf

* ----------------------------------------------------------------------------
* Beta multiplier, K = 4, 40 uA a side
* ----------------------------------------------------------------------------
* The pair is cascoded so that both sides see the CG device's drain level;
* without it MN2 sits at a lower VDS and gm drifts with process. The loop has
* its own cascode gate vbl, because vbc carries the 2.5 pF bypass of the CG
* cascode and would hold the loop back for 150 ns at ss after a release.
XMP2   vp   vp   vdd  vdd  sg13_lv_pmos w=25.6u l=1u    ng=4   $ mirror unit, 40 uA, long for match
XMP1   vn   vp   vdd  vdd  sg13_lv_pmos w=25.6u l=1u    ng=4   $ equal to MP2
XMN1C  vn   vbl  d1   vss  sg13_lv_nmos w=3u    l=0.13u ng=1   $ loop cascode, VDS of MN1 = CG
XMN1   d1   vn   vss  vss  sg13_lv_nmos w=8u    l=0.13u ng=4   $ CG density, 5 uA/um
XMN2C  vp   vbl  d2   vss  sg13_lv_nmos w=3u    l=0.13u ng=1   $ equal to MN1C
XMN2   d2   vn   nr   vss  sg13_lv_nmos w=32u   l=0.13u ng=16  $ K = 4
XRB    nr   vss  vss       rppd w=2u l=11.3u m=1 b=0           $ 1.5 kohm, gm = 20 mS on the CG

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The detector watches the loop's cascode gate vbl, not vn: at ss a detector
* on vn lets the loop rest in a starved state with the cascodes off.
XMS1   vp   vst  vss  vss  sg13_lv_nmos w=2u    l=0.13u ng=1   $ injector
XMS2   vst  vbl  vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ detector, off until vbl is up
XMS3   vst  vbl  vdd  vdd  sg13_lv_pmos w=0.15u l=40u   ng=1   $ weak pull-up, off once vbl is up

* ----------------------------------------------------------------------------
* References
* ----------------------------------------------------------------------------
XMP3   vbn  vp   vdd  vdd  sg13_lv_pmos w=51.2u l=1u    ng=8   $ 80 uA
XMN8   vbn  vbl  dn   vss  sg13_lv_nmos w=6u    l=0.13u ng=2   $ replica cascode, CG finger geometry
XMN3   dn   vbn  vss  vss  sg13_lv_nmos w=16u   l=0.13u ng=8   $ replica, CG density, 1:15

XMP7   vbl  vp   vdd  vdd  sg13_lv_pmos w=25.6u l=1u    ng=4   $ 40 uA
XMN9   vbl  vbl  xl   vss  sg13_lv_nmos w=4u    l=0.13u ng=2   $ equal to MN4
XRCL   xl   vss  vss       rppd w=1u l=23u m=1 b=0             $ equal to RC

XMP4   vbc  vp   vdd  vdd  sg13_lv_pmos w=25.6u l=1u    ng=4   $ 40 uA
XMN4   vbc  vbc  xc   vss  sg13_lv_nmos w=4u    l=0.13u ng=2   $ cascode gate diode
XRC    xc   vss  vss       rppd w=1u l=23u m=1 b=0             $ lifts vbc for cascode VDS

XMP5   vbs  vp   vdd  vdd  sg13_lv_pmos w=32u   l=1u    ng=5   $ 50 uA
XMN5   vbs  vbs  vss  vss  sg13_lv_nmos w=7.5u  l=2u    ng=1   $ one sink finger, 1:48

* MP6 asks for twice what MN7 takes, so it sits in triode and vbf near vdd.
XMP6   vbf  vp   vdd  vdd  sg13_lv_pmos w=64u   l=1u    ng=10  $ 100 uA asked
XMN6   vbf  vbf  rf   vss  sg13_lv_nmos w=4u    l=0.13u ng=1   $ follower gate level
XMN7   rf   vbs  vss  vss  sg13_lv_nmos w=7.5u  l=2u    ng=1   $ 50 uA, copy of MN5

* ----------------------------------------------------------------------------
* Boost legs for the charge window, 5 times the references
* ----------------------------------------------------------------------------
* The boost mirror is 0.5 um long, not 1 um like the references: its gate vpb
* must fall within a few ns of chg rising, driven by one loop current, and at
* 1 um its 3.5 pF took 45 ns at ss. A boost only needs to land near the
* reference it joins.
XMC1   chgb chg  vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMC2   chgb chg  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMC7   vn   chg  gvn  vss  sg13_lv_nmos w=2u    l=0.13u ng=1   $ vn to the boost gate
XMC8   gvn  chgb vn   vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
XMC9   gvn  chgb vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ boost off when chg is low

XMC3   vpb  vpb  vdd  vdd  sg13_lv_pmos w=12.8u l=0.5u  ng=4   $ MP2's W/L, short for a fast vpb
XMC4   vpb  chg  vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1   $ boost mirror off
XMC5   vpb  vbl  d2b  vss  sg13_lv_nmos w=3u    l=0.13u ng=1   $ copy of MN2C
XMC6   d2b  gvn  nrb  vss  sg13_lv_nmos w=32u   l=0.13u ng=16  $ copy of MN2
XRBB   nrb  vss  vss       rppd w=2u l=11.3u m=1 b=0           $ copy of RB

XMB1   vbnb vpb  vdd  vdd  sg13_lv_pmos w=64u   l=0.5u  ng=20  $ 200 uA
XMB2   vbnb vbl  dnb  vss  sg13_lv_nmos w=15u   l=0.13u ng=5
XMB3   dnb  vbnb vss  vss  sg13_lv_nmos w=40u   l=0.13u ng=20  $ MN3 density
XMB4   vbcb vpb  vdd  vdd  sg13_lv_pmos w=64u   l=0.5u  ng=20  $ 200 uA
XMB5   vbcb vbcb xcb  vss  sg13_lv_nmos w=20u   l=0.13u ng=5   $ 5 copies of MN4
XRCB   xcb  vss  vss       rppd w=5u l=23u m=1 b=0             $ RC / 5
XMB6   vbsb vpb  vdd  vdd  sg13_lv_pmos w=64u   l=0.5u  ng=20  $ 200 uA
XMB7   vbsb vbsb vss  vss  sg13_lv_nmos w=30u   l=2u    ng=4   $ 4 copies of MN5

XMT1   vbnb chg  vbn  vss  sg13_lv_nmos w=4u    l=0.13u ng=1   $ joins
XMT2   vbn  chgb vbnb vdd  sg13_lv_pmos w=8u    l=0.13u ng=1
XMT3   vbcb chg  vbc  vss  sg13_lv_nmos w=4u    l=0.13u ng=1
XMT4   vbc  chgb vbcb vdd  sg13_lv_pmos w=8u    l=0.13u ng=1
XMT5   vbsb chg  vbs  vss  sg13_lv_nmos w=4u    l=0.13u ng=1
XMT6   vbs  chgb vbsb vdd  sg13_lv_pmos w=8u    l=0.13u ng=1

.ends lna_bias
