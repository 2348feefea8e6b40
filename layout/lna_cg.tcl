# ----------------------------------------------------------------------------
# lna_cg.tcl
# Layout of the cascoded common-gate input stage
# ----------------------------------------------------------------------------

drc off
units microns
load lna_cg

# ----------------------------------------------------------------------------
# Procedures
# ----------------------------------------------------------------------------

# Kit generator, centred at x y
proc place {name device parameters x y} {
    set parameters [magic::gencell_defaults $device sg13g2 $parameters]
    set parameters [sg13g2::${device}_check $parameters]
    set cell [magic::gencell_makecell sg13g2::$device {*}$parameters]
    box values $x $y $x $y
    getcell $cell child 0 0
    identify $name
}

proc wire {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# The kit's via procedures read the box in internal units
proc via1 {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    units internal
    sg13g2::via1_draw
    units microns
}

proc pin {name layer x y index} {
    box values $x $y $x $y
    label $name c $layer
    port make $index
}

# Diffusion stripe k of an nf-finger device, drains on even k
proc stripe {nf k} {
    return [format %.3f [expr {($k - $nf / 2.0) * $::pitch}]]
}

# ----------------------------------------------------------------------------
# Generator geometry, um from the device centre
# ----------------------------------------------------------------------------

set pitch      0.51
set sd_low    -1.0
set sd_high    0.8
set gate_low   1.045
set gate_high  1.345
set load_pad   4.52
set load_top   4.89
set bias_pad   3.765
set bias_top   4.135

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Rows, bottom to top
set y_ring   -5.0
set y_rfin   -2.4
set y_cg      0.0
set y_casc    2.1
set y_cas     4.0
set y_out1    6.1
set y_res    12.7
set y_vdd    19.3
set y_tab    21.0
set y_cap    44.0
set y_top    66.5

# Columns, mirrored about x = 0
set x_gate   34.0
set x_bias   20.0
set x_cap    22.5
set x_ring   46.0

set finger   {w 2 l 0.13 conn_gates 1 topc 1 botc 0 viagate 0 viadrn 100 viasrc 0 doports 0}
set poly_res {bar 0 guard 1 doports 0}

# ----------------------------------------------------------------------------
# Signal path
# ----------------------------------------------------------------------------

# CG and cascode on one finger pitch, stacked so that casc is one short bus
place Mcg  sg13_lv_nmos [dict merge $finger {nf 120}] 0 $y_cg
place Mcas sg13_lv_nmos [dict merge $finger {nf 60}]  0 $y_cas

# Load as three equal 2 um segments in parallel between two dummies
place RL rppd [dict merge $poly_res {w 2 l 8.93 nx 5}] 0 $y_res

# Gate strips widened to 0.3 um along their length
wire metal1 [stripe 120 0] [expr {$y_cg + $gate_low}]  [stripe 120 120] [expr {$y_cg + $gate_high}]
wire metal1 [stripe 60 0]  [expr {$y_cas + $gate_low}] [stripe 60 60]   [expr {$y_cas + $gate_high}]

# CG sources down to the rfin bus
wire metal1 -30.3 [expr {$y_rfin - 1.0}] 30.3 [expr {$y_rfin + 1.0}]
for {set k 1} {$k < 120} {incr k 2} {
    set x [stripe 120 $k]
    wire metal1 [expr {$x - 0.13}] $y_rfin [expr {$x + 0.13}] [expr {$y_cg + $sd_low}]
}

# CG drains up and cascode sources down onto the casc bus
wire metal2 -30.7 [expr {$y_casc - 0.4}] 30.7 [expr {$y_casc + 0.4}]
for {set k 0} {$k <= 120} {incr k 2} {
    set x [stripe 120 $k]
    wire metal2 [expr {$x - 0.1}] [expr {$y_cg + $sd_high}] [expr {$x + 0.1}] $y_casc
}
for {set k 1} {$k < 60} {incr k 2} {
    set x [stripe 60 $k]
    wire metal1 [expr {$x - 0.13}] [expr {$y_casc - 0.35}] [expr {$x + 0.13}] [expr {$y_cas + $sd_low}]
    via1 [expr {$x - 0.1}] [expr {$y_casc - 0.3}] [expr {$x + 0.1}] [expr {$y_casc + 0.32}]
}

# Cascode drains up to the out1 bus, and the bus up to the load segments
wire metal2 -15.4 [expr {$y_out1 - 0.4}] 15.4 [expr {$y_out1 + 0.4}]
for {set k 0} {$k <= 60} {incr k 2} {
    set x [stripe 60 $k]
    wire metal2 [expr {$x - 0.1}] [expr {$y_cas + $sd_high}] [expr {$x + 0.1}] $y_out1
}
foreach x {-2.48 0 2.48} {
    wire metal2 [expr {$x - 0.93}] $y_out1 [expr {$x + 0.93}] [expr {$y_res - $load_pad}]
}

# Load tops to vdd
wire metal2 -3.41 [expr {$y_res + $load_pad}] 3.41 [expr {$y_res + $load_top}]
wire metal2 -0.93 [expr {$y_res + $load_pad}] 0.93 $y_vdd
wire metal2 -8.0  [expr {$y_vdd - 0.5}]       8.0  [expr {$y_vdd + 0.5}]

# Dummy segments tied at both ends to the load's guard ring
foreach x {-6.6 5.9} {
    foreach y {4.56 -4.85} {
        wire metal1 $x [expr {$y_res + $y}] [expr {$x + 0.7}] [expr {$y_res + $y + 0.29}]
    }
}

# ----------------------------------------------------------------------------
# Bias filters
# ----------------------------------------------------------------------------

# R_iso beside the load, its MIM above, and the gate column between them.
# side is -1 for vg (CG, on the left) and 1 for vc (cascode, on the right).
proc filter {side resistor capacitor y_gate nf} {
    global x_gate x_bias x_cap x_ring y_res y_vdd y_tab y_cap poly_res \
        gate_low gate_high bias_pad bias_top
    set xg [expr {$side * $x_gate}]
    set xb [expr {$side * $x_bias}]
    set xc [expr {$side * $x_cap}]
    set xr [expr {$side * $x_ring}]

    # The MIM's 40.8 um side is above the generator's own 30 um limit but far within MIM.g
    place $resistor  rppd     [dict merge $poly_res {w 1 l 7.42}]        $xb $y_res
    place $capacitor cap_cmim {w 40.8 l 40.8 wmax 75 lmax 75 doports 0} $xc $y_cap

    # Gate strip out to the column, column up to the top plate
    wire metal1 [expr {$xg + $side * 0.3}] [expr {$y_gate + $gate_low}] \
        [expr {-$side * $nf * $::pitch / 2}] [expr {$y_gate + $gate_high}]
    via1 [expr {$xg - 0.1}] [expr {$y_gate + $gate_low + 0.05}] [expr {$xg + 0.1}] [expr {$y_gate + $gate_high - 0.05}]
    wire metal2 [expr {$xg - 0.3}] [expr {$y_gate + $gate_low}] [expr {$xg + 0.3}] $y_tab
    wire metal2 $xg [expr {$y_res - $bias_top}] $xb [expr {$y_res - $bias_pad}]
    place ${capacitor}_top via {metalbot metal2 metaltop metal6} $xg $y_tab
    wire metal6 [expr {$xg - 0.82}] [expr {$y_tab - 0.82}] [expr {$xg + 0.82}] [expr {$y_cap - 20.0}]

    # Bias input above the resistor
    wire metal2 [expr {$xb - 0.3}] [expr {$y_res + $bias_pad}] [expr {$xb + 0.3}] [expr {$y_vdd + 0.5}]

    # Bottom plate to the block ring
    wire metal5 [expr {$side * 43.0}] [expr {$y_cap - 2.0}] [expr {$xr + $side * 0.4}] [expr {$y_cap + 2.0}]
    place ${capacitor}_bottom via {metalbot metal1 metaltop metal5 nxcuts 2 nycuts 2} $xr $y_cap

    # Resistor ring to the load ring and to the block ring
    foreach {x1 x2} [list [expr {$side * 6.5}] [expr {$xb - $side * 1.06}] [expr {$xb + $side * 1.06}] $xr] {
        wire metal1 $x1 [expr {$y_res + 1.0}] $x2 [expr {$y_res + 1.5}]
    }
}

filter -1 Rvg Cvg $y_cg  120
filter  1 Rvc Cvc $y_cas 60

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------

# It also separates the block from lna_sw beside it
box values [expr {-$x_ring}] $y_ring $x_ring $y_top
sg13g2::subconn_guard_draw

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin vdd  metal2  0                      $y_vdd                   1
pin vss  metal1 [expr {-$x_ring + 6.0}] [expr {$y_res + 1.25}]   2
pin rfin metal1  0                      $y_rfin                  3
pin out1 metal2  0                      $y_out1                  4
pin vbn  metal2 [expr {-$x_bias}]       $y_vdd                   5
pin vg   metal2 [expr {-$x_gate}]       $y_res                   6
pin vbc  metal2  $x_bias                $y_vdd                   7
pin vc   metal2  $x_gate                $y_res                   8

gds write lna_cg
quit -noprompt
