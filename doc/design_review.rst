=====================================
LNA macro: design review of the plan
=====================================

1. Scope
========

The plan of record was reviewed before design work by reading and hand
calculation, with no simulation. Each finding below was worked as a concrete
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
