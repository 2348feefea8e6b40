Wake-up of the whole macro with the sequencer and a -40 dBm tone
* ----------------------------------------------------------------------------
* wakeup.sp
* Wake-up of the whole macro with the sequencer
* ----------------------------------------------------------------------------
.include ../spice/lna_core.spice
.include fixture.spice
.param vdd=1.2 vdig=1.2
.param count=6        $ charge window in clock cycles, 0 to 15
.param tone_v=6.32m   $ EMF of -40 dBm available from 50 ohm
.csparam count={count}
.csparam vdig={vdig}

* ----------------------------------------------------------------------------
* Supplies, clock and controls
* ----------------------------------------------------------------------------
vsup    supply  0       {vdd}
xfeed   supply  vdd     lna_feed
vdig    vdig    0       {vdig}
vclk    clk_src 0       pulse(0 {vdig} 5n 100p 100p 4.9n 10n)
rclk    clk_src clk     50
vrst    rst_src 0       pwl(0 0 20n 0 20.1n {vdig})
rrst    rst_src rst_n   50
ven     en_src  0       pwl(0 0 96n 0 96.1n {vdig})
ren     en_src  en      50

* count bits, most significant first
vcount3 count3  0       {vdig * floor(count / 8)}
vcount2 count2  0       {vdig * (floor(count / 4) - 2 * floor(count / 8))}
vcount1 count1  0       {vdig * (floor(count / 2) - 2 * floor(count / 4))}
vcount0 count0  0       {vdig * (count - 2 * floor(count / 2))}

* ----------------------------------------------------------------------------
* Sequencer through d_cosim
* ----------------------------------------------------------------------------
* A threshold band would pass X to Icarus, and every X edge counts as a posedge,
* so both bridge thresholds sit at vdig/2.
* The sequencer's output delay stays well under one 10 ps step. At the 1 ns
* default each output event fell on the step grid a few zeptoseconds after an
* accepted timepoint, and the step needed to reach it stopped the run.
.model seq_in  adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vdig} out_undef=0 t_rise=100p t_fall=100p input_load=1f)
.model seq     d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lna_seq.vvp"] delay=5p
abridge_in  [clk rst_n en count3 count2 count1 count0] [dclk drst den dc3 dc2 dc1 dc0] seq_in
aseq        [dclk drst den dc3 dc2 dc1 dc0] [dbias dcharge dready] seq
abridge_out [dbias dcharge dready] [bias_en_logic charge_logic ready] seq_out
xdrv    vdig bias_en_logic charge_logic bias_en charge lna_drivers

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
vs      src     0       sin(0 {tone_v} 2.45g)
rs      src     rfin    50
xchoke  rfin    lna_choke
xload   rfout   lna_mixer_load

xdut vdd 0 rfin rfout bias_en charge lna_core

* ----------------------------------------------------------------------------
* Reference current sense
* ----------------------------------------------------------------------------
* A copy of the loop's mirror unit MP1, held at its terminal voltages (vp, vn,
* vdd), reads the loop's 40 uA without a probe inside the macro.
.subckt loop_sense drain gate source
xmp   drain gate source source sg13_lv_pmos w=25.6u l=1u ng=4
.ends loop_sense

erep    rep     0       xdut.vn  0 1
egate   gate    0       xdut.vp  0 1
etop    top     0       vdd      0 1
vrep    repd    rep     0
xrep    repd    gate    top      loop_sense

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
if (count < 0) | (count > 15) | (count ne floor(count))
  echo "error: count must be a whole number from 0 to 15"
  quit 1
end

save v(rfin) v(rfout) v(en) v(bias_en) v(ready) v(charge) v(count3) v(count2) v(count1) v(count0) v(xdut.vg) v(xdut.vc) v(xdut.vs) i(vrep)
tran 10p 1u 0 10p

* Bypass nodes at the release against their final values
meas tran vg_final find v(xdut.vg) at=995n
meas tran vc_final find v(xdut.vc) at=995n
meas tran vs_final find v(xdut.vs) at=995n
if count > 0
  let half = vdig / 2
  meas tran vg_release find v(xdut.vg) when v(charge)=$&half fall=1
  meas tran vc_release find v(xdut.vc) when v(charge)=$&half fall=1
  meas tran vs_release find v(xdut.vs) when v(charge)=$&half fall=1
  let vg_release_error_mv = 1000 * abs(vg_release - vg_final)
  let vc_release_error_mv = 1000 * abs(vc_release - vc_final)
  let vs_release_error_mv = 1000 * abs(vs_release - vs_final)
  print vg_release_error_mv vc_release_error_mv vs_release_error_mv
end

write wakeup.raw v(rfin) v(rfout) v(en) v(bias_en) v(ready) v(charge) v(count3) v(count2) v(count1) v(count0) v(xdut.vg) i(vrep)
.endc
.end
