load pump_core
snap internal
box values 0 0 0 0

# SETTINGS
set mp1_fingers 12                ;# MP1 at 10 um a finger
set row_margin 2.0                ;# from a device's outline to its slot edge
set channel_bottom 7.0            ;# clear of the highest tie-ring via
set track_space 0.6

# DEVICES
# name, model, w per finger, l, fingers, then the nets on drain, gate, source and bulk; for a capacitor, its
# side and its top and bottom plate nets. The order is the order of the row, from left to right: each gate
# control sits beside the switch it drives, to keep G1 and G2 short.
set devices [list \
    [list vc1_pi1 sg13_lv_pmos 2 0.13 1   vc1_off1b OFF1 VDD VDD] \
    [list vc1_ni1 sg13_lv_nmos 1 0.13 1   vc1_off1b OFF1 VSS VSS] \
    [list vc1_pi2 sg13_lv_pmos 4 0.13 1   vc1_kick vc1_off1b VDD VDD] \
    [list vc1_ni2 sg13_lv_nmos 2 0.13 1   vc1_kick vc1_off1b VSS VSS] \
    [list vc1_pk  sg13_lv_pmos 4 0.13 4   vc1_kickn vc1_kick VDD VDD] \
    [list vc1_nk  sg13_lv_nmos 4 0.13 2   vc1_kickn vc1_kick VSS VSS] \
    [list vc1_ndn sg13_hv_nmos 5 0.6 2    G1 vc1_off1b VSS VSS] \
    [list vc1_pcl sg13_hv_pmos 1 0.5 1    vc1_z G1 V1 W1] \
    [list vc1_pup sg13_hv_pmos 6 0.5 4    G1 vc1_z V1 W1] \
    [list w1a     sg13_hv_pmos 5 0.5 2    W1 V1 VDD W1] \
    [list w1b     sg13_hv_pmos 5 0.5 2    W1 VDD V1 W1] \
    [list mp1     sg13_hv_pmos 10 0.5 $mp1_fingers V1 G1 VDD W1] \
    [list ma      sg13_hv_pmos 10 0.5 2   VA G2 V1 WA] \
    [list waa     sg13_hv_pmos 5 0.5 2    WA VA V1 WA] \
    [list wab     sg13_hv_pmos 5 0.5 2    WA V1 VA WA] \
    [list pf      sg13_hv_pmos 5 0.5 8    G2 V1 VA WH] \
    [list vc2_nc  sg13_hv_nmos 5 0.6 6    G2 VDD vc2_nmid VSS] \
    [list vc2_pa  sg13_hv_pmos 6 0.5 1    G2 vc2_g2b VH VH] \
    [list vc2_pb  sg13_hv_pmos 1 1.0 1    vc2_g2b G2 VH VH] \
    [list vc2_nbh sg13_hv_nmos 4 0.6 1    vc2_g2b VDD vc2_nbm VSS] \
    [list vc2_cb  cap_cmim 5 5 1          vc2_g2b vc2_kick - -] \
    [list vc2_nbl sg13_lv_nmos 2 0.13 1   vc2_nbm vc2_w VSS VSS] \
    [list vc2_ns  sg13_lv_nmos 5 0.13 2   vc2_nmid vc2_on2d VSS VSS] \
    [list vc2_cb2 cap_cmim 8 8 1          vc2_g2b vc2_on2d - -] \
    [list vc2_pi2 sg13_lv_pmos 2 0.13 1   vc2_on2d vc2_on2b VDD VDD] \
    [list vc2_ni2 sg13_lv_nmos 1 0.13 1   vc2_on2d vc2_on2b VSS VSS] \
    [list vc2_pi1 sg13_lv_pmos 1 0.13 1   vc2_on2b ON2 VDD VDD] \
    [list vc2_ni1 sg13_lv_nmos 0.5 0.13 1 vc2_on2b ON2 VSS VSS] \
    [list vc2_pk  sg13_lv_pmos 1 0.13 1   vc2_kick vc2_w VDD VDD] \
    [list vc2_nk  sg13_lv_nmos 0.5 0.13 1 vc2_kick vc2_w VSS VSS] \
    [list vc2_nw1 sg13_lv_nmos 0.5 0.13 1 vc2_w ON2 VSS VSS] \
    [list vc2_nw2 sg13_lv_nmos 0.5 0.13 1 vc2_w vc2_armedb VSS VSS] \
    [list vc2_pw2 sg13_lv_pmos 2 0.13 1   vc2_w vc2_armedb vc2_wm VDD] \
    [list vc2_pw1 sg13_lv_pmos 2 0.13 1   vc2_wm ON2 VDD VDD] \
    [list vc2_nr1 sg13_lv_nmos 0.5 0.13 1 vc2_armedb ON2 VSS VSS] \
    [list vc2_nr2 sg13_lv_nmos 0.5 0.13 1 vc2_armedb vc2_armed VSS VSS] \
    [list vc2_pr2 sg13_lv_pmos 1 0.13 1   vc2_armedb vc2_armed vc2_rm VDD] \
    [list vc2_pr1 sg13_lv_pmos 1 0.13 1   vc2_rm ON2 VDD VDD] \
    [list vc2_ns1 sg13_lv_nmos 0.5 0.13 1 vc2_armed PH2 VSS VSS] \
    [list vc2_ns2 sg13_lv_nmos 0.5 0.13 1 vc2_armed vc2_armedb VSS VSS] \
    [list vc2_ps2 sg13_lv_pmos 1 0.13 1   vc2_armed vc2_armedb vc2_sm VDD] \
    [list vc2_ps1 sg13_lv_pmos 1 0.13 1   vc2_sm PH2 VDD VDD] \
    [list wha     sg13_hv_pmos 5 0.5 2    WH VH VA WH] \
    [list whb     sg13_hv_pmos 5 0.5 2    WH VA VH WH] \
    [list vha     sg13_hv_pmos 5 0.5 8    VH V1 VA WH] \
    [list vhb     sg13_hv_pmos 5 0.5 8    VH VA VOUT VH] \
    [list vhp     sg13_hv_pmos 2 0.5 1    VH VOUT VDD VH] \
    [list md      sg13_hv_pmos 10 0.5 10  VOUT V1 VA WD] \
    [list ms      sg13_hv_pmos 5 0.5 4    VOUT VOUT VA WD] \
    [list wda     sg13_hv_pmos 5 0.5 2    WD VOUT VA WD] \
    [list wdb     sg13_hv_pmos 5 0.5 2    WD VA VOUT WD] \
]

# CAPACITOR ARRAYS
# name, unit side, columns, rows, top plate net, bottom plate net. The flying capacitors, the held rail and
# VC1's boost capacitor form one row above the channel; the reservoir CB sits above them.
set flying [list \
    [list cz  22.0 1 1 vc1_z vc1_kickn] \
    [list c1  57.7 4 1 V1 PH1] \
    [list ca  57.7 2 1 VA PH2] \
    [list ch  63.0 1 1 VH VSS] \
]
set reservoir [list cb 75.0 5 5 VOUT VSS]

# TRACKS
# Channel tracks from the bottom up: net and height. Nets of VC1 and VC2 lie in separate stretches of the
# same tracks. The nets inside VC1 and VC2 and the gate controls are narrow and come first, because their
# drops and tracks load the small devices of VC2.
set tracks [list \
    {vc1_off1b vc2_on2b} 0.5 \
    {vc1_kick vc2_on2d} 0.5 \
    {vc1_kickn vc2_sm} 0.5 \
    {vc1_z vc2_armed} 0.5 \
    vc2_armedb 0.5 \
    vc2_rm 0.5 \
    vc2_wm 0.5 \
    vc2_w 0.5 \
    vc2_kick 0.5 \
    vc2_g2b 0.5 \
    vc2_nmid 0.5 \
    vc2_nbm 0.5 \
    OFF1 0.5 \
    ON2 0.5 \
    G1 0.5 \
    G2 0.5 \
    W1 0.5 \
    WA 0.5 \
    WD 0.5 \
    WH 0.5 \
    VH 1.0 \
    VDD 3.0 \
    VSS 3.0 \
    V1 3.0 \
    VA 3.0 \
    VOUT 3.0 \
    PH1 4.0 \
    PH2 4.0 \
]
set ports {VDD VSS PH1 OFF1 PH2 ON2 V1 VA VOUT}

# HELPERS

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A via of the given kind centred on x y, with both metals grown around it
proc via {kind x y width height {grow 0.06}} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4 via5 metal5} $kind]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6} $kind]
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    # TopMetal1 must enclose TopVia1 by 0.42 um.
    set top_grow [expr {$kind eq "via5" ? 0.45 : $grow}]
    rect $lower [expr {$x - $w - $grow}] [expr {$y - $h - $grow}] [expr {$x + $w + $grow}] [expr {$y + $h + $grow}]
    rect $upper [expr {$x - $w - $top_grow}] [expr {$y - $h - $top_grow}] [expr {$x + $w + $top_grow}] [expr {$y + $h + $top_grow}]
    rect $kind [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

# Moves the named instance so that its outline centre lands on x y
proc place {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set llx [expr {$x - ($x2 - $x1) / 2.0}]
    set lly [expr {$y - ($y2 - $y1) / 2.0}]
    move to ${llx}um ${lly}um
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Size of a generated instance without placing it
proc outline {name} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Every vertical that drops to a track: net -> list of {x width layer start}
array set drops {}
proc drop {net x width layer top} {
    global drops
    lappend drops($net) [list $x $width $layer $top]
}

# TRANSISTOR ROW
# Diffusions are centred on y = 0. Drains leave to the left, sources to the right, the gate and the tie ring
# straight up, each by a Metal2 vertical into the channel.
proc transistor {name model w l nf drain gate source bulk x} {
    set single [expr {$nf == 1}]
    set strip_via [expr {$single ? 0 : 60}]
    # Gate contacts at both ends: without the bottom ones the generator's pSD stops short of the gate
    # (pSD.i, pSD.j).
    box values 0 0 0 0
    magic::gencell sg13g2::$model $name w $w l $l nf $nf guard 1 conn_gates 1 topc 1 botc 1 \
        viagate 100 viasrc $strip_via viadrn $strip_via
    lassign [outline $name] width height
    set cx [expr {$x + $width / 2.0}]
    place $name $cx 0

    # Finger pitch and tie-ring offsets as the generator draws them
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0}]
    set ring_left [expr {$cx - $half - 0.51}]
    set ring_right [expr {$cx + $half + 0.51}]
    set ring_top [expr {$w / 2.0 + 0.59}]
    set wide [expr {$nf >= 8}]
    set vertical [expr {$wide ? 0.8 : 0.4}]
    set bar [expr {$wide ? 1.0 : 0.4}]
    set drain_x [expr {$ring_left - 0.8 - $vertical / 2.0}]
    set source_x [expr {$ring_right + 0.8 + $vertical / 2.0}]

    if {$single} {
        # One finger: a Metal2 stub from each contact straight out to its vertical. It is thin enough to
        # clear the gate pads of the narrowest devices, so its via takes its end cap along the stub.
        foreach strip [list [expr {$cx - $pitch / 2.0}] [expr {$cx + $pitch / 2.0}]] end [list $drain_x $source_x] {
            rect metal1 [expr {$strip - 0.15}] -0.15 [expr {$strip + 0.15}] 0.15
            rect via1 [expr {$strip - 0.1}] -0.1 [expr {$strip + 0.1}] 0.1
            rect metal2 [expr {min($strip, $end) - 0.15}] -0.1 [expr {max($strip, $end) + 0.15}] 0.1
        }
        set drain_y 0
        set source_y 0
    } else {
        # Several fingers: Metal3 bars over the generator's Metal2 strips, which cover the middle 60 % of
        # each diffusion strip and so clear the gate pads.
        set drain_y [expr {-0.15 * $w}]
        set source_y [expr {0.15 * $w}]
        set drain_end $drain_x
        set source_end $source_x
        for {set k 0} {$k <= $nf} {incr k} {
            set strip [expr {$cx - $half + $k * $pitch}]
            if {$k % 2 == 0} {
                set y $drain_y
                set drain_end [expr {max($drain_end, $strip)}]
            } else {
                set y $source_y
                set source_end [expr {min($source_end, $strip)}]
            }
            rect via2 [expr {$strip - 0.1}] [expr {$y - $bar / 2.0 + 0.05}] [expr {$strip + 0.1}] [expr {$y + $bar / 2.0 - 0.05}]
        }
        rect metal3 [expr {$drain_x - $vertical / 2.0}] [expr {$drain_y - $bar / 2.0}] [expr {$drain_end + 0.15}] [expr {$drain_y + $bar / 2.0}]
        rect metal3 [expr {$source_end - 0.15}] [expr {$source_y - $bar / 2.0}] [expr {$source_x + $vertical / 2.0}] [expr {$source_y + $bar / 2.0}]
        via via2 $drain_x $drain_y [expr {$vertical - 0.12}] [expr {$bar - 0.12}] 0.06
        via via2 $source_x $source_y [expr {$vertical - 0.12}] [expr {$bar - 0.12}] 0.06
    }
    drop $drain $drain_x $vertical metal2 $drain_y
    drop $source $source_x $vertical metal2 $source_y

    # Gate from the middle pad of the generator's Metal2 gate bar; a lone bottom pad is grown to the least
    # Metal2 area.
    set gate_x [expr {$cx + ($nf % 2 ? 0 : $pitch / 2.0)}]
    drop $gate $gate_x 0.3 metal2 [expr {$w / 2.0 + 0.22}]
    if {$single} {
        rect metal2 [expr {$gate_x - 0.35}] [expr {-$w / 2.0 - 0.365}] [expr {$gate_x + 0.35}] [expr {-$w / 2.0 - 0.075}]
    }

    # Tie ring from its top left corner
    rect metal1 [expr {$ring_left - 0.48}] [expr {$ring_top - 0.18}] [expr {$ring_left + 0.08}] [expr {$ring_top + 0.18}]
    via via1 [expr {$ring_left - 0.3}] $ring_top 0.24 0.24 0.06
    drop $bulk [expr {$ring_left - 0.3}] 0.36 metal2 $ring_top
    return $width
}

# A small cap_cmim in the row, centred on y = 0: the top plate leaves north on TopMetal1 and the bottom plate
# east on Metal5, each down a via stack to a Metal2 vertical.
proc row_capacitor {name side top bottom x} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    lassign [outline $name] width height
    set cx [expr {$x + $width / 2.0}]
    place $name $cx 0
    set top_y [expr {$side / 2.0 + 3.0}]
    set bottom_x [expr {$x + $width + 2.0}]
    rect metal6 [expr {$cx - 1.5}] 0 [expr {$cx + 1.5}] [expr {$top_y + 1.5}]
    rect metal5 $cx -1.5 [expr {$bottom_x + 1.0}] 1.5
    via via5 $cx $top_y 1.6 1.6 0.1
    foreach kind {via4 via3 via2} {
        via $kind $cx $top_y 0.8 0.8 0.1
        via $kind $bottom_x 0 0.8 0.8 0.1
    }
    drop $top $cx 0.6 metal2 $top_y
    drop $bottom $bottom_x 0.6 metal2 0
    return [expr {$width + 3.0}]
}

set x $row_margin
foreach device $devices {
    lassign $device name model w l nf drain gate source bulk
    if {$model eq "cap_cmim"} {
        set width [row_capacitor $name $w $drain $gate $x]
    } else {
        set width [transistor $name $model $w $l $nf $drain $gate $source $bulk $x]
    }
    set x [expr {$x + $width + 2 * $row_margin}]
}
set row_right $x
puts "transistor row: 0 to $row_right"

# CHANNEL
set y $channel_bottom
array set track_y {}
array set track_h {}
foreach {names height} $tracks {
    foreach net $names {
        set track_y($net) [expr {$y + $height / 2.0}]
        set track_h($net) $height
    }
    set y [expr {$y + $height + $track_space}]
}
set channel_top $y

# CAPACITOR ROW
# Each array has its bottom plate bar (Metal5) and, below it, its top plate bar (TopMetal1). Both drop to
# the channel on Metal4.
proc cap_array {name side columns rows top_net bottom_net x y {drops 1}} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $side l $side nx $columns ny $rows lmax 75 wmax 75
    lassign [outline $name] width height
    # Leave room for the two bars under the array.
    set array_bottom [expr {$y + 9.0}]
    place $name [expr {$x + $width / 2.0}] [expr {$array_bottom + $height / 2.0}]
    set right [expr {$x + $width}]
    set pitch [expr {$side + 1.8}]

    # Bottom plate bar joins the Metal5 columns
    rect metal5 $x [expr {$y + 5.0}] $right [expr {$array_bottom + 0.5}]
    # Top plate columns run down over it to their own bar
    for {set column 0} {$column < $columns} {incr column} {
        set left [expr {$x + 0.8 + $column * $pitch}]
        rect metal6 $left $y [expr {$left + $side - 0.4}] [expr {$array_bottom + 2.0}]
    }
    rect metal6 $x $y $right [expr {$y + 3.0}]

    # Drops, alternating top and bottom plate, one pair a column
    for {set column 0} {$drops && $column < $columns} {incr column} {
        set middle [expr {$x + 0.8 + $column * $pitch + ($side - 0.4) / 2.0}]
        set top_x [expr {$middle - min(4.0, $side / 4.0)}]
        set bottom_x [expr {$middle + min(4.0, $side / 4.0)}]
        via via5 $top_x [expr {$y + 1.5}] 1.6 1.6 0.1
        via via4 $top_x [expr {$y + 1.5}] 1.6 1.6 0.1
        drop $top_net $top_x 2.0 metal4 [expr {$y + 1.5}]
        via via4 $bottom_x [expr {$y + 6.5}] 1.6 1.6 0.1
        drop $bottom_net $bottom_x 2.0 metal4 [expr {$y + 6.5}]
    }
    return [list $right [expr {$array_bottom + $height}]]
}

set x $row_margin
set row_top 0
foreach capacitor $flying {
    lassign $capacitor name side columns rows top_net bottom_net
    lassign [cap_array $name $side $columns $rows $top_net $bottom_net $x [expr {$channel_top + 3.0}]] right top
    puts "array $name: $x to $right"
    set x [expr {$right + 6.0}]
    set row_top [expr {max($row_top, $top)}]
}

# RESERVOIR
# CB drops to the channel through a lane right of the capacitor row: TopMetal1 for VOUT, Metal5 for VSS.
lassign $reservoir name side columns rows top_net bottom_net
set cb_y [expr {$row_top + 6.0}]
lassign [cap_array $name $side $columns $rows $top_net $bottom_net $row_margin $cb_y 0] cb_right cb_top
set lane [expr {max($x, $cb_right + 6.0)}]
set lane_bottom [expr {$channel_top + 3.0}]
rect metal6 $cb_right $cb_y [expr {$lane + 4.0}] [expr {$cb_y + 3.0}]
rect metal6 $lane $lane_bottom [expr {$lane + 4.0}] [expr {$cb_y + 3.0}]
rect metal5 $cb_right [expr {$cb_y + 5.0}] [expr {$lane + 12.0}] [expr {$cb_y + 9.5}]
rect metal5 [expr {$lane + 8.0}] $lane_bottom [expr {$lane + 12.0}] [expr {$cb_y + 9.5}]
for {set k 0} {$k < 2} {incr k} {
    set drop_y [expr {$lane_bottom + 1.5 + 4.0 * $k}]
    via via5 [expr {$lane + 2.0}] $drop_y 1.6 1.6 0.1
    via via4 [expr {$lane + 2.0}] $drop_y 1.6 1.6 0.1
    via via4 [expr {$lane + 10.0}] $drop_y 1.6 1.6 0.1
}
drop $top_net [expr {$lane + 2.0}] 2.0 metal4 [expr {$lane_bottom + 5.5}]
drop $bottom_net [expr {$lane + 10.0}] 2.0 metal4 [expr {$lane_bottom + 5.5}]

# TRACKS AND DROPS
foreach net [array names drops] {
    if {![info exists track_y($net)]} {
        error "net $net has no track"
    }
    set low 1e9
    set high -1e9
    set y $track_y($net)
    set h $track_h($net)
    foreach item $drops($net) {
        lassign $item dx dw layer from
        rect $layer [expr {$dx - $dw / 2.0}] [expr {min($from, $y)}] [expr {$dx + $dw / 2.0}] [expr {max($from, $y)}]
        set kind [expr {$layer eq "metal2" ? "via2" : "via3"}]
        via $kind $dx $y [expr {max($dw - 0.12, 0.26)}] [expr {$h - 0.12}] 0.06
        set low [expr {min($low, $dx - $dw / 2.0)}]
        set high [expr {max($high, $dx + $dw / 2.0)}]
    }
    set span($net) [list $low $high]
    rect metal3 $low [expr {$y - $h / 2.0}] $high [expr {$y + $h / 2.0}]
}

# Nets that share a track must not meet.
foreach {names height} $tracks {
    foreach a $names {
        foreach b $names {
            if {$a ne $b && [info exists span($a)] && [info exists span($b)]} {
                lassign $span($a) a1 a2
                lassign $span($b) b1 b2
                if {$a1 < $b2 + 1.0 && $b1 < $a2 + 1.0} {
                    error "tracks of $a and $b overlap"
                }
            }
        }
    }
}

# PORTS
set index 1
foreach net $ports {
    set y $track_y($net)
    set low [lindex $span($net) 0]
    box values ${low}um [expr {$y - 0.2}]um [expr {$low + 1.0}]um [expr {$y + 0.2}]um
    label $net c metal3
    port make $index
    incr index
}

# OUTPUT
select top cell
puts "pump_core outline: [box values]"
file mkdir build/gds
gds write build/gds/pump_core.gds
quit -noprompt
