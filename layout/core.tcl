# core: bias and first-integrator op-amp, placed from the kit's Magic device generators

# ---- sizes ---------------------------------------------------------------------
# One line a device: model, finger width and length (um), fingers, drain gate source.
# Every finger is drawn as its own unit, and parallel units merge again in LVS.
# Names starting with D are dummies, with every terminal on the rail.
set sizes {
    MN1   nmos  0.5   4     22  nbias    nbias    VSS
    MN2   nmos  0.5   4     88  ndrain   nbias    rsource
    MT0   nmos  0.5   4     14  trimsum  nbias    VSS
    MT8   nmos  0.5   4      8  seg8     nbias    VSS
    MT4   nmos  0.5   4      4  seg4     nbias    VSS
    MT2   nmos  0.5   4      2  seg2     nbias    VSS
    MT1   nmos  0.5   4      1  seg1     nbias    VSS
    MS2   nmos  0.5   4     16  kick     nbias    VSS
    MCN   nmos  0.5   4      2  pcas     nbias    VSS
    MCL   nmos  0.5   4      2  nstack   nstack   VSS
    MN2C  nmos  2     1      1  pbias    ncas     ndrain
    MTC   nmos  2     1      1  mirror   ncas     trimsum
    MCU   nmos  0.15  8      1  ncas     ncas     nstack
    MS3   nmos  0.15  0.13   1  pbias    kick     VSS
    MS4   nmos  0.15  0.13   1  pcas     kick     VSS
    MW8   nmos  0.15  0.13   1  trimsum  TRIM3    seg8
    MW4   nmos  0.15  0.13   1  trimsum  TRIM2    seg4
    MW2   nmos  0.15  0.13   1  trimsum  TRIM1    seg2
    MW1   nmos  0.15  0.13   1  trimsum  TRIM0    seg1
    MP3   pmos  0.5   8     11  p3       pbias    VDD
    MP4   pmos  0.5   8     11  p4       pbias    VDD
    MP3C  pmos  1     1      1  pbias    pcas     p3
    MP4C  pmos  1     1      1  nbias    pcas     p4
    MCP   pmos  0.15  32     1  pcas     pcas     VDD
    MCS   pmos  0.5   8      1  ncas     pbias    VDD
    MS1   pmos  0.15  120    1  kick     VSS      VDD
    MQ    pmos  5.5   8      1  pq       mirror   VDD
    MQC   pmos  1     1      1  mirror   pcas     pq
    MO1   pmos  5.5   8      2  po1      mirror   VDD
    MO2   pmos  5.5   8      2  po2      mirror   VDD
    MO3   pmos  5.5   8      2  po3      mirror   VDD
    MO1C  pmos  2     1      1  IB1      pcas     po1
    MO2C  pmos  2     1      1  IB2      pcas     po2
    MO3C  pmos  2     1      1  ITEST    pcas     po3
    MB    nmos  4     2      1  IB1      IB1      VSS
    M5    nmos  4     2      1  TAIL     IB1      VSS
    M7    nmos  4     2      8  OUT      IB1      VSS
    M8    nmos  4     2      1  G9       IB1      VSS
    M1    nmos  2     10     2  D1       INN      TAIL
    M2    nmos  2     10     2  N1       INP      TAIL
    M3    pmos  2     3      2  D1       D1       VDD
    M4    pmos  2     3      2  N1       D1       VDD
    M6    pmos  5     0.5    8  OUT      N1       VDD
    M13   pmos  5     0.5    1  G13      G13      VDD
    M11   pmos  5     0.5    2  G9       G9       G13
    M9    pmos  7     1      1  N1       G9       NC
    DN4   nmos  0.5   4      0  VSS      VSS      VSS
    DN2   nmos  4     2      0  VSS      VSS      VSS
    DN10  nmos  2     10     0  VSS      VSS      VSS
    DP3   pmos  2     3      0  VDD      VDD      VDD
    DP05  pmos  5     0.5    0  VDD      VDD      VDD
    DP8   pmos  0.5   8      0  VDD      VDD      VDD
    DP8W  pmos  5.5   8      0  VDD      VDD      VDD
}

# Nine straight segments in series have the resistance of the schematic's rppd
# (w 0.5, l 18, eight bends) within 0.01 % in ngspice at tt, because each segment's heads
# add what its bend would have.
set resistor {w 0.5 l 18.4 segments 9 top rsource bottom VSS}
set capacitor {w 15.2 l 15.2 top OUT bottom NC}

set ports {VDD VSS INP INN OUT TRIM3 TRIM2 TRIM1 TRIM0 IB2 ITEST}

# ---- floorplan -------------------------------------------------------------------
# Rows from the bottom up: kind (nmos, pmos or a well net), then units left to right.

# The beta multiplier's NMOS and the trim segments share one array of unit fingers,
# each device spread evenly over it, folded into rows that alternate direction.
proc spread {counts} {
    set total 0
    foreach {name count} $counts {incr total $count}
    set slots {}
    foreach {name count} $counts {
        for {set k 0} {$k < $count} {incr k} {
            lappend slots [list [expr {($k + 0.5) * $total / double($count)}] $name]
        }
    }
    set order {}
    foreach slot [lsort -real -index 0 $slots] {lappend order [lindex $slot 1]}
    return $order
}

proc fold {units per_row dummy} {
    set rows {}
    set reverse 0
    for {set start 0} {$start < [llength $units]} {incr start $per_row} {
        set row [lrange $units $start [expr {$start + $per_row - 1}]]
        if {$reverse} {set row [lreverse $row]}
        lappend rows [concat $dummy $row $dummy]
        set reverse [expr {!$reverse}]
    }
    return $rows
}

proc alternate {first second count} {
    set row {}
    for {set k 0} {$k < $count} {incr k} {
        lappend row [expr {$k % 2 ? $second : $first}]
    }
    return $row
}

set array [spread {MN2 88 MN1 22 MT0 14 MT8 8 MT4 4 MT2 2 MT1 1}]

set floorplan {}
foreach row [fold $array 24 DN4] {lappend floorplan [list nmos $row]}
lappend floorplan [list nmos [concat DN4 MCL [lrepeat 8 MS2] MCN MCN [lrepeat 8 MS2] MCL DN4]]
lappend floorplan {nmos {MN2C MTC MCU MS3 MS4 MW8 MW4 MW2 MW1 RES}}
lappend floorplan {nmos {DN2 M7 M7 M7 M7 M5 MB M8 M7 M7 M7 M7 DN2}}
lappend floorplan {nmos {DN10 M1 M2 M2 M1 DN10}}
lappend floorplan {pmos {DP3 M3 M4 M4 M3 DP3}}
lappend floorplan {pmos {DP05 M6 M6 M6 M6 M13 M6 M6 M6 M6 DP05}}
lappend floorplan {G13 {M11 M11}}
lappend floorplan {N1 {M9}}
lappend floorplan [list pmos [concat DP8 [alternate MP3 MP4 11] DP8]]
lappend floorplan [list pmos [concat DP8 [alternate MP4 MP3 11] DP8]]
lappend floorplan {pmos {DP8W MO1 MO2 MO3 MQ MO3 MO2 MO1 DP8W}}
lappend floorplan {pmos {MP3C MP4C MQC MO1C MO2C MO3C MCS MCP}}
lappend floorplan {pmos {MS1}}
lappend floorplan {none {CAP}}

# ---- drawing rules (um) ----------------------------------------------------------
set pitch 0.6          ;# metal3 tracks and metal4 spines
set wire 0.3           ;# their width
set stub 0.2           ;# metal2 drops from a terminal to its track
set margin 0.7         ;# channel edge to the nearest track
set unit_gap 0.5
set tie_gap 0.6
set left_pad 1.6       ;# room at a row's left end for its tie's drop

# ---- helpers ---------------------------------------------------------------------
proc snap {value} {return [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc via {layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc label_point {name} {
    findlabel $name
    lassign [box values] x1 y1
    return [list [snap $x1] [snap $y1]]
}

# ---- device table ----------------------------------------------------------------
array set device {}
foreach {name model w l fingers drain gate source} $sizes {
    set device($name) [list $model $w $l $fingers $drain $gate $source]
}

# count the units in the floorplan against the table, so that a resize cannot drop a finger
foreach {name model w l fingers drain gate source} $sizes {
    if {[string index $name 0] eq "D"} continue
    set placed 0
    foreach row $floorplan {
        foreach unit [lindex $row 1] {if {$unit eq $name} {incr placed}}
    }
    if {$placed != $fingers} {
        puts stderr "core.tcl: $name has $fingers fingers in the table and $placed in the floorplan"
        exit 1
    }
}

# ---- terminals of each row (net, direction, layer) ---------------------------------
proc unit_terminals {unit} {
    global device resistor capacitor
    if {$unit eq "RES"} {
        return [list [list [dict get $resistor top] up 2] [list [dict get $resistor bottom] down 2] \
                    [list VSS down 2]]
    }
    if {$unit eq "CAP"} {
        return [list [list [dict get $capacitor top] up 4] [list [dict get $capacitor bottom] down 4]]
    }
    lassign $device($unit) model w l fingers drain gate source
    return [list [list $drain down 2] [list $source down 2] [list $gate up 2]]
}

proc tie_net {kind} {
    switch -- $kind {
        nmos {return VSS}
        pmos {return VDD}
        none {return ""}
        default {return $kind}
    }
}

# nets that leave each row downwards and upwards
set row_count [llength $floorplan]
for {set r 0} {$r < $row_count} {incr r} {
    lassign [lindex $floorplan $r] kind units
    set down {}
    set up {}
    set tie [tie_net $kind]
    if {$tie ne ""} {lappend down $tie}
    foreach unit $units {
        foreach terminal [unit_terminals $unit] {
            lassign $terminal net direction layer
            if {$direction eq "down"} {lappend down $net} else {lappend up $net}
        }
    }
    set row_down($r) [lsort -unique $down]
    set row_up($r) [lsort -unique $up]
}

# Channel c lies below row c: the gates of row c-1 on its lower tracks, the drains and
# sources of row c on its upper tracks. A net with tracks in several channels, and every
# port, gets a metal4 spine at the left edge that joins its tracks.
for {set c 0} {$c <= $row_count} {incr c} {
    set lower [expr {$c > 0 ? $row_up([expr {$c - 1}]) : {}}]
    set upper [expr {$c < $row_count ? $row_down($c) : {}}]
    set channel_tracks($c) {}
    foreach net $lower {lappend channel_tracks($c) [list $net lower]}
    foreach net $upper {lappend channel_tracks($c) [list $net upper]}
}

array set track_count {}
for {set c 0} {$c <= $row_count} {incr c} {
    foreach track $channel_tracks($c) {
        set net [lindex $track 0]
        if {![info exists track_count($net)]} {set track_count($net) 0}
        incr track_count($net)
    }
}
set spines {}
foreach net [lsort [array names track_count]] {
    if {$track_count($net) > 1 || [lsearch -exact $ports $net] >= 0} {lappend spines $net}
}
set x_spine0 1.0
array set spine_x {}
set k 0
foreach net $spines {
    set spine_x($net) [expr {$x_spine0 + $k * $pitch}]
    incr k
}
set x_left [expr {$x_spine0 + [llength $spines] * $pitch + 1.0}]

# ---- placement -------------------------------------------------------------------
cellname create core
load core
box values 0 0 0 0

set terminals {}       ;# channel, net, x, y, direction, layer, overhang past the point
set y 0.0
set x_right $x_left
array set track_y {}

proc draw_tie {kind x1 x2 y_bottom} {
    # NMOS rows get a substrate tie, PMOS rows an n-well tie, both along the row's foot
    global terminals stub
    if {$kind eq "nmos"} {
        set height 0.6
        rect psd $x1 $y_bottom $x2 [expr {$y_bottom + $height}]
        rect psc [expr {$x1 + 0.9}] [expr {$y_bottom + 0.22}] [expr {$x2 - 0.2}] [expr {$y_bottom + 0.38}]
    } else {
        set height 1.0
        rect nsd $x1 $y_bottom $x2 [expr {$y_bottom + $height}]
        rect nsc [expr {$x1 + 0.9}] [expr {$y_bottom + 0.42}] [expr {$x2 - 0.2}] [expr {$y_bottom + 0.58}]
    }
    set y_mid [expr {$y_bottom + $height / 2.0}]
    rect metal1 [expr {$x1 + 0.15}] [expr {$y_mid - 0.15}] [expr {$x2 - 0.1}] [expr {$y_mid + 0.15}]
    set x_drop [expr {$x1 + 0.4}]
    via via1 $x_drop $y_mid
    return [list $x_drop $y_mid $height]
}

for {set r 0} {$r < $row_count} {incr r} {
    lassign [lindex $floorplan $r] kind units

    # channel below the row
    set c $r
    set y [expr {$y + $margin}]
    foreach track $channel_tracks($c) {
        set track_y($c,[lindex $track 0],[lindex $track 1]) $y
        set y [expr {$y + $pitch}]
    }
    set y [expr {$y - $pitch + $margin}]

    # tie strip, then the units
    set tie [tie_net $kind]
    set y_tie $y
    if {$tie ne ""} {
        set tie_height [expr {$kind eq "nmos" ? 0.6 : 1.0}]
        set y [expr {$y + $tie_height + $tie_gap}]
    }
    set y_row $y
    set x [expr {$x_left + $left_pad}]
    set y_top $y_row
    set index 0
    foreach unit $units {
        set instance "${unit}_${r}_${index}"
        incr index
        box values [snap $x] [snap $y_row] [snap $x] [snap $y_row]
        if {$unit eq "RES"} {
            lassign [list [dict get $resistor w] [dict get $resistor l] [dict get $resistor segments]] w l n
            magic::gencell sg13g2::rppd $instance w $w l $l nx $n bar 0
        } elseif {$unit eq "CAP"} {
            magic::gencell sg13g2::cap_cmim $instance w [dict get $capacitor w] l [dict get $capacitor l]
        } else {
            lassign $device($unit) model w l
            # On a short or narrow gate the generator's poly contact comes within 0.16 um of the
            # drain and source metal, so it is moved up.
            set extra [expr {$l < 0.45 || $w < 0.3 ? {gate_to_polycont 0.36} : {}}]
            magic::gencell sg13g2::sg13_lv_$model $instance w $w l $l nf 1 topc 1 botc 0 {*}$extra
        }
        select cell $instance
        lassign [box values] bx1 by1 bx2 by2
        select clear
        set y_top [expr {max($y_top, $by2)}]

        if {$unit eq "RES"} {
            # segments in series: jumpers alternate between the bottom and top heads
            set n [dict get $resistor segments]
            for {set k 0} {$k < $n - 1} {incr k} {
                set side [expr {$k % 2 ? "R1" : "R2"}]
                lassign [label_point $instance/${side}_$k] xa ya
                lassign [label_point $instance/${side}_[expr {$k + 1}]] xb yb
                rect metal2 [expr {$xa - 0.18}] [expr {$ya - 0.15}] [expr {$xb + 0.18}] [expr {$ya + 0.15}]
            }
            lassign [label_point $instance/R1_0] xt yt
            lassign [label_point $instance/R2_[expr {$n - 1}]] xe ye
            lassign [label_point $instance/B] xg yg
            rect metal1 [expr {$xg - 0.15}] [expr {$yg - 0.15}] [expr {$xg + 0.15}] [expr {$yg + 0.15}]
            via via1 $xg $yg
            lappend terminals [list [expr {$r + 1}] [dict get $resistor top] $xt $yt up 2 0.1]
            lappend terminals [list $r [dict get $resistor bottom] $xe $ye down 2 0.1]
            lappend terminals [list $r VSS $xg $yg down 2 0.15]
        } elseif {$unit eq "CAP"} {
            # top plate: TopMetal1 out past the cap's top edge, then down to metal4
            lassign [label_point $instance/C1] xt yt
            set y_via [expr {$by2 + 1.8}]
            rect metal6 [expr {$xt - 0.9}] [expr {$by2 - 1.2}] [expr {$xt + 0.9}] [expr {$y_via + 0.9}]
            via via5 $xt $y_via 0.62
            rect metal5 [expr {$xt - 0.5}] [expr {$y_via - 0.5}] [expr {$xt + 0.5}] [expr {$y_via + 0.5}]
            via via4 $xt $y_via
            set y_top [expr {max($y_top, $y_via + 0.9)}]
            # bottom plate: metal5 rim outside the MIM, down to metal4 in a corner
            set xb [expr {$bx2 - 0.3}]
            set yb [expr {$by1 + 0.3}]
            via via4 $xb $yb
            lappend terminals [list [expr {$r + 1}] [dict get $capacitor top] $xt $y_via up 4 0.15]
            lappend terminals [list $r [dict get $capacitor bottom] $xb $yb down 4 0.15]
        } else {
            lassign $device($unit) model w l fingers drain gate source
            foreach {pin net direction} [list D $drain down S $source down G $gate up] {
                lassign [label_point $instance/$pin] px py
                set channel [expr {$direction eq "up" ? $r + 1 : $r}]
                lappend terminals [list $channel $net $px $py $direction 2 0.1]
                # a narrow finger's contact pad is below Metal1's least area
                if {$w < 0.3 && $pin ne "G"} {
                    rect metal1 [expr {$px - 0.15}] [expr {$py - 0.3}] [expr {$px + 0.15}] [expr {$py + 0.1}]
                }
            }
        }
        set x [expr {$bx2 + $unit_gap}]
    }
    set x_end [expr {$x - $unit_gap + 0.6}]
    set x_right [expr {max($x_right, $x_end)}]

    if {$tie ne ""} {
        if {$kind eq "nmos"} {
            lassign [draw_tie nmos $x_left $x_end $y_tie] xd yd
        } else {
            lassign [draw_tie pmos $x_left $x_end $y_tie] xd yd
            rect nwell [expr {$x_left - 0.5}] [expr {$y_tie - 0.5}] [expr {$x_end + 0.5}] $y_top
        }
        lappend terminals [list $r $tie $xd $yd down 2 0.15]
    }
    set y $y_top
}

# top channel
set c $row_count
set y [expr {$y + $margin}]
foreach track $channel_tracks($c) {
    set track_y($c,[lindex $track 0],[lindex $track 1]) $y
    set y [expr {$y + $pitch}]
}
set y_ceiling [expr {$y - $pitch + $margin}]

# ---- routing ---------------------------------------------------------------------
# Each terminal drops straight to its net's track in the channel beside its row.
array set track_x1 {}
array set track_x2 {}
foreach terminal $terminals {
    lassign $terminal c net px py direction layer overhang
    set group [expr {$direction eq "up" ? "lower" : "upper"}]
    set ty $track_y($c,$net,$group)
    set half [expr {$layer == 2 ? $stub / 2.0 : $wire / 2.0}]
    set metal [expr {$layer == 2 ? "metal2" : "metal4"}]
    set cut [expr {$layer == 2 ? "via2" : "via3"}]
    if {$direction eq "down"} {
        rect $metal [expr {$px - $half}] [expr {$ty - $wire / 2.0}] [expr {$px + $half}] [expr {$py + $overhang}]
    } else {
        rect $metal [expr {$px - $half}] [expr {$py - $overhang}] [expr {$px + $half}] [expr {$ty + $wire / 2.0}]
    }
    via $cut $px $ty
    set key "$c,$net,$group"
    if {![info exists track_x1($key)]} {
        set track_x1($key) $px
        set track_x2($key) $px
    }
    set track_x1($key) [expr {min($track_x1($key), $px)}]
    set track_x2($key) [expr {max($track_x2($key), $px)}]
}

array set spine_y1 {}
array set spine_y2 {}
foreach key [array names track_x1] {
    lassign [split $key ,] c net group
    set ty $track_y($key)
    set x1 [expr {$track_x1($key) - 0.3}]
    set x2 [expr {$track_x2($key) + 0.3}]
    if {[info exists spine_x($net)]} {
        set sx $spine_x($net)
        set x1 [expr {min($x1, $sx - $wire / 2.0)}]
        via via3 $sx $ty
        if {![info exists spine_y1($net)]} {
            set spine_y1($net) $ty
            set spine_y2($net) $ty
        }
        set spine_y1($net) [expr {min($spine_y1($net), $ty)}]
        set spine_y2($net) [expr {max($spine_y2($net), $ty)}]
    }
    if {$x2 - $x1 < 1.0} {set x2 [expr {$x1 + 1.0}]}
    rect metal3 $x1 [expr {$ty - $wire / 2.0}] $x2 [expr {$ty + $wire / 2.0}]
}

foreach net $spines {
    set sx $spine_x($net)
    set y1 [expr {$spine_y1($net) - 0.5}]
    set y2 [expr {max($spine_y2($net) + 0.5, $y1 + 1.0)}]
    rect metal4 [expr {$sx - $wire / 2.0}] $y1 [expr {$sx + $wire / 2.0}] $y2
    if {[lsearch -exact $ports $net] >= 0} {
        box values [snap [expr {$sx - 0.1}]] [snap $y1] [snap [expr {$sx + 0.1}]] [snap [expr {$y1 + 0.2}]]
        label $net c metal4
        port make
    }
}

# ---- output ----------------------------------------------------------------------
select top cell
puts "core: [format %.2f [expr {$x_right + 0.5}]] x [format %.2f $y_ceiling] um, [llength $spines] spines"
file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
