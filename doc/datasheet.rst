=============================================================
oka-wake-lna: duty-cycled wideband LNA macro on IHP SG13G2
=============================================================

1. Description
==============

The macro is a low-noise amplifier for 1.0 to 2.6 GHz that wakes from
power-down within about 100 ns, so that a body-worn receiver can sleep between
packets. The input is the source of a cascoded common-gate (CG) device, whose
gm + gmb is the 50 ohm match, so no tuned input network is needed. A
constant-gm beta-multiplier holds that gm to the inverse of an rppd resistor
over process and temperature, and the load is rppd too, so the gain is a
resistor ratio. A source follower drives the 150 fF gate of the mixer. A
switch set parks every bias node in power-down, and a synchronous sequencer
wakes the macro through a fast-charge window that sets the bias bypass
capacitors to their final voltages.

The core uses sg13_lv devices on a 1.2 V analog supply (vdd). The sequencer
and the two kit buffers that drive the core run on the digital rail (vdig).
The 20 nH input choke is off the core.

::

               vdd                                        vdd
                |                                          |
   rfin --+--[lna_cg: CG, cascode, RL]-- out1 --[lna_sf: Cc, follower, sink]-- rfout --| mixer gate
          |        ^ vbn/vg  vbc/vc                      ^ vbs/vs  vbf/sg
     20 nH choke   |                                     |
     (off core)  [lna_bias: beta-multiplier, start-up, replica, references, boost legs]
                   ^ park and short
                 [lna_sw: power-down and fast-charge switches] <-- bias_en, charge (kit buffers on vdig)
                   ^
                 [lna_seq: wake-up sequencer] <-- clk, rst_n, en, count[3:0]  --> ready

2. Pins
=======

The macro's pins are listed below. bias_en and charge pass from the
sequencer to the core inside the macro.

==========  =========  ======  ====================================================
Pin         Direction  Domain  Function
==========  =========  ======  ====================================================
vdd         supply             analog supply, 1.2 V
vdig        supply             digital supply of the sequencer and the buffers
vss         ground             common ground
rfin        input      vdd     RF input, source of the CG device, DC ground through the choke
rfout       output     vdd     RF output to the mixer gate
clk         input      vdig    radio clock, 100 MHz, stopped in power-down (section 4)
rst_n       input      vdig    reset, asserted low asynchronously, released on clk
en          input      vdig    wake-up request, synchronous to clk
count[3:0]  input      vdig    length of the charge window in clock cycles, 0 to 15
ready       output     vdig    asserted once the gain has settled
==========  =========  ======  ====================================================

3. Operating conditions
=======================

Every figure of this datasheet holds over the conditions below. The corners
are tt_27C_1v20, ss_m20C_1v08 (slow transistors, worst-case rppd, MIM and HBT)
and ff_85C_1v32 (fast, best case), each with vdig equal to vdd.

============================  ======  =======  ======  ======
Condition                     Least   Typical  Most    Unit
============================  ======  =======  ======  ======
vdd, vdig                     1.08    1.2      1.32    V
Temperature                   -20     27       85      C
Clock                                 100              MHz
Source impedance                      50               ohm
Mixer gate load (cap_cmim)            150              fF
Input choke                           20               nH
============================  ======  =======  ======  ======

The choke is modelled as 20 nH in series with 1 ohm, shunted by 3.18 kohm
(Q of 10 at 2.45 GHz). The analog supply reaches vdd through 0.5 ohm and
0.5 nH.

4. Operation
============

Enabled, the CG device runs at about 1.3 mA and the macro draws about 4.2 mA
from vdd at typical. In power-down every branch is cut by parking its gates,
the load pulls out1 to vdd, and the input stays at DC ground through the
choke.

The sequencer registers en on the rising edge of clk. The table gives the
sequence in clock edges from the first edge that sees en high. An edge that
sees en low clears bias_en, charge and ready and ends any sequence, whatever
its state. clk must run while en is high and until the first edge that sees
en low, and is then stopped until en rises again. With clk running in
power-down the sequencer's flip-flops draw clock current, and the power-down
current then fails the specification's 5 uA limit. count is latched on the
first edge, so a change during a sequence takes effect at the next one.

==========================  ======================  ==================================
Event                       Edge                    At count 6
==========================  ======================  ==================================
bias_en asserted            1                       1
charge asserted             6 (count above 0)       6
charge released             6 + count               12
ready asserted              10 + count              16 (159 ns after the rise of en)
==========================  ======================  ==================================

The five-cycle start-up wait ends at least one cycle after the loop's
reference current is within 10 % of final (the charge margin is 39 ns at
ss_m20C_1v08). Count 6 is the default, as the shortest window that sets every
bypass node at ss_m20C_1v08.

5. Electrical characteristics
=============================

The table gives every row of the specification and of the project with its
limit, its typical value and its worst value over the corners, crossings and
mismatch samples, and where the worst occurs. It is generated from the
``spec/values.csv`` of the run ``signoff run signoff/lna.toml`` (``make
signoff``) on the design of this commit. "Extracted" rows simulate the
extracted lna_cg, lna_bias and lna_sw, with fingers merged, and the schematic
of lna_sf, which is not drawn; signoff labels such a mixed netlist
"schematic". "Model" rows come from the real-number model with the
parameters of that corner's block runs. The noise figure is from .noise at the
operating point of the awake macro, referred to a noiseless 50 ohm source at
290 K. The power-down current is that of vdd alone, with clk stopped. The
leakage of the sequencer and buffers on vdig is not included.

.. include:: characteristics.rst

The curves below are from the same run, at the three corners.

.. figure:: curve_s11.png

   S11 from 0.5 to 3 GHz, extracted (sparam bench of ``make signoff``).

.. figure:: curve_gain.png

   Voltage gain from the input pin to the mixer load, extracted (gain bench
   of ``make signoff``).

.. figure:: curve_nf.png

   Noise figure at 290 K, extracted (noise bench of ``make signoff``).

6. Wake-up
==========

The envelope below shows a wake-up at ss_m20C_1v08 with the default count and
a -40 dBm tone at 2.45 GHz, with the sequencer through d_cosim (wakeup bench
of ``make signoff``, extracted).

.. figure:: curve_wakeup.png

   Output tone and the control signals during a wake-up at ss_m20C_1v08,
   extracted.

The wake-up time is the time from the rise of en to the last exit of the
output tone from the 1 dB band around its final level. The table gives it
against count at ss_m20C_1v08 (1.08 V, -20 C), extracted, from the run
``signoff sim signoff/lna.toml wakeup --corner ss_m20C_1v08 --at
count=0,3,6,9,12,15``.

=====  ================  ===============  ====================
Count  Wake-up (ns)      ready (ns)       Gain error at ready
=====  ================  ===============  ====================
0      107.2             99.1             1.59 dB
3      112.9             129.1            0.51 dB
6      99.1              159.1            0.10 dB
9      99.1              189.1            0.06 dB
12     99.1              219.1            0.05 dB
15     99.1              249.1            0.05 dB
=====  ================  ===============  ====================

Note that with count 0 at this corner ready rises 1.6 dB before the gain has
settled, because the bypasses then settle through their isolation resistors
alone. A count below 6 is therefore not recommended. With count 3 the window
ends before the cascode gate is set (165 mV short at the release), which
lengthens the wake-up by the release transient.

7. Supply power and power-down current
======================================

The table gives the supply power (awake, averaged over the last 0.5 us) and
the power-down current at each corner, extracted, from the runs ``signoff sim
signoff/lna.toml power --corner C`` and ``signoff sim signoff/lna.toml
pdcurrent --corner C``. The power-down current is that of vdd alone, with
clk stopped. The leakage of the sequencer and buffers on vdig is not
included. The constant-gm loop raises every current at fast and hot, because
it holds gm and not the current. The specification bounds the power at
typical and the power-down current at ff_85C_1v32.

=============  ==========  ============  =====================
Corner         Power (mW)  CG current    Power-down current
=============  ==========  ============  =====================
tt_27C_1v20    5.01        1.26 mA       0.13 uA
ss_m20C_1v08   3.24        0.92 mA       0.06 uA
ff_85C_1v32    7.44        1.69 mA       0.58 uA
=============  ==========  ============  =====================

8. Mismatch
===========

The table gives the statistics of 50 fixed-seed mismatch samples at
tt_27C_1v20, on the schematic, from ``make mismatch``, which ran
``signoff sim signoff/lna.toml gain sparam --schematic --corner tt_27C_1v20
--samples 50``.

===========  ==========  =======  =====  =======  ========  ====
Figure       Limit       Mean     Sigma  Least    Greatest  Unit
===========  ==========  =======  =====  =======  ========  ====
gain_2g6_db  at least 9  12.207   0.594  10.767   13.468    dB
s11_max_db   at most -8  -16.492  0.623  -17.149  -14.549   dB
===========  ==========  =======  =====  =======  ========  ====

The 10 samples that CI runs on the extracted core are in the mismatch rows of
section 5.

9. Real-number model
====================

``model/lna_model.sv`` models the macro from rfin to rfout as
y = s(t) (a1 x + a3 x^3), where x is the voltage at the input pin and s(t) is
the share of the final gain at a time t after bias_en rises, zero in
power-down. Its noise figure is F = 1 + en^2 / (4 k T0 Rs), with en the
input-referred noise EMF in series with the 50 ohm source, and its IIP3 is
the available power at which the amplitude is (4/3 abs(a1/a3))^0.5.

The model bench takes every parameter from simulations at the corner: a1 and
en from the chain's .ac and .noise at 2.45 GHz on the extracted core, the
ratio a3/a1 from a five-level compression transient on the schematic (-30 to
-10 dBm available, fundamental by I/Q over whole cycles), and s(t) from a
release of the bias from park with the sequencer and the default count, as the
pin-to-load tone gain of each two-cycle window. It then runs the model with
the sequencer in Icarus and measures its tone gain and wake-up time as the
transistor benches do. The table gives the parameters and the model's figures
at each corner, from the model bench of ``make signoff`` (its
``lna_model.par`` and printed figures for each corner).

=============  ======  =========  ============  =======  ==========  ============
Corner         a1      a3 (V^-2)  en (nV/rtHz)  NF (dB)  IIP3 (dBm)  Wake-up (ns)
=============  ======  =========  ============  =======  ==========  ============
tt_27C_1v20    3.871   -129.1     1.186         4.40     -3.98       83.6
ss_m20C_1v08   3.495   -152.3     1.177         4.36     -5.14       102.4
ff_85C_1v32    4.211   -121.9     1.218         4.55     -3.36       75.4
=============  ======  =========  ============  =======  ==========  ============

Since a1 is the chain's own gain, the model's agreement with the extracted
transistors at 2.45 GHz (under 0.01 dB) checks the model and its tone
measurement rather than a second estimate of the gain. The compression fit is
on the schematic, whose gain at 2.45 GHz is about 1 dB above the extracted
core's, so the model keeps the schematic's ratio a3/a1 on the extracted a1.

.. figure:: curve_compression.png

   Fundamental at the load against input power at tt_27C_1v20, with the
   fitted cubic, schematic (model bench of ``make signoff``).

10. Application circuit
=======================

The macro needs the input choke and the mixer gate, and nothing else at RF.

::

   antenna filter, 50 ohm ----+---- rfin  [macro]  rfout ----| mixer gate, 150 fF
                              |
                            20 nH, Q 10 or better
                              |
                             vss

The choke returns the CG source to DC ground and must stay well above 50 ohm
across the band (308 ohm at 2.45 GHz). A lower Q adds its loss to the noise
figure. The input must not be DC-coupled to a source that holds it away from
ground.

11. Layout
==========

lna_cg, lna_bias and lna_sw are drawn in Magic, each by one script under
``layout/`` that places the kit's device generators. The table gives their
areas from ``signoff run`` of each block's configuration, which also checks
DRC in the kit's KLayout deck and LVS in netgen. lna_sf is not drawn.

========  ==========
Block     Area (um2)
========  ==========
lna_cg    6,669
lna_bias  7,672
lna_sw    629
========  ==========

.. figure:: lna_cg.png

   lna_cg: CG device and cascode as multi-finger devices, RL and the
   isolation resistors as rppd segments with dummies, MIM bypasses.

.. figure:: lna_bias.png

   lna_bias: common-centroid loop pair and replica, interdigitated mirror
   banks.

.. figure:: lna_sw.png

   lna_sw: park switches, transmission gates and input inverters.

12. Schematics
==============

The leaf schematics are drawn in xschem. The sheets below are rendered by
``make plots``.

.. figure:: lna_cg_schematic.png

   lna_cg.

.. figure:: lna_bias_schematic.png

   lna_bias.

.. figure:: lna_sf_schematic.png

   lna_sf.

.. figure:: lna_sw_schematic.png

   lna_sw.
