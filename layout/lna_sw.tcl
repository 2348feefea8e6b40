# ----------------------------------------------------------------------------
# lna_sw.tcl
# Layout of the park and fast-charge switches
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Floorplan, in um
# ----------------------------------------------------------------------------

# The PMOS row is turned over, so that both rows of gates face a channel of
# Metal3 tracks between them.
set nmos_top     0.0
set pmos_bottom  4.7
set vss_rail    -3.9
set vdd_rail     9.5
set pitch        0.51

array set track {
    net1  0.9
    chg   1.6
    vst   2.3
    net3  3.0
    net2  3.7
}

# Buses under and over the transmission gates
set bus_low    -2.35
set bus_lower  -3.0
set bus_high    6.95
set bus_higher  7.6

# The generator's default gate contacts and gate vias fail M1.b and M2.d in
# the kit's deck, so gates are joined by one Metal1 strip and only drains get Metal2.
set mos_settings {l 0.13 conn_gates 1 topc 1 botc 0 viagate 0 viadrn 100 viasrc 0}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Kit generator cell, origin at x y
proc place {device name x y {orient ""} args} {
    global cells
    set key [list $device {*}$args]
    if {![info exists cells($key)]} {
        set parameters [magic::gencell_defaults $device sg13g2 [dict create {*}$args]]
        set parameters [sg13g2::${device}_check $parameters]
        set cells($key) [magic::gencell_makecell sg13g2::$device {*}$parameters]
    }
    box values $x $y $x $y
    getcell $cells($key) {*}$orient child 0 0
    identify $name
}

proc via {bottom top x y} {
    global vias
    place via V[incr vias] $x $y "" metalbot metal$bottom metaltop metal$top nxcuts 1 nycuts 1
}

proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Active edge on the row line
proc nmos {name x w {nf 1} {orient ""}} {
    global nmos_top mos_settings
    place sg13_lv_nmos $name $x [expr {$nmos_top - $w / 2.0 + 0.095}] $orient w $w nf $nf {*}$mos_settings
}

proc pmos {name x w {nf 1}} {
    global pmos_bottom mos_settings
    place sg13_lv_pmos $name $x [expr {$pmos_bottom + $w / 2.0 - 0.095}] v w $w nf $nf {*}$mos_settings
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# Sources to the rails
proc to_vss {x w} {
    global nmos_top vss_rail
    rect metal1 [expr {$x - 0.13}] $vss_rail [expr {$x + 0.13}] [expr {$nmos_top - $w + 0.1}]
}

proc to_vdd {x w} {
    global pmos_bottom vdd_rail
    rect metal1 [expr {$x - 0.13}] [expr {$pmos_bottom + $w - 0.1}] [expr {$x + 0.13}] $vdd_rail
}

# Gate pads to the tracks
proc gate_up {x net} {
    global nmos_top track
    rect metal1 [expr {$x - 0.15}] [expr {$nmos_top + 0.14}] [expr {$x + 0.15}] [expr {$track($net) + 0.1}]
    via 1 3 $x $track($net)
}

proc gate_down {x net} {
    global pmos_bottom track
    rect metal1 [expr {$x - 0.15}] [expr {$track($net) - 0.1}] [expr {$x + 0.15}] [expr {$pmos_bottom - 0.14}]
    via 1 3 $x $track($net)
}

proc drain_up {x net} {
    global nmos_top track
    rect metal2 [expr {$x - 0.1}] [expr {$nmos_top - 0.5}] [expr {$x + 0.1}] [expr {$track($net) + 0.15}]
    via 2 3 $x $track($net)
}

proc run {net x1 x2} {
    global track
    rect metal3 [expr {$x1 - 0.15}] [expr {$track($net) - 0.15}] [expr {$x2 + 0.15}] [expr {$track($net) + 0.15}]
}

# Gates joined on Metal1, drains on Metal2
proc inverter {x n wn p wp in out} {
    global nmos_top pmos_bottom track
    nmos $n $x $wn
    pmos $p $x $wp
    to_vss [expr {$x + 0.255}] $wn
    to_vdd [expr {$x + 0.255}] $wp
    rect metal1 [expr {$x + 0.05}] [expr {$nmos_top + 0.14}] [expr {$x + 0.35}] [expr {$pmos_bottom - 0.14}]
    rect metal2 [expr {$x - 0.355}] [expr {$nmos_top - 0.5}] [expr {$x - 0.155}] [expr {$pmos_bottom + 0.5}]
    if {[info exists track($in)]} {
        via 1 3 [expr {$x + 0.2}] $track($in)
    }
    via 2 3 [expr {$x - 0.255}] $track($out)
}

# Transmission gate and the park switch of its node. The park switch is
# mirrored, so that its drain lies under the first PMOS drain and one Metal2
# riser on the left carries the node. The bias rises on the right.
proc gate_column {x park gate_n gate_p bias node index} {
    global nmos_top pmos_bottom pitch bus_low bus_lower bus_high bus_higher
    set left   [expr {$x - 5 * $pitch}]
    set right  [expr {$x + 6 * $pitch}]
    set x_nmos [expr {$x - 0.255}]

    nmos $park [expr {$left - 0.255}] 2 1 h
    nmos $gate_n $x_nmos 2 5
    pmos $gate_p $x 2 10
    to_vss [expr {$left - 0.51}] 2
    gate_up [expr {$left - 0.455}] net1
    gate_up $x_nmos chg
    gate_down [expr {$x + 2 * $pitch}] net3

    # NMOS sources to the node, drains to the bias
    for {set k 1} {$k <= 5} {incr k 2} {
        set xs [expr {$x_nmos + ($k - 2.5) * $pitch}]
        set xd [expr {$xs - $pitch}]
        rect metal1 [expr {$xs - 0.13}] [expr {$bus_low - 0.1}] [expr {$xs + 0.13}] [expr {$nmos_top - 1.9}]
        rect metal2 [expr {$xd - 0.1}] [expr {$bus_lower - 0.15}] [expr {$xd + 0.1}] [expr {$nmos_top - 1.9}]
    }
    rect metal1 [expr {$left - 0.145}] [expr {$bus_low - 0.1}] [expr {$x_nmos + 2.5 * $pitch + 0.13}] [expr {$bus_low + 0.1}]
    rect metal2 [expr {$x_nmos - 2.5 * $pitch - 0.1}] [expr {$bus_lower - 0.15}] [expr {$right + 0.1}] [expr {$bus_lower + 0.15}]
    via 1 2 $left $bus_low

    # PMOS sources to the bias, drains to the node
    for {set k 0} {$k <= 10} {incr k} {
        set xk [expr {$left + $k * $pitch}]
        if {$k % 2} {
            rect metal1 [expr {$xk - 0.13}] [expr {$pmos_bottom + 1.9}] [expr {$xk + 0.13}] [expr {$bus_high + 0.1}]
        } else {
            rect metal2 [expr {$xk - 0.1}] [expr {$pmos_bottom + 1.9}] [expr {$xk + 0.1}] [expr {$bus_higher + 0.15}]
        }
    }
    rect metal1 [expr {$left + $pitch - 0.13}] [expr {$bus_high - 0.1}] [expr {$right + 0.145}] [expr {$bus_high + 0.1}]
    rect metal2 [expr {$left - 0.1}] [expr {$bus_higher - 0.15}] [expr {$x + 5 * $pitch + 0.1}] [expr {$bus_higher + 0.15}]
    via 1 2 $right $bus_high

    # Risers
    rect metal2 [expr {$left - 0.1}] [expr {$bus_low - 0.15}] [expr {$left + 0.1}] [expr {$bus_higher + 0.15}]
    rect metal2 [expr {$right - 0.1}] [expr {$bus_lower - 0.15}] [expr {$right + 0.1}] [expr {$bus_high + 0.15}]
    pin $bias metal2 $index [expr {$right - 0.1}] 0.5 [expr {$right + 0.1}] 0.7
    pin $node metal2 [incr index] [expr {$left - 0.1}] 0.5 [expr {$left + 0.1}] 0.7
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

load lna_sw

# Substrate tie ring, vss rail, NWell and its vdd tie
box values -0.5 $vss_rail 40.6 10.8
sg13g2::subconn_guard_draw
rect metal1 -0.5  -4.2   40.6   -3.6
rect nwell   8.4   4.3   39.8   10.05
rect nsc     8.9   9.42  39.3    9.58
rect nsd     8.83  9.35  39.37   9.65
rect metal1  8.8   9.3   39.4    9.7

# Start-up kick capacitor, top plate to net2, long in y to fit beside the ring
place cap_cmim CK 3.0 3.0 "" w 3.65 l 11.0
rect metal5 5.0 1.99 6.51 2.61
rect metal6 3.0 2.88 7.02 4.52
via 3 5 6.2 $track(vst)
via 3 6 6.2 $track(net2)

# Injector park switch
nmos MK3 8.0 1
to_vss 8.255 1
gate_up 8.2 net1
drain_up 7.745 vst

# Input buffers
inverter  9.5 MI1 1 MI2 2 bias_en net1
inverter 11.0 MI3 1 MI4 2 net1    net2
inverter 14.0 MI5 1 MI6 2 charge  net3
inverter 15.5 MI7 2 MI8 4 net3    chg

# Mirror gate park switches
nmos MK2 12.5 1
pmos MK1 12.5 2
to_vss 12.755 1
to_vdd 12.755 2
gate_up 12.7 net1
gate_down 12.7 net2

# Follower gate park switch
nmos MK7 17.0 2
to_vss 17.255 2
gate_up 17.2 net1

# Transmission gates
gate_column 21.15 MK4 MT1 MT2 vbn vg  9
gate_column 28.8  MK5 MT3 MT4 vbc vc 11
gate_column 36.45 MK6 MT5 MT6 vbs vs 13

# Channel tracks
run net1  8.2   33.445
run chg  15.245 36.195
run vst   6.2    7.745
run net3 13.745 37.47
run net2  6.2   12.7

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin vdd     metal1  1   8.8    9.3   39.4    9.7
pin vss     metal1  2  -0.5   -4.2   40.6   -3.6
pin bias_en metal1  3   9.55   1.9    9.85   2.1
pin charge  metal1  4  14.05   1.9   14.35   2.1
pin chg     metal3  5  16.0    1.45  16.4    1.75
pin vp      metal2  6  12.145  5.0   12.345  5.2
pin vn      metal2  7  12.145 -0.6   12.345 -0.4
pin vst     metal3  8   6.9    2.15   7.3    2.45
pin sg      metal2 15  16.645 -1.2   16.845 -1.0

gds write lna_sw
quit -noprompt
