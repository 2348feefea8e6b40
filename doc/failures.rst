===============================
LNA macro: design failure notes
===============================

1. Scope
========

Each note gives a failure met while designing, its cause and its fix. Figures
are from schematic simulations at the corner named, in block-level test decks
that are not part of the project, unless a project bench is named.

2. Input stage
==============

2.1 CG current 20 % low behind a diode replica
   A plain diode replica sits at VDS = VGS, about 0.55 V, while the CG device
   runs at 0.24 to 0.36 V. At L = 0.13 um gm/gds is only about 13, so the CG
   drew 1.26 mA instead of 1.5 mA at tt. Fixed by holding the replica's drain
   at the CG drain level through one cascode unit gated at vbc; the CG then
   draws 1.48 mA with gm + gmb of 20.1 mS.

2.2 Cascode gate too low
   A first vbc of 0.85 V left the CG drain at 0.24 V and 1.10 mA. Fixed by
   choosing vbc for equal margin above Vdsat on the CG and the cascode
   (0.94 to 1.02 V over the corners).

2.3 Stage gain short of its 16 dB target at 2.6 GHz
   The out1 pole near 4.7 GHz and the finite 2.5 pF gate bypass cost 1.6 dB,
   leaving 14.8 dB from rfin to out1 at tt. Raising RL above 350 ohm breaks
   headroom at ss, 85 C, 1.08 V, so RL stays. The whole-chain gain still
   clears the 9 dB limit of the specification.

3. Follower buffer
==================

3.1 Follower loaded out1 with 106 fF
   The first follower unit (4 um fingers, 192 um in all) put 106 fF on out1
   against a 45 fF budget, because its gate-drain overlap alone is 0.39 fF per
   um. Fixed by halving the unit to 2 um at 50 uA (96 um in all), which gives
   63 fF and 0.15 dB more gain at the cost of gm (21 mS instead of 24 mS).

3.2 Sink gm/Id under 14
   The 5 um by 0.5 um sink unit gives gm/Id of 8.6 to 11.6. A wider unit
   reaches 14 but costs 0.35 dB of gain, more sink noise and twice the
   capacitance on rfout. Not changed. What headroom needs is a sink VDS of
   0.25 V or more, which the replica follower holds.

3.3 sg bias resistor against settling
   An sg time constant of 5 ns needs Rb near 4 kohm, which loads out1 by
   0.6 dB and doubles its noise. Rb is 9 kohm (9.4 to 13.8 ns). The gain moves
   only 0.017 dB for 20 mV on sg, so the slower tail is harmless.

3.4 Sink gate filter slower than estimated
   The vs time constant came out at 12 to 15 ns against a hand estimate near
   10 ns, because the sink gate (0.73 pF) and the reference diode (2 kohm)
   were left out of the estimate. R_iso was cut to 1.5 kohm.

3.5 Follower loss 2.3 to 2.8 dB
   The Cc divider, body effect and the gds of both devices give 0.3 to 0.7 dB
   more loss than the 2 dB budget. It is inherent to this follower and is
   carried in the gain budget.

3.6 Follower noise above budget
   Follower and sink noise is about 125 ohm referred to out1 against about
   80 ohm in the budget, mostly the follower's induced gate noise, which the
   budget left out. Only more follower current would lower it.

4. Bias and switches
====================

4.1 Loop current off target
   A first Rb of 2.38 kohm ran the beta-multiplier at 39 uA per branch. Rb was
   set by simulation to 3.46 kohm, which gives the CG device gm + gmb of
   20.7 mS at tt.

4.2 CG drain low at the hot slow crossing
   With Rc at 5.2 to 6.2 kohm the CG drain sat at 0.22 to 0.25 V at ss, 85 C,
   1.08 V, partly because the PMOS of the vbc leg is near triode there. Rc was
   raised to 7.8 kohm.

4.3 No room for a current source on vbf
   A PMOS current source feeding vbf near 1.0 V has about 80 mV at ss,
   -20 C, and a current source over the replica sink leaves the node
   undefined. The top PMOS is made wide enough to run in triode, so the
   replica sink alone sets the current.

4.4 Slow loop start with the injector source on vn
   The injector's gate drive collapsed as vn rose and the loop took 72 ns at
   ss, -20 C. Its source was moved to vss, which brought the start to 15 ns.

4.5 No start-up from park
   Inside lna_bias a parked loop and a dead loop look the same, so a pull-up
   alone was either too slow at ss or fought the park switch at ff. A 20 fF
   MIM kick from the internal enable to vst in lna_sw starts the loop at
   release, and a weak pull-up (0.15 um by 40 um) leaves the running point as
   the only DC solution. The pull-up costs 0.18 uA in power-down at ff, 85 C.

4.6 Boost mirror off its intended current
   A boost mirror gate made from a plain vn copy had the wrong drain voltage
   and gave 84 % of the intended boost, leaving vc 40 mV low at the end of the
   charge window at ss, -20 C. The vpb generator was made a 4x copy of the
   wide multiplier device with Rb / 4.

4.7 Reference spikes at release
   Boost diodes switched in parallel with the main legs turned off after
   their PMOS at release, putting 76 to 132 mV spikes on the references. Each
   boost leg was made a separate 4x copy of its reference, joined to it
   through a transmission gate.

4.8 vc needs most of the charge window at ss, -20 C
   vc comes within 3 mV of final 54 ns into the 60 ns window, because the
   boost mirror gate (about 2 pF of PMOS gate) takes about 15 ns to come
   down. Not fixed in this cut. A faster boost mirror was tried and reverted
   because its turn-off kicked vn.

5. Bias loop, second cut
========================

5.1 Newton fails on the operating point of the cascoded loop
   With the loop pair cascoded, ngspice's Newton iteration, gmin stepping and
   source stepping fail at tt and ss, and ngspice falls back to its transient
   operating point. That point is the running bias in the AC benches, but it
   takes every source at its time-0 value, so the start-up bench, whose enable
   was low at time 0, read its reference at the dead state. The start-up
   bench now holds enable high at time 0 and parks the bias from 300 to
   500 ns. Nodesets did not make Newton converge at ss.

5.2 The loop waited for the cascode bypass
   The loop's cascodes first took their gate from vbc, which carries the
   2.5 pF bypass of the CG cascode, so after a release the loop took about
   180 ns at ss to settle. The loop now has a cascode gate leg of its own
   (vbl), and the reference settles within 5 % in 16 to 34 ns.

5.3 The weak pull-up loaded the start-up kick
   A diode-connected pull-up (gate on vst) put about 60 fF of gate on vst,
   so the power-up kick reached only 0.42 V at ss and the loop rested
   starved at 3 uA after a release. The pull-up gate moved to vbl, and the
   detector with it, which also ends the injection as soon as the loop runs.

5.4 The charge window disturbed settled references
   With an 80 ns start-up wait, the bypasses had settled through their
   resistors before the charge window opened, and the boost legs, starting
   from 0 V, pulled vbc and vbs down when they joined, so the wake-up took
   140 ns at ss with count 15. The start-up wait is now 5 cycles, which
   leaves at least 18 ns after the reference comes within 10 % of final.

6. Benches and sequencer
========================

6.1 Sequencer counted twice as fast in d_cosim
   With a threshold band in the bridge from analog to digital, each clock
   edge passed through X, and Icarus counts 0 to X and X to 1 as two rising
   edges, so every wait and the charge window were halved. Both bridge
   thresholds now sit at vdig / 2.

6.2 count bits reversed
   d_cosim maps a vector port most significant bit first, so the first
   wake-up bench latched count 3 instead of 6. The bench now lists count3 to
   count0.

6.3 Transients ran twice
   A deck with a .tran line and a run command in its control block runs the
   analysis twice in batch mode. The second pass restarted Icarus ("This VVP
   simulation has already run") and turned a .meas param into a failed
   measure. Each transient is now given once, in the control block.

6.4 A dead loop voided every start-up figure
   The settling-time measure failed when the loop never started, and the
   reference current figures that followed it were voided with it. The
   settling time is now found by a backward scan that reads as the whole run
   when the loop never settles, so a dead loop fails the rows instead.

6.5 Second wake-up stopped on the time step
   A wake-up after a power-down from the awake state stopped with 'Timestep
   too small' about 1 ns after the second rise of charge. With bridge and
   d_cosim delays near the 10 ps step, an output event could fall a few
   zeptoseconds after an accepted time point. The delays were cut to 5 to
   10 ps against a 100 ps bridge edge, and the duty-cycle bench now runs the
   second wake at every corner.

6.6 The sleep current of the duty-cycle bench had not settled
   After the power-down the supply current decays for about 100 ns (0.31 uA
   40 ns into the sleep, 0.17 uA at 100 ns, at tt), so a 100 ns sleep read a
   current still moving by 13 % between the halves of its window, and the
   measurement refused it. The sleep is now 300 ns.

6.7 No operating point on the schematic at one passive crossing
   At slow transistors with best-case passives (ss, -20 C, 1.08 V) the gain
   bench's operating point fails on the schematic: Newton, gmin stepping,
   source stepping and the transient operating point all stop, the last
   with 'timestep too small' and NaN at the supply feed. The extracted core
   converges at the same case. The cause is not isolated and the case stays
   open in the pending list.

6.8 Power-down current over the limit with clk running
   The sequencer has no clock gate, so its 17 sg13g2_dfrbpq_1 flip-flops
   toggle inside on every edge of clk. Mapped onto the kit's standard cells
   and simulated on transistors, in a deck that is not part of the project,
   at ff_85C_1v32 with clk at 100 MHz and en low, it drew about 40 uA from
   vdig, and the macro 40.9 uA against the 5 uA limit. The Liberty clock-pin
   energy gives 38 to 42 uA. With clk held from the second edge after en
   fell, it leaked 0.67 uA after a wake-up, and the macro about 1.27 uA. The
   pdcurrent bench has no sequencer. It holds bias_en and charge low through
   the kit buffers on vdig and reads the vdd source alone, and the benches
   that run the sequencer do so through d_cosim, whose logic draws no supply
   current. The datasheet now requires clk stopped in power-down and states
   that its figure is that of vdd alone.

7. Layout and extraction
========================

7.1 The start-up kick lost to the wiring of vst
   In the first drawn bias, vst ran from the injector in the middle of the
   bottom row to the pull-up at the left of the third, beside vp, chgb and
   vbl, and carried 49 fF of wire against the 20 fF kick. At ss, -20 C the
   kick reached only 0.32 V, and after a release from park the loop rested
   at 1.7 uA instead of 31 uA, so the function bench read no gain. The
   injector and detector moved to the left end of the bottom row (22 fF on
   vst), and the kick grew to 60 fF. The loop now starts at every corner.

7.2 Transients six times slower on the extracted netlist
   Magic gives every finger a device of its own, so the CG stage became
   180 PSP instances and a 1 us wake-up run took about an hour.
   ``scripts/merge_fingers.py`` writes fingers of equal geometry as one
   device with m, which simulates exactly as the fingers do (the gain bench
   agrees to five digits). Writing them as one device with ng instead gave
   1.1 dB more gain at 2.45 GHz, because the kit's model then gives the CG
   source about 45 fF less junction capacitance, so it is not used.

7.3 The boost mirror gate took 45 ns to fall
   On the extracted core at ss, -20 C, the wake-up took 135 ns with count 6
   and 128 ns with count 15. The boost mirror gate vpb carried 3.5 pF of
   1 um long PMOS gate and was driven by one loop current, so it took about
   45 ns to come down after chg rose. Until then the boost legs were off, and
   the joins pulled vbn, vbc and vbs toward the boost nodes' idle levels.
   The boost mirror was made 0.5 um long at the same W/L (a quarter of the
   gate), and the gates from vn to the boost copy were made four times
   wider. The wake-up is now 99 ns with count 6 and with count 15.

8. Model
========

8.1 A 2 dB gain dip in the model's wake-up table
   The release of charge kicks a DC step into rfin and rfout that the
   two-cycle I/Q window of the tone cannot take out, so the one window that
   holds the step read about 2 dB low, and the model's wake-up time could
   end on that window instead of on the settled envelope. The model bench
   now passes the window gains through a median of three before it writes
   the wake-up table.

8.2 The release run read as a wake-up at 0.2 ns
   Run in a copy without ``build/rtl``, the release deck's d_cosim had no
   sequencer image and left bias_en undefined instead of failing, so the
   bench found the bias_en edge at 0.19 ns and stopped on a window outside
   the record. The bench now fails first when ``build/rtl/lna_seq.vvp`` is
   missing.
