Release of the bias from park with the default charge window
* ----------------------------------------------------------------------------
* release.sp
* Release from park with the sequencer and a tone
* ----------------------------------------------------------------------------
.param count=6        $ default charge window, clock cycles
.param tone_v=6.32m   $ EMF of -40 dBm available from 50 ohm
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
ven     en_src  0       pwl(0 0 46n 0 46.1n {vdig})
ren     en_src  en      50

vcount3 count3  0       {vdig * floor(count / 8)}
vcount2 count2  0       {vdig * (floor(count / 4) - 2 * floor(count / 8))}
vcount1 count1  0       {vdig * (floor(count / 2) - 2 * floor(count / 4))}
vcount0 count0  0       {vdig * (count - 2 * floor(count / 2))}

* ----------------------------------------------------------------------------
* Sequencer through d_cosim
* ----------------------------------------------------------------------------
* Both bridge thresholds sit at vdig/2 and the output delay stays under one
* step, as in the wake-up bench.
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
* Analysis
* ----------------------------------------------------------------------------
.control
save v(rfin) v(rfout) v(bias_en) v(charge) v(ready)
tran 10p 400n 0 10p
write release.raw v(rfin) v(rfout) v(bias_en) v(charge) v(ready)
.endc
.end
