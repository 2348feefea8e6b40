=====================================
LNA macro: design review of the plan
=====================================

1. Scope
========

The plan of record was reviewed before design work by reading and hand
calculation, with no simulation. Section 3 gives the review of the first cut
and the second review of the plan, which read the first cut's netlists,
benches and measurement scripts and ran its decks at the corners, the
crossings and the mismatch samples. Each finding below was worked as a concrete
failing case at the worst corner. The plan was then fixed, and each fix is held
by the test or run named in the last column. A finding whose test is not built
yet is listed in ``signoff/pending``.

2. Findings
===========

The table gives each finding with its failing case, severity, fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The start-up injector sees the parked zero-current state in power-down
       and fights a park switch, drawing about 15 uA at ff, 85 C, 1.32 V
       against the 5 uA power-down limit.
     - high
     - ``lna_bias`` brings out the injector gate ``vst`` and ``lna_sw`` parks
       it off. The injector must carry under 1 % of iref once the loop runs.
     - Rows ``pd_current`` (ff, 85 C), ``startup_off`` at every corner, and
       the planted start-up fault.
   * - 2
     - bias_en and charge rose together, so at ss, -20 C only 20 of the 60 ns
       window remained after start-up. The replica alone charges 2.5 pF in
       42 ns, and NMOS shorts cannot pass vc or sg near 1 V at 1.08 V.
     - high
     - The sequencer waits 4 cycles before charge. Boost legs of about 200 uA
       run while charge is high. The shorts are transmission gates sized at
       ss, -20 C, 1.08 V. The window is sized by C dV / I with a factor of two.
     - Row ``wakeup`` at ss, -20 C. The bench prints ``t_bias_ns`` and the
       bypass node voltages at release.
   * - 3
     - ready rose 90 ns after en against a 150 ns budget to 1 dB, and count
       was not latched, so a lowered count could run the counter to wrap.
     - medium
     - ready follows a settle count of 4 cycles after charge falls, and count
       is latched when bias_en rises.
     - Project row ``ready_error`` (at most 1 dB). The sequencer testbench
       cases for count 0, count 15 and en falling during charge are pending.
   * - 4
     - A dead or never-parked circuit passes wake-up with a flat envelope, a
       per-cycle peak envelope is 3 dB off while rfout drifts, an en edge on
       the clock edge is a race, and power reads near 0 mW when unbiased.
     - medium
     - Envelope by I/Q over whole carrier cycles with the drift fitted out,
       last exit from the 1 dB band, a 20 dB asleep check and a 9 dB final
       gain check. Bridge outputs low while undefined, rst_n low from 0, en
       1 ns after a clock edge. The power bench fails an unbiased CG branch.
     - tcltest cases ``envelope-step`` and ``envelope-flat``. Rows ``wakeup``
       and ``power``.
   * - 5
     - A supply ramp never tests release from park, a current floor read in
       an injector-fed leg passes a dead loop, and nothing checks that the
       injector turns off.
     - medium
     - The startup bench runs a cold ramp and a park release, reads iref in
       the replica leg, and prints its error against the operating point and
       the injector share.
     - Rows ``startup``, ``startup_point`` and ``startup_off`` at every
       corner, and the planted start-up fault.
   * - 6
     - With gm RL fixed, I RL grows when hot. At ss, 85 C, 1.08 V out1 sits
       near 0.41 V and the CG and cascode leave saturation.
     - medium
     - Headroom is set at ss, 85 C, 1.08 V. RL is 350 ohm, the cascode gate
       comes from a cascode replica over an rppd (Rc), and the vbn replica
       holds its drain at the CG drain level through a cascode unit.
     - Project rows ``s11_hot_slow``, ``gain_2g6_hot_slow`` and
       ``nf_hot_slow``.
   * - 7
     - At ss, -20 C the follower VGS is about 0.71 V, so with sg at 0.9 V the
       sink keeps only 40 mV above its Vdsat and the follower loses 2.9 dB.
     - medium
     - vbf comes from a replica follower on a replica sink, so sg sits near
       1.0 V. The sink is long-channel with VDS of 0.2 V or more at ss, -20 C.
     - Gain rows at ss, -20 C. The gain bench prints the sink VDS.
   * - 8
     - Follower and sink noise referred through the source-to-sg gain add
       0.35 to F, not 0.12, leaving almost no NF margin after extraction.
     - medium
     - Follower at about 2.4 mA (gm near 24 mS) with a low-gm long-channel
       sink.
     - Rows ``nf`` at every corner, ``nf_typical`` (stretch) and
       ``nf_hot_slow``.
   * - 9
     - The sink gate was fed straight from a 3 kohm reference, so reference
       noise reached the output and the sink Cgd fed rfout back into vbs.
     - medium
     - R_iso and a MIM bypass on the sink gate ``vs`` inside ``lna_sf``,
       parked and shorted by ``lna_sw`` like ``vg`` and ``vc``.
     - Rows ``nf`` and the gain rows at every corner.
   * - 10
     - out1 carries about 100 fF, not 67 fF, which puts its pole near 4.6 GHz
       and leaves about 10.4 dB of gain at 2.6 GHz at ss once extracted.
     - low
     - out1 is budgeted at 110 fF plus extraction, and the cascode and
       follower are sized against it.
     - Row ``gain_2g6`` at ss, -20 C on the schematic, and again once
       extracted (pending until the layout exists).

3. Findings on the first cut and the plan's second revision
===========================================================

The table gives each finding of the first cut's review (1 to 9) and of the
second review of the plan (11 to 15), and a later finding on the power-down
current (16), with its failing case, severity, fix and cover. Finding 10 of
the first table is carried as finding 1 here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gain at 2.6 GHz 9.65 dB at ss, -20 C, 9.80 dB at the hot slow
       crossing and 9.85 dB on one mismatch sample, against 9 dB extracted.
     - high
     - The CG and cascode were widened (CG 240 um in 120 fingers, cascode
       120 um) for higher gm/Id, and the loop was cascoded so that gm holds
       over process.
     - Rows ``gain_2g6``, ``gain_2g6_hot_slow``, ``gain_2g6_fast_low`` and
       the mismatch rows, on the extracted core.
   * - 2
     - Gain at 2.6 GHz spans 1.8 dB over 10 mismatch samples, because the
       loop pair and the vbn replica are 2 um by 0.13 um.
     - high
     - The loop pair (MN1 8 um, MN2 32 um) and the replica (16 um) are
       wider, in one common-centroid array with dummies, and the PMOS
       mirrors are 1 um long.
     - Mismatch rows at tt, and ``make mismatch`` (50 samples, recorded in
       ``doc/mismatch.rst``).
   * - 3
     - gm + gmb of the CG device is 15.8 to 25.1 mS over the corners, so the
       loop does not hold gm against transistor process.
     - high
     - The loop pair runs with cascodes on a gate leg of its own (vbl), so
       its two devices see equal VDS, and the replica is a stack in the CG
       device's finger geometry.
     - The gain bench's ``gin_ms`` and rows ``gin``, ``gin_fast_low`` and
       ``gin_slow_high`` (17 to 23 mS).
   * - 4
     - At ff, 85 C the cascode has VDS 0.18 V against Vdsat 0.26 V, because
       vc does not follow out1 as I RL grows.
     - medium
     - The CG runs at higher gm/Id (finding 11), and vbc comes from a
       cascode replica over an rppd that tracks I RL.
     - ``make headroom`` (``doc/headroom.rst``), and the rows at
       ff_85C_1v32 with vdd = vdig = 1.08.
   * - 5
     - A second wake-up after a power-down from the awake state stopped
       with 'Timestep too small' at every corner.
     - high
     - The delays of the sequencer and its bridges were cut well under the
       10 ps time step, so that no output event lands just after an
       accepted time point (failure note 6.5).
     - The ``dutycycle`` bench and its rows ``wakeup_second`` and
       ``gain_second``.
   * - 6
     - With charge high the gain sat about 5 dB low, so the wake-up took
       80, 110 and 200 ns for count 0, 6 and 15 at ss, -20 C.
     - medium
     - The vbf-to-sg gate was removed (finding 12) and the start-up wait
       set by the loop's settling.
     - Rows ``wakeup``, ``wakeup_count_0`` and ``wakeup_count_15``, and
       ``charge_step``.
   * - 7
     - Follower and sink make 22 % of the output noise, and NF is 4.53 dB
       at tt and 5.69 dB at the hot slow crossing.
     - medium
     - The sink runs at low gm/Id. The share is still near 20 %; the
       attempts are in ``doc/attempts.rst``.
     - Rows ``nf``, ``nf_hot_slow`` and ``nf_typical`` (stretch).
   * - 8
     - vbf is set by a PMOS in triode, so sg and rfout follow vdd one for
       one.
     - low
     - Kept: the follower's replica sink alone sets the current, and the
       mixer input is AC coupled. The datasheet states the DC level.
     - Gain rows at 1.08, 1.2 and 1.32 V.
   * - 9
     - The plan's MIM area, gain budget, gm spread and charge margin did
       not match the first cut.
     - low
     - Taken into the plan's second revision with the first cut's figures.
     - This table.
   * - 11
     - At ff, 85 C, 1.08 V the cascode has VDS 0.19 V against Vdsat
       0.245 V, and no s11, nf or gin row looked at that crossing.
     - high
     - The CG runs at higher gm/Id with wider devices, so that
       I RL <= 1.08 V - 2 (Vdsat + 30 mV) holds there.
     - Rows at ff_85C_1v32 with vdd = vdig = 1.08, and ``make headroom``,
       which fails on a margin under 30 mV.
   * - 12
     - The vbf-to-sg gate shorts the signal node while charge is high, and
       the start-up wait ended before the loop ran.
     - high
     - The gate was removed from lna_sw, and the start-up wait is 5 cycles.
     - ``charge_step`` (at most 1 dB), ``charge_margin`` (at least 10 ns)
       and the wake-up rows at count 0, 6 and 15.
   * - 13
     - The plan's noise shares summed device totals with their parts.
     - high
     - The shares were recomputed in the plan.
     - The known-answer case in ``tests/noise_pad.test``: a matched pad of
       kit rppd resistors whose NF equals its loss at 290 K within 0.1 dB,
       at 27 C and 85 C.
   * - 14
     - A diode replica runs at VDS = VGS, not at the CG device's VDS.
     - medium
     - vbn comes from a replica under a cascode gated by vbc, in the CG
       device's finger geometry.
     - The density ratio of ``make headroom`` (within 5 %), and rows
       ``gin_slow_high`` and ``gin_fast_low``.
   * - 15
     - The model's NF and wake-up time would be typed constants.
     - medium
     - Belongs to the model, which is not built yet.
     - Listed in ``signoff/pending`` (``model_bench``).
   * - 16
     - clk running in power-down makes the sequencer draw about 40 uA from
       vdig at ff, 85 C, 1.32 V.
     - high
     - clk is stopped in power-down, and the row reads vdd alone.
     - No bench (failure note 6.8).
