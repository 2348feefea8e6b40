==============================
LNA macro: design failure notes
==============================

1. Scope
========

Each note gives a failure met while designing, its cause and its fix. Figures
are from schematic simulations at the corner named, in the block designers'
own scratch benches unless a project bench is named.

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
