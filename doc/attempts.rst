======================================
LNA macro: attempts at missed targets
======================================

1. Scope
========

The budget table of "Architecture of the duty-cycled wideband LNA macro"
(second revision, section 4) sets targets that the schematic must reach before
drawing. This page keeps each attempt at a target that was missed at some
point, with what was changed and the figure it gave, and says which targets
are still missed. Figures are from ``signoff sim`` runs of the project's
benches at the corner named, on the extracted lna_cg, lna_bias and lna_sw and
the schematic lna_sf, unless the section says otherwise.

2. Follower and sink noise share
================================

The target is 12 % or less of the circuit's output noise at tt and 2.45 GHz.
The shares were read from the output noise contributions of ngspice's .noise
in scratch copies of the noise bench on the schematic; no project bench
prints them. The target is still missed. The noise figure itself meets its
own target (the row ``nf_typical`` reads 4.40 dB extracted against a stretch
of 4.5 dB).

The table gives each attempt.

=======  =================================================  ===========
Attempt  Change                                             Share
=======  =================================================  ===========
0        second cut: sink 7.5 um by 2 um fingers            about 20 %
1        sink fingers 1 um long                             20.6 %
2        sink 360 um by 2 um in all                         19.9 %
3        follower at twice the width and current            higher than
                                                            attempt 0
=======  =================================================  ===========

The follower's induced gate noise and the sink's channel noise scale
together with the follower current, so the share moves little with either
device alone. Attempt 3's figure was not kept, and the change was reverted
because it also cost gain.

3. Wake-up at ss, -20 C
=======================

The targets are 100 ns or less with the default count, no longer than with
count 0, and count 15 within 20 ns of the default. The project row on count
15 asks for 120 ns or less. The table gives each attempt, from the wakeup
bench at ss_m20C_1v08 on the extracted core.

=======  ====================================  =====  =====  =====  =====
Attempt  Change                                0      3      6      15
=======  ====================================  =====  =====  =====  =====
1        start-up wait 7 cycles                107.2  --     152.9  --
2        start-up wait 5 cycles                107.2  126.8  135.0  128.4
3        boost mirror 0.5 um long, vn gates    --     --     99.1   99.1
         to the boost copy 4 times wider
=======  ====================================  =====  =====  =====  =====

Columns give the wake-up time in ns for each count; attempt 1 also ran count
2 (132.5 ns) and count 4 (148.0 ns). Count 0 meets the 120 ns row in every
attempt, but with the 5-cycle wait ready then rises 1.58 dB from the final
gain, against the 1 dB of the ``ready_error`` row, so the default count stays
6. In the run of attempt 3 count 0 took 107.2 ns, so the default count is also
no longer than count 0. Attempt 3 meets
every wake-up target and is the design.

4. Gain spread over mismatch samples
====================================

The target is a spread of 0.6 dB or less in the gain at 2.6 GHz over the 10
mismatch samples at tt. It is still missed: the run of the extracted core
gives 10.29 to 12.16 dB (1.87 dB), and ``make mismatch`` gives a standard
deviation of 0.594 dB over 50 samples on the schematic (``doc/mismatch.rst``).

The kit's threshold mismatch is 3.9 mV um for the thin NMOS. The loop pair
(MN1 8 um and MN2 32 um, both 0.13 um long) then differs by about 4.3 mV
(one sigma), which adds to the 60 mV across RB and moves the loop current by
about 7 %. The replica (16 um) against the CG device adds about 2.8 mV, or
3.6 % of the CG current. Together they account for about 0.55 dB of gain, close
to the 0.594 dB simulated. The spread would need both terms cut by three,
which takes nine times the area of the loop pair and of the replica at the CG
device's current density, and with it nine times their current.

The table gives each attempt. Attempts 1 to 3 changed only the loop, in a
copy of the schematic, and ran ``signoff sim signoff/lna.toml gain --schematic
--corner tt_27C_1v20 --samples 50``; none changed gin at tt by more than
0.04 mS, so RB needed no trim.

=======  ==============================================  =====  =========
Attempt  Change                                          Sigma  Spread of
                                                                first 10
=======  ==============================================  =====  =========
0        second cut: loop pair 8 um and 32 um, replica   0.594  0.96
         16 um, common-centroid array
1        K = 16 (MN2 128 um), RB 20 um long              0.438  0.97
2        loop pair, its cascodes and MP1, MP2 at four    0.481  0.89
         times the width and current, RB / 4
3        attempts 1 and 2 together                       0.396  0.99
=======  ==============================================  =====  =========

Sigma and spread are of the gain at 2.6 GHz in dB. Attempt 1 costs no power
and is the candidate for the next cut of the bias, but none reaches the
target, whose remaining part is the replica against the CG device, so the
drawn bias keeps attempt 0 until the start-up and the layout of the larger
array are redone.
