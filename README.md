# oka-wake-lna: duty-cycled wideband LNA macro on IHP SG13G2

A hard macro for a body-worn receiver that covers 1.0 to 2.6 GHz. The input is
a cascoded common-gate stage whose gm + gmb is the 50 ohm match, so no tuned
input network is needed. A constant-gm beta-multiplier holds that gm to the
inverse of an rppd resistor over process and temperature, and the load is rppd
too, so the gain is a resistor ratio. A source follower drives the 150 fF
mixer gate. Power-down switches park every bias node, and a SystemVerilog
sequencer wakes the macro through a fast-charge window so that the radio can
sleep between packets.

The macro uses sg13_lv devices on a 1.2 V supply. The 20 nH input choke is off
the core.

## Block diagram

```
            vdd                                          vdd
             |                                            |
 rfin --+--[lna_cg: CG, cascode, RL]-- out1 --[lna_sf: Cc, follower, sink]-- rfout --| 150 fF mixer gate
        |        ^ vbn/vg  vbc/vc                        ^ vbs/vs  vbf/sg
   20 nH choke   |                                       |
   (off core)  [lna_bias: beta-multiplier, start-up, replicas, references, boost legs]
                 ^ park and short
               [lna_sw: power-down and fast-charge switches] <-- bias_en, charge (kit buffers on vdig)
                 ^
               [lna_seq: wake-up sequencer, SystemVerilog] <-- clk 100 MHz, rst_n, en, count[3:0]
```

## Results

The table gives each row of the specification, and the main rows of the
project, with the first cut's schematic figure beside the present core's
typical and worst figures. The present figures are from the run `make signoff`
of 2026-12-24 on the design as committed with the datasheet (its
`build/signoff/lna/spec/table.md` and `values.csv`). They simulate the
extracted lna_cg, lna_bias and lna_sw, with fingers merged by
`scripts/merge_fingers.py`, and the schematic lna_sf, which is not drawn;
signoff labels such a mixed netlist "schematic". Model rows come from the
real-number model with the parameters of each corner's block runs, and the
sequencer rows from its RTL in Icarus and its routed netlist. The first cut's
figures are from the run of 2026-12-24 at commit cf6c479, on its schematic.
Mismatch rows use 10 fixed-seed samples at the typical corner. The datasheet,
`doc/datasheet.rst`, gives every row with its source, and the curves,
schematics and layouts.

| Row | Limit | First cut, schematic, worst | Extracted, typical | Extracted, worst | Where (worst) |
|---|---|---|---|---|---|
| S11, 1.0 to 2.6 GHz | at most -8 dB | -12.5 dB | -16.7 dB | -15.2 dB | ss_m20C_1v08 |
| S11, 10 mismatch samples | at most -8 dB | -13.2 dB | | -15.3 dB | tt, sample 1 |
| Rollett K, 0.1 to 10 GHz | above 1 | 60.5 | 112 | 82.6 | ff_85C_1v32 |
| Gain at 1.0 GHz | at least 9 dB | 11.8 dB | 14.4 dB | 14.1 dB | ss_m20C_1v08 |
| Gain at 2.6 GHz | at least 9 dB | 9.65 dB | 11.4 dB | 10.5 dB | ss_m20C_1v08 |
| Gain at 2.6 GHz, 10 mismatch samples | at least 9 dB | 9.85 dB | | 10.3 dB | tt, sample 1 |
| NF at 2.45 GHz | at most 6 dB | 4.81 dB | 4.40 dB | 4.55 dB | ff_85C_1v32 |
| NF at 2.45 GHz, typical (stretch) | 4.5 dB | 4.53 dB (missed) | 4.40 dB (met) | | tt_27C_1v20 |
| Supply power | at most 8 mW | 5.13 mW | 5.01 mW | | tt_27C_1v20 |
| Power-down current, vdd, clk stopped | at most 5 uA | 0.64 uA | | 0.58 uA | ff_85C_1v32 |
| Wake-up, enable to gain within 1 dB | at most 200 ns | 110 ns | | 99.1 ns | ss_m20C_1v08 |
| Gain error at the rise of ready | at most 1 dB | 0.007 dB | 0.028 dB | 0.099 dB | ss_m20C_1v08 |
| Reference current after start-up | at least 1 uA | 31.9 uA | 42.3 uA | 31.2 uA | ss_m20C_1v08 |
| Reference current against its operating point | at most 5 % | 0.00003 % | 0.0008 % | 0.0008 % | tt_27C_1v20 |
| Start-up injection once running | at most 1 % | 0.004 % | 0.0001 % | 0.0054 % | ff_85C_1v32 |
| Tone gain after wake-up, whole circuit | at least 9 dB | 9.87 dB | 11.7 dB | 10.8 dB | ss_m20C_1v08 |
| Model gain against extracted transistors | at most 1 dB | | 0.0025 dB | 0.0030 dB | ss_m20C_1v08 |
| IIP3 on the model (stretch) | at least -10 dBm | | -3.98 dBm (met) | -5.14 dBm (met) | ss_m20C_1v08 |
| Sequencer testbench failures | 0 | | 0 | | RTL, Icarus |
| Sequencer outputs unknown after reset | 0 | | 0 | | RTL, Icarus |
| Sequencer routed design rule violations | 0 | | 0 | | flow |
| Sequencer setup slack, slow and fast | at least 0 ns | | | 6.90 ns | slow Liberty |
| Sequencer hold slack, slow and fast | at least 0 ns | | | 0.126 ns | fast Liberty |

The project's own rows, from the same runs, are these.

| Row | Limit | First cut, schematic, worst | Extracted, worst | Where (worst) |
|---|---|---|---|---|
| Gain at 2.6 GHz, ss, 85 C, 1.08 V | at least 9 dB | 9.80 dB | 10.1 dB | ss_m20C_1v08, 85 C |
| NF at 2.45 GHz, ss, 85 C, 1.08 V | at most 6 dB | 5.69 dB | 5.29 dB | ss_m20C_1v08, 85 C |
| Gain at 2.6 GHz, ff, 85 C, 1.08 V | at least 9 dB | | 11.2 dB | ff_85C_1v32, 1.08 V |
| NF at 2.45 GHz, ff, 85 C, 1.08 V | at most 6 dB | | 4.73 dB | ff_85C_1v32, 1.08 V |
| Input conductance at 1.8 GHz | 17 to 23 mS | 15.8 to 25.1 mS (gm + gmb) | 17.3 to 21.8 mS | ss and ff |
| Gain step with charge held high | at most 1 dB | about 5 dB | 0.12 dB | ss_m20C_1v08 |
| Second wake-up after an awake period | at most 200 ns | stopped on the time step | 102 ns | ss_m20C_1v08 |
| Tone gain after the second wake-up | at least 9 dB | | 10.8 dB | ss_m20C_1v08 |
| Power-down current after an awake period | at most 5 uA | | 0.54 uA | ff_85C_1v32 |
| Reference settled to the rise of charge | at least 10 ns | | 24.0 ns | ff_85C_1v32 |
| Wake-up with count 0 | at most 120 ns | 80 ns | 107 ns | ss_m20C_1v08 |
| Wake-up with count 15 | at most 120 ns | 200 ns | 99.1 ns | ss_m20C_1v08 |
| Gain at 2.45 GHz on the model | at least 9 dB | | 10.9 dB | ss_m20C_1v08 |
| NF at 2.45 GHz on the model | at most 6 dB | | 4.55 dB | ff_85C_1v32 |
| Wake-up on the model, with the sequencer | at most 200 ns | | 102 ns | ss_m20C_1v08 |

Noise figures come from .noise at the operating point of the awake macro,
referred to a noiseless 50 ohm source at 290 K. Targets of the plan still
missed are listed in `signoff/pending`.

## Drawn blocks

Each drawn block is placed by one Magic script under `layout/` from the
kit's device generators, and has a configuration of its own, which checks DRC
in the kit's KLayout deck, LVS in netgen and one row on the block alone. The
areas are signoff's figures from `signoff run` of each configuration.

| Block | Configuration | Area | Row on the block |
|---|---|---|---|
| lna_cg | signoff/lna_cg.toml | 6,669 um2 | gain from rfin to out1 at 2.45 GHz |
| lna_bias | signoff/lna_bias.toml | 7,672 um2 | loop current after a cold supply ramp |
| lna_sw | signoff/lna_sw.toml | 629 um2 | on-resistance of the vbc to vc gate |

The plots `doc/lna_cg.png`, `doc/lna_bias.png` and `doc/lna_sw.png` are made
from the GDS by `make plots`. `make rules` runs the project's own check of
LU.b and the wide-metal spacings on the three blocks.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project. The first
runs the main job: it installs what is missing, builds the netlists from
xschem, the sequencer for Icarus and the layouts, extracts them, runs the
project's rule check and signs off every configuration.

    make signoff

The second runs the tests of the measurement scripts:

    make test

CI runs both, through `.ci/run`, and then prints `signoff/pending`.

After `make signoff`, `make plots` renders the layouts, the four schematics
and the datasheet's curves under `doc/`, and `make datasheet` also rewrites
the characteristics table `doc/characteristics.rst` from the run.

## Tools

The project needs `signoff`, the sign-off command installed on this machine.
It judges every row of the specification from the benches under `benches/`.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure is on the pending list (`signoff/pending`), which
holds every figure not yet met and every part not yet built.

The other tools come with the machine: ngspice 45 with its d_cosim bridge to
Icarus Verilog, xschem, Icarus Verilog, Magic, KLayout's Python module
(`$PYTHON_EXE`), Yosys and OpenROAD with the OpenROAD flow under `$FLOW_HOME`,
and the IHP SG13G2 kit under `$PDK_ROOT`. `make setup` installs Tcl, rsync,
rsvg-convert, pngquant and Matplotlib from Debian where they are missing, and
stops with an error when a machine tool is absent.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem | the four leaf schematics lna_cg, lna_bias, lna_sf and lna_sw, drawn in xschem |
| spice | lna_core, the four leaves with the top-level wire loads |
| rtl | lna_seq, the wake-up sequencer |
| model | the real-number model of the macro, its testbench and the bench that fits it at each corner |
| tb | the sequencer's self-checking testbench around the model, its reset test and the logic bench |
| flow | the OpenROAD flow of the sequencer and the flow bench |
| benches | one ngspice deck per bench and the shared fixtures |
| meas | Tcl measurement scripts that read ngspice raw files, and the compression fit |
| tests | tcltest cases of the measurement scripts, their decks and the planted faults |
| signoff | the sign-off configurations, the locked limits and the pending list |
| layout | one Magic script for each drawn block, and the project's own rule script for LU.b and wide-metal spacing |
| scripts | set-up, the sweeps outside CI (headroom, mismatch, crossings), the EXTBlock fix, the finger merger, and the plots and table of the datasheet |
| doc | datasheet, design review, failure notes, attempts at missed targets, sweep records, curves, schematic and layout plots |
