# ----------------------------------------------------------------------------
# lna_bias.tcl
# Magic layout of the constant-gm bias block
# ----------------------------------------------------------------------------

# Each row has its rail and tap at the bottom, then a source bar (Metal1) and
# a drain bar (Metal2) under the diffusion, and the gate contacts on top.
# Gates and resistor heads rise to Metal3 tracks in the channel above, drains
# and sources drop to tracks in the channel below, and a Metal4 trunk joins
# the tracks of each net. The rails meet Metal2 supply straps at the sides.

units microns
drc off
cellname create lna_bias
load lna_bias

# ----------------------------------------------------------------------------
# Drawing rules
# ----------------------------------------------------------------------------

set gap        0.5      ;# between MOS devices in a row
set res_gap    0.8      ;# after a resistor
set track      0.5      ;# Metal3 track pitch
set trunk      0.6      ;# Metal4 trunk pitch
set strap      1.0      ;# Metal2 supply strap width
set mos_style  {conn_gates 1 topc 1 botc 0 viagate 0 viadrn 100 viasrc 0}
set res_style  {bar 0 guard 0}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Rows go bottom first, each with its rail and its devices: name, kind, w,
# l, nf, drain, gate, source. A resistor lists its head, "-" and its foot.
# Dummies have every terminal on the rail.
proc row {rail devices} {
    lappend ::rows $rail $devices
}

# Bottom row: the start-up injector and detector at the left end, under the
# pull-up and beside the trunks, so that vst stays short. Its kick is a 20 fF
# MIM, and every 10 fF of wire on vst takes about 0.1 V off it at ss.
# Then RB beside RBB, and RC beside RCL among the RCB segments, each group
# between dummies. A 23 um resistor is drawn as two segments in series.
# They are 11.43 um long, not 11.5 um, because the extra pair of heads adds
# 1.2% in the kit's model, and the shorter length brings both the drawn
# length and the simulated value within 0.7% of a single 23 um segment. The
# long sinks and the charge switches follow.
row vss {
    MS1   nmos 2    0.13  1  vp   vst  vss
    MS2   nmos 1    0.13  1  vst  vbl  vss
    RD1   rppd 2    11.3  1  vss  vss  vss
    RB    rppd 2    11.3  1  nr   -    vss
    RBB   rppd 2    11.3  1  nrb  -    vss
    RD2   rppd 2    11.3  1  vss  vss  vss
    RD3   rppd 1    11.43 1  vss  vss  vss
    RCB1a rppd 1    11.43 1  xcb  -    cb1
    RCB1b rppd 1    11.43 1  vss  -    cb1
    RCB2a rppd 1    11.43 1  xcb  -    cb2
    RCB2b rppd 1    11.43 1  vss  -    cb2
    RCa   rppd 1    11.43 1  xc   -    c
    RCb   rppd 1    11.43 1  vss  -    c
    RCLa  rppd 1    11.43 1  xl   -    cl
    RCLb  rppd 1    11.43 1  vss  -    cl
    RCB3a rppd 1    11.43 1  xcb  -    cb3
    RCB3b rppd 1    11.43 1  vss  -    cb3
    RCB4a rppd 1    11.43 1  xcb  -    cb4
    RCB4b rppd 1    11.43 1  vss  -    cb4
    RCB5a rppd 1    11.43 1  xcb  -    cb5
    RCB5b rppd 1    11.43 1  vss  -    cb5
    RD4   rppd 1    11.43 1  vss  vss  vss
    MN5   nmos 7.5  2     1  vbs  vbs  vss
    MN7   nmos 7.5  2     1  rf   vbs  vss
    MB7   nmos 7.5  2     4  vbsb vbsb vss
    MC1   nmos 0.5  0.13  1  chgb chg  vss
    MC7   nmos 2    0.13  1  vn   chg  gvn
    MC9   nmos 0.5  0.13  1  gvn  chgb vss
    MT1   nmos 4    0.13  1  vbnb chg  vbn
    MT3   nmos 4    0.13  1  vbcb chg  vbc
    MT5   nmos 4    0.13  1  vbsb chg  vbs
}

# Loop pair and vbn replica in one common-centroid array of 2-finger units,
# MN1 (A), MN2 (B) and MN3 (C) as B C B A B C B B C B A B C B, then their
# cascodes on vbl, each group between dummies. The reference diodes and the
# boost copies MC6 and MB3 follow.
row vss {
    ND1   nmos 2    0.13  2  vss  vss  vss
    MN2a  nmos 2    0.13  2  d2   vn   nr
    MN3a  nmos 2    0.13  2  dn   vbn  vss
    MN2b  nmos 2    0.13  2  d2   vn   nr
    MN1a  nmos 2    0.13  2  d1   vn   vss
    MN2c  nmos 2    0.13  2  d2   vn   nr
    MN3b  nmos 2    0.13  2  dn   vbn  vss
    MN2d  nmos 2    0.13  2  d2   vn   nr
    MN2e  nmos 2    0.13  2  d2   vn   nr
    MN3c  nmos 2    0.13  2  dn   vbn  vss
    MN2f  nmos 2    0.13  2  d2   vn   nr
    MN1b  nmos 2    0.13  2  d1   vn   vss
    MN2g  nmos 2    0.13  2  d2   vn   nr
    MN3d  nmos 2    0.13  2  dn   vbn  vss
    MN2h  nmos 2    0.13  2  d2   vn   nr
    ND2   nmos 2    0.13  2  vss  vss  vss
    ND3   nmos 3    0.13  2  vss  vss  vss
    MN8   nmos 3    0.13  2  vbn  vbl  dn
    MN1C  nmos 3    0.13  1  vn   vbl  d1
    MN2C  nmos 3    0.13  1  vp   vbl  d2
    MC5   nmos 3    0.13  1  vpb  vbl  d2b
    MB2   nmos 3    0.13  5  vbnb vbl  dnb
    ND4   nmos 3    0.13  2  vss  vss  vss
    MN9   nmos 2    0.13  2  vbl  vbl  xl
    MN4   nmos 2    0.13  2  vbc  vbc  xc
    MB5   nmos 4    0.13  5  vbcb vbcb xcb
    MN6   nmos 4    0.13  1  vbf  vbf  rf
    MC6   nmos 2    0.13  16 d2b  gvn  nrb
    MB3   nmos 2    0.13  20 dnb  vbnb vss
}

# Start-up pull-up and the charge inverter
row vdd {
    MS3   pmos 0.15 40    1  vst  vbl  vdd
    MC2   pmos 1    0.13  1  chgb chg  vdd
    MC8   pmos 4    0.13  1  gvn  chgb vn
    MC4   pmos 2    0.13  1  vpb  chg  vdd
}

# Mirror bank on vp, interdigitated by unit with MP1 and MP2 on either side
# of MP5, between dummies
row vdd {
    PD1   pmos 6.4  1     2  vdd  vdd  vdd
    MP6a  pmos 6.4  1     5  vbf  vp   vdd
    MP3a  pmos 6.4  1     4  vbn  vp   vdd
    MP4   pmos 6.4  1     4  vbc  vp   vdd
    MP1   pmos 6.4  1     4  vn   vp   vdd
    MP5   pmos 6.4  1     5  vbs  vp   vdd
    MP2   pmos 6.4  1     4  vp   vp   vdd
    MP7   pmos 6.4  1     4  vbl  vp   vdd
    MP3b  pmos 6.4  1     4  vbn  vp   vdd
    MP6b  pmos 6.4  1     5  vbf  vp   vdd
    PD2   pmos 6.4  1     2  vdd  vdd  vdd
}

# Boost mirror bank on vpb, interdigitated by unit over two rows, each
# between dummies. The PMOS of the joins follow.
row vdd {
    PD3   pmos 3.2  0.5   2  vdd  vdd  vdd
    MB1a  pmos 3.2  0.5   4  vbnb vpb  vdd
    MB4a  pmos 3.2  0.5   4  vbcb vpb  vdd
    MB6a  pmos 3.2  0.5   4  vbsb vpb  vdd
    MB1b  pmos 3.2  0.5   4  vbnb vpb  vdd
    MB4b  pmos 3.2  0.5   4  vbcb vpb  vdd
    MB6b  pmos 3.2  0.5   4  vbsb vpb  vdd
    MB1c  pmos 3.2  0.5   4  vbnb vpb  vdd
    MB4c  pmos 3.2  0.5   4  vbcb vpb  vdd
    PD4   pmos 3.2  0.5   2  vdd  vdd  vdd
    MT2   pmos 8    0.13  1  vbn  chgb vbnb
    MT4   pmos 8    0.13  1  vbc  chgb vbcb
    MT6   pmos 8    0.13  1  vbs  chgb vbsb
}

row vdd {
    PD5   pmos 3.2  0.5   2  vdd  vdd  vdd
    MB6c  pmos 3.2  0.5   4  vbsb vpb  vdd
    MB1d  pmos 3.2  0.5   4  vbnb vpb  vdd
    MB4d  pmos 3.2  0.5   4  vbcb vpb  vdd
    MB6d  pmos 3.2  0.5   4  vbsb vpb  vdd
    MC3   pmos 3.2  0.5   4  vpb  vpb  vdd
    MB6e  pmos 3.2  0.5   4  vbsb vpb  vdd
    MB4e  pmos 3.2  0.5   4  vbcb vpb  vdd
    MB1e  pmos 3.2  0.5   4  vbnb vpb  vdd
    PD6   pmos 3.2  0.5   2  vdd  vdd  vdd
}

set ports {vdd vss chg vp vn vst vbn vbc vbs vbf}

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

# Coordinates go on the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# The kit's via procedures read the box in internal units
proc via {n x y} {
    units internal
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    sg13g2::via${n}_draw
    units microns
}

# The kit's generator, centred at x y
proc place {name device x y parameters} {
    set parameters [magic::gencell_defaults $device sg13g2 $parameters]
    set parameters [sg13g2::${device}_check $parameters]
    set cell [magic::gencell_makecell sg13g2::$device {*}$parameters]
    set x [grid $x]
    set y [grid $y]
    box values $x $y $x $y
    getcell $cell child 0 0
    identify $name
}

# A pin waits for the track of its net: channel, part, net, x, y
proc pin {channel part net x y} {
    lappend ::pins($channel,$part,$net) $x $y
}

proc extent {device w l nf} {
    if {$device eq "rppd"} {
        return $w
    }
    return [expr {$nf * ($l + 0.38) + 0.3}]
}

# ----------------------------------------------------------------------------
# Devices and their local wiring
# ----------------------------------------------------------------------------

# One MOS whose diffusion starts at yb; returns the top of its gate via
proc mos {row name device w l nf drain gate source x yb rail yr} {
    set pitch [expr {$l + 0.38}]
    set style $::mos_style
    if {$w < 0.3} {
        # The gate contact of a dogbone device would pass within 0.12 um of
        # the end contacts, so it covers only the middle half of the gate.
        lappend style conn_gates 0 polycov 50
    }
    place $name sg13_lv_$device $x [expr {$yb + 0.095 + $w / 2.0}] \
        [concat [list w $w l $l nf $nf] $style]

    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend [expr {$k % 2 ? "sources" : "drains"}] [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set top [expr {$yb + $w}]
    set yg [expr {$top + 0.22}]
    set ysource [expr {$yr + 0.9}]
    set ydrain [expr {$yr + 1.5}]
    set dummy [expr {$drain eq $rail && $gate eq $rail}]
    if {$w < 0.3} {
        # The dogbone drain contact alone is below the Metal1 minimum area
        set xd [lindex $drains 0]
        rect m1 [expr {$xd - 0.15}] [expr {$yb - 0.2}] [expr {$xd + 0.15}] [expr {$yb + 0.1}]
    }

    # Drains on Metal2 to the bar, or on Metal1 to the rail
    foreach xd $drains {
        if {$dummy} {
            rect m1 [expr {$xd - 0.1}] $yr [expr {$xd + 0.1}] [expr {$yb + 0.1}]
        } else {
            rect m2 [expr {$xd - 0.1}] [expr {$ydrain - 0.15}] [expr {$xd + 0.1}] [expr {$yb + 0.1}]
        }
    }
    if {!$dummy} {
        rect m2 [expr {[lindex $drains 0] - 0.1}] [expr {$ydrain - 0.15}] \
            [expr {[lindex $drains end] + 0.1}] [expr {$ydrain + 0.15}]
        pin [expr {$row - 1}] upper $drain [lindex $drains 0] $ydrain
    }

    # Sources to the rail, or to a bar with a via
    set foot [expr {$source eq $rail ? $yr : $ysource - 0.13}]
    foreach xs $sources {
        rect m1 [expr {$xs - 0.1}] $foot [expr {$xs + 0.1}] [expr {$yb + 0.1}]
    }
    if {$source ne $rail} {
        set xs [lindex $sources 0]
        rect m1 [expr {$xs - 0.1}] [expr {$ysource - 0.13}] \
            [expr {[lindex $sources end] + 0.1}] [expr {$ysource + 0.13}]
        via 1 $xs $ysource
        pin [expr {$row - 1}] upper $source $xs $ysource
    }

    # Gate to a via above the contact bar, or to the first drain on a dummy
    if {$dummy} {
        set xd [lindex $drains 0]
        rect m1 [expr {$xd - 0.15}] [expr {$top - 0.3}] [expr {$xd + 0.15}] [expr {$yg + 0.08}]
    } else {
        rect m1 [expr {$x - 0.1}] $yg [expr {$x + 0.1}] [expr {$yg + 0.45}]
        via 1 $x [expr {$yg + 0.45}]
        pin $row lower $gate $x [expr {$yg + 0.45}]
    }
    return [expr {$yg + 0.6}]
}

# One rppd standing on its foot; a head on the rail is strapped down beside
# the body, and feet off the rail are joined in pairs, which puts two
# segments in series.
proc res {row name w l head foot x yb rail yr} {
    global feet
    place $name rppd $x [expr {$yb + $l / 2.0}] [concat [list w $w l $l] $::res_style]
    set yhead [expr {$yb + $l + 0.24}]
    set yfoot [expr {$yb - 0.24}]
    if {$foot eq $rail} {
        rect m1 [expr {$x - 0.1}] $yr [expr {$x + 0.1}] $yfoot
    } elseif {[info exists feet($foot)]} {
        rect m1 $feet($foot) [expr {$yfoot - 0.14}] $x [expr {$yfoot + 0.14}]
    } else {
        set feet($foot) $x
    }
    if {$head eq $rail} {
        set xside [expr {$x + $w / 2.0 + 0.25}]
        rect m1 [expr {$x - 0.1}] [expr {$yhead - 0.14}] [expr {$xside + 0.2}] [expr {$yhead + 0.14}]
        rect m1 $xside $yr [expr {$xside + 0.2}] $yhead
    } else {
        pin $row lower $head $x $yhead
    }
    return [expr {$yhead + 0.3}]
}

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------

# Nets that a row brings to the channel above (gates, heads) or below it
proc nets_of {devices rail part} {
    set nets {}
    foreach {name device w l nf drain gate source} $devices {
        if {$drain eq $rail && $gate in [list $rail -]} {
            continue
        }
        if {$part eq "lower"} {
            set wanted [expr {$device eq "rppd" ? $drain : $gate}]
        } elseif {$device eq "rppd"} {
            set wanted {}
        } else {
            set wanted [list $drain]
            if {$source ne $rail} {
                lappend wanted $source
            }
        }
        foreach net $wanted {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Tracks of one channel part from y up; returns the next free y
proc tracks {channel part nets y} {
    foreach net $nets {
        set ::tracks($channel,$part,$net) $y
        set y [expr {$y + $::track}]
    }
    return $y
}

# ----------------------------------------------------------------------------
# Placement, row by row
# ----------------------------------------------------------------------------

set count [expr {[llength $rows] / 2}]
set xstart [expr {$strap + 1.5}]
set right 0
set rails {}
set y [tracks -1 upper [nets_of [lindex $rows 1] [lindex $rows 0] upper] 0.5]
set yr [expr {$y + 0.8}]

for {set row 0} {$row < $count} {incr row} {
    lassign [lrange $rows [expr {2 * $row}] [expr {2 * $row + 1}]] rail devices
    set yb [expr {$yr + 2.1}]
    set x $xstart
    set top $yb
    foreach {name device w l nf drain gate source} $devices {
        set half [expr {[extent $device $w $l $nf] / 2.0}]
        set x [expr {$x + $half}]
        if {$device eq "rppd"} {
            set up [res $row $name $w $l $drain $source $x $yb $rail $yr]
            set x [expr {$x + $half + $res_gap}]
        } else {
            set up [mos $row $name $device $w $l $nf $drain $gate $source $x $yb $rail $yr]
            set x [expr {$x + $half + $gap}]
        }
        set top [expr {max($top, $up)}]
    }
    set x [expr {$x - $gap}]
    set right [expr {max($right, $x)}]
    lappend rails $rail $yr $x

    # The NWell spans the rows on vdd and the channels between them
    if {$rail eq "vdd"} {
        if {![info exists nwell_low]} {
            set nwell_low [expr {$yr - 0.7}]
        }
        set nwell_high [expr {$top + 0.3}]
    }

    set y [tracks $row lower [nets_of $devices $rail lower] [expr {$top + 0.6}]]
    if {$row + 1 < $count} {
        set above [lrange $rows [expr {2 * $row + 2}] [expr {2 * $row + 3}]]
        set y [tracks $row upper [nets_of [lindex $above 1] [lindex $above 0] upper] $y]
    }
    set yr [expr {$y + 0.8}]
}
set ytop [expr {$yr - 0.8}]

# ----------------------------------------------------------------------------
# Rails, taps, well and supply straps
# ----------------------------------------------------------------------------

set xvss [expr {$strap / 2.0}]
set xvdd [expr {$right + 1.5 + $strap / 2.0}]
foreach {rail yr x2} $rails {
    box values $xstart [grid [expr {$yr - 0.15}]] [grid $x2] [grid [expr {$yr + 0.15}]]
    if {$rail eq "vdd"} {
        paint nsc
        box grow c 0.07
        paint nsd
        rect m1 $xstart [expr {$yr - 0.3}] $xvdd [expr {$yr + 0.3}]
        via 1 $xvdd $yr
    } else {
        sg13g2::subconn_draw
        rect m1 $xvss [expr {$yr - 0.3}] $x2 [expr {$yr + 0.3}]
        via 1 $xvss $yr
    }
}
rect nwell [expr {$xstart - 1.0}] $nwell_low [expr {$right + 1.0}] $nwell_high
foreach xs [list $xvss $xvdd] {
    rect m2 [expr {$xs - $strap / 2.0}] [expr {[lindex $rails 1] - 0.3}] \
        [expr {$xs + $strap / 2.0}] $ytop
}

# ----------------------------------------------------------------------------
# Tracks, stubs and trunks
# ----------------------------------------------------------------------------

# A net on two tracks or more, or a port, gets a trunk column over the
# devices, from the left
foreach key [lsort -dictionary [array names tracks]] {
    incr uses([lindex [split $key ,] 2])
}
set column [expr {$xstart + 0.5}]
foreach key [lsort -dictionary [array names tracks]] {
    set net [lindex [split $key ,] 2]
    if {![info exists trunks($net)] && ($uses($net) > 1 || $net in $ports)} {
        set trunks($net) $column
        set column [expr {$column + $trunk}]
    }
}

foreach key [array names tracks] {
    set net [lindex [split $key ,] 2]
    set y $tracks($key)
    set xs {}
    if {[info exists trunks($net)]} {
        lappend xs $trunks($net)
        via 3 $trunks($net) $y
        lappend heights($net) $y
    }
    foreach {x yp} $pins($key) {
        lappend xs $x
        rect m2 [expr {$x - 0.1}] [expr {min($y, $yp)}] [expr {$x + 0.1}] [expr {max($y, $yp)}]
        via 2 $x $y
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    rect m3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

foreach net [array names heights] {
    set x $trunks($net)
    set low [expr {[tcl::mathfunc::min {*}$heights($net)] - 0.15}]
    set high [expr {max($low + 1.3, [tcl::mathfunc::max {*}$heights($net)] + 0.15)}]
    rect m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
}

# ----------------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------------

set number 1
foreach net $ports {
    if {$net in {vdd vss}} {
        set x [set x$net]
        box values [expr {$x - 0.2}] [expr {$ytop - 1.0}] [expr {$x + 0.2}] [expr {$ytop - 0.6}]
        label $net c metal2
    } else {
        set x $trunks($net)
        set y [expr {[tcl::mathfunc::min {*}$heights($net)] + 0.5}]
        box values [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
        label $net c metal4
    }
    port make $number
    incr number
}

select top cell
gds write lna_bias.gds
quit -noprompt
