# core: bias and first-integrator op-amp, placed from the kit's Magic device generators

# ---- sizes ---------------------------------------------------------------------
# One line a device: model, finger width and length (um), fingers, drain gate source.
# Every finger is drawn as its own unit, and parallel units merge again in LVS.
# Names starting with D are dummies, with every terminal on the tie net of their segment.
set sizes {
    MN1   nmos  0.5   4     22  nbias    nbias    VSS
    MN2   nmos  0.5   4     88  ndrain   nbias    rsource
    MCN   nmos  0.5   4     22  pcasn    nbias    VSS
    MS2   nmos  0.5   4     16  kick     nbias    VSS
    MT0   nmos  0.5   4     14  trimsum  nbias    VSS
    MT8   nmos  0.5   4      8  seg8     nbias    VSS
    MT4   nmos  0.5   4      4  seg4     nbias    VSS
    MT2   nmos  0.5   4      2  seg2     nbias    VSS
    MT1   nmos  0.5   4      1  seg1     nbias    VSS
    MN2C  nmos  2     1      1  pbias    ncas     ndrain
    MCNC  nmos  1     1      1  pcas     ncas     pcasn
    MCU   nmos  2     1      1  ncas     ncas     nres
    MTC   nmos  2     1      1  mirror   ncas     trimsum
    MS3   nmos  0.15  0.13   1  pbias    kick     VSS
    MS4   nmos  0.15  0.13   1  pcas     kick     VSS
    MW8   nmos  0.15  0.13   1  trimsum  TRIM3    seg8
    MW4   nmos  0.15  0.13   1  trimsum  TRIM2    seg4
    MW2   nmos  0.15  0.13   1  trimsum  TRIM1    seg2
    MW1   nmos  0.15  0.13   1  trimsum  TRIM0    seg1
    MP3   pmos  0.5   16     6  p3       pbias    VDD
    MP4   pmos  0.5   16     6  p4       pbias    VDD
    MCS   pmos  0.5   16     6  ncas     pbias    VDD
    MQ    pmos  0.5   16     6  pq       mirror   VDD
    MO1   pmos  0.5   16    12  po1      mirror   VDD
    MO2   pmos  0.5   16    12  po2      mirror   VDD
    MO3   pmos  0.5   16    12  po3      mirror   VDD
    MCP   pmos  2.3   16     1  pcas     pcas     VDD
    MP3C  pmos  8     1      1  pbias    pcas     p3
    MP4C  pmos  8     1      1  nbias    pcas     p4
    MQC   pmos  8     1      1  mirror   pcas     pq
    MO1C  pmos  8     1      2  IB1      pcas     po1
    MO2C  pmos  8     1      2  IB2      pcas     po2
    MO3C  pmos  8     1      2  ITEST    pcas     po3
    MS1   pmos  0.15  120    1  kick     VSS      VDD
    MB    nmos  4     16     1  IB1      IB1      VSS
    M5    nmos  4     16     2  TAIL     IB1      VSS
    M7    nmos  4     16    16  OUT      IB1      VSS
    M8    nmos  4     16     1  G9       IB1      VSS
    M1    nmos  10    10     4  D1       INN      TAIL
    M2    nmos  10    10     4  N1       INP      TAIL
    M3    pmos  10    16     6  D1       D1       VDD
    M4    pmos  10    16     6  N1       D1       VDD
    M6    pmos  5     1     16  OUT      N1       VDD
    M13   pmos  5     1      1  G13      G13      VDD
    M11   pmos  5     1      4  G9       G9       G13
    M9    pmos  3.125 1      4  N1       G9       NC
    DN4   nmos  0.5   4      0  -        -        -
    DN16  nmos  4     16     0  -        -        -
    DN10  nmos  10    10     0  -        -        -
    DP16  pmos  10    16     0  -        -        -
    DPU   pmos  0.5   16     0  -        -        -
    DP1   pmos  5     1      0  -        -        -
}

# Straight segments in series stand for the schematic's rppd (w 0.5, l 18, one bend fewer
# than segments), because each segment's heads add about what its bend would have. In
# ngspice at tt XR's chain is 0.003 % and XRN's 0.21 % below the schematic's device. XR and
# XRN share the segment, so their ratio holds.
set resistors {
    XR   {w 0.5 l 18.4 segments 9  top rsource bottom VSS}
    XRN  {w 0.5 l 18.4 segments 41 top nres    bottom VSS}
}
set capacitor {w 16.6 l 16.6 top OUT bottom NC}

set ports {VDD VSS INP INN OUT TRIM3 TRIM2 TRIM1 TRIM0 IB2 ITEST}

# ---- floorplan -------------------------------------------------------------------
# Rows from the bottom up. A row holds segments left to right: name, tie net (VSS for
# NMOS, VDD or a well's own net for PMOS, none), orientation and units.
#   up      gates, drains and sources leave upwards, tie strip below
#   down    the units are flipped and leave downwards, tie strip above
#   split   gates leave upwards, drains and sources downwards, tie strip below
#   pair    two lines of units {lower upper} about one tie strip: the lower line
#           leaves downwards, the upper upwards; a fifth field staggers the lower line
# A terminal on the segment's tie net goes straight to its strip.

# The bias NMOS array is point-symmetric about its centre: the unit at (row, column) has
# its like at (6 - row, 25 - column). The trim segments fill the middle row, with a dummy
# opposite XMT1's single unit, and XMT0 stands next to XMN1 in the rows beside it.
proc spread {counts} {
    set total 0
    foreach {name count} $counts {incr total $count}
    set slots {}
    foreach {name count} $counts {
        for {set k 0} {$k < $count} {incr k} {
            lappend slots [list [expr {($k + 0.5) * $total / double($count)}] $name]
        }
    }
    return [lmap slot [lsort -real -index 0 $slots] {lindex $slot 1}]
}
set outer [concat DN4 [spread {MN2 11 MCN 5 MS2 8}] DN4]
set next [spread {MN2 20 MCN 6}]
set inner [spread {MN2 13 MN1 6 MT0 7}]
set half {MN1 MN1 MN1 MN1 MN1 MT8 MT8 MT8 MT8 MT4 MT4 MT2 MT1}
set middle [concat $half [lreverse [lreplace $half end end DN4]]]
set array_rows [list $outer $next $inner $middle [lreverse $inner] [lreverse $next] [lreverse $outer]]
set array_rows [lmap row $array_rows {concat DN4 $row DN4}]

# bias PMOS array: the pbias mirrors, then the output mirror with XMQ in its middle line
set pmos_rows {
    {MP3 MP4 MCS MCS MP4 MP3}
    {MP4 MCS MP3 MP3 MCS MP4}
    {MCS MP3 MP4 MP4 MP3 MCS}
    {MO1 MO2 MO3 MO3 MO2 MO1}
    {MO2 MO3 MO1 MO1 MO3 MO2}
    {MO3 MO1 MO2 MO2 MO1 MO3}
    {MQ  MQ  MQ  MQ  MQ  MQ}
    {MO3 MO1 MO2 MO2 MO1 MO3}
    {MO2 MO3 MO1 MO1 MO3 MO2}
    {MO1 MO2 MO3 MO3 MO2 MO1}
}
set pmos_rows [lmap row $pmos_rows {concat DPU $row DPU}]

# The lower line of a pair stands this far right of the upper one, so that its drops
# miss those rising from the pair below and the two can share the channel's tracks.
set array_stagger 1.5
set pmos_stagger 2.0

set floorplan [list \
    [list {start VDD up {MS1}} {gate VDD up {MCP}}] \
    [list [list array1 VSS pair [list [lindex $array_rows 0] [lindex $array_rows 1]] $array_stagger]] \
    [list [list array2 VSS pair [list [lindex $array_rows 2] [lindex $array_rows 3]] $array_stagger]] \
    [list [list array3 VSS pair [list [lindex $array_rows 4] [lindex $array_rows 5]] $array_stagger]] \
    [list [list array4 VSS down [lindex $array_rows 6] $array_stagger]] \
    [list {cascode VSS split {MN2C MTC MCU MCNC}} \
          {switch VSS split {MS3 MS4 MW8 MW4 MW2 MW1}} \
          {resistor none split {XR XRN}} \
          {well3 p3 up {MP3C}} {well4 p4 up {MP4C}} {wellq pq up {MQC}} \
          {wello1 po1 up {MO1C MO1C}} {wello2 po2 up {MO2C MO2C}} {wello3 po3 up {MO3C MO3C}}] \
    [list [list pmirror1 VDD pair [list [lindex $pmos_rows 0] [lindex $pmos_rows 1]] $pmos_stagger]] \
    [list [list pmirror2 VDD pair [list [lindex $pmos_rows 2] [lindex $pmos_rows 3]] $pmos_stagger]] \
    [list [list pmirror3 VDD pair [list [lindex $pmos_rows 4] [lindex $pmos_rows 5]] $pmos_stagger]] \
    [list [list pmirror4 VDD pair [list [lindex $pmos_rows 6] [lindex $pmos_rows 7]] $pmos_stagger]] \
    [list [list pmirror5 VDD pair [list [lindex $pmos_rows 8] [lindex $pmos_rows 9]] $pmos_stagger]] \
    [list {sinks2 VSS pair {{DN16 M7 M7 M7 M7 DN16} {DN16 M7 M7 M7 M7 DN16}}}] \
    [list {sinks VSS pair {{DN16 M7 M7 M5 MB M7 M7 DN16} {DN16 M7 M7 M8 M5 M7 M7 DN16}}}] \
    [list {input VSS pair {{DN10 M1 M2 M2 M1 DN10} {DN10 M2 M1 M1 M2 DN10}}} \
          {miller none split {CAP}} \
          {replica G13 down {M11 M11 M11 M11}} {nulling N1 down {M9 M9 M9 M9}} \
          {stage VDD up {DP1 M6 M6 M6 M6 M6 M6 M6 M6 M13 M6 M6 M6 M6 M6 M6 M6 M6 DP1}}] \
    [list {mirror VDD pair {{DP16 M3 M4 M4 M3 M3 M4 DP16} {DP16 M4 M3 M3 M4 M4 M3 DP16}}}] \
]

# ---- drawing rules (um) ----------------------------------------------------------
set pitch 0.6          ;# metal3 tracks and metal4 links
set wire 0.3           ;# their width
set stub 0.2           ;# metal2 drops from a terminal to its track
set margin 0.7         ;# channel edge to the nearest track
set empty_channel 1.2
set track_gap 1.0      ;# least gap between two tracks on one level
set unit_gap 0.5
set tie_gap 0.6
set left_pad 1.0       ;# room at a segment's left end for its tie's drop
set right_pad 0.6
set well_gap 3.0       ;# between segments of different wells (NW.b1 with the wells' margin)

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

proc segment_field {segment field} {
    set value [lindex $segment [lsearch -exact {name tie orient units stagger} $field]]
    if {$field eq "stagger" && $value eq ""} {return 0.0}
    return $value
}

# ---- device table ----------------------------------------------------------------
array set device {}
foreach {name model w l fingers drain gate source} $sizes {
    set device($name) [list $model $w $l $fingers $drain $gate $source]
}

proc segment_lines {segment} {
    set units [segment_field $segment units]
    if {[segment_field $segment orient] eq "pair"} {return $units}
    return [list $units]
}

# count the units in the floorplan against the table, so that a resize cannot drop a finger
array set placed {}
foreach row $floorplan {
    foreach segment $row {
        foreach line [segment_lines $segment] {
            foreach unit $line {incr placed($unit)}
        }
    }
}
foreach {name model w l fingers drain gate source} $sizes {
    if {[string index $name 0] eq "D"} continue
    set count [expr {[info exists placed($name)] ? $placed($name) : 0}]
    if {$count != $fingers} {
        puts stderr "core.tcl: $name has $fingers fingers in the table and $count in the floorplan"
        exit 1
    }
}

# ---- footprints ------------------------------------------------------------------
# Each kind of unit is generated once in a scratch cell for its size and label offsets.
proc generate {unit instance} {
    global device resistors capacitor
    if {$unit eq "CAP"} {
        magic::gencell sg13g2::cap_cmim $instance w [dict get $capacitor w] l [dict get $capacitor l]
    } elseif {[dict exists $resistors $unit]} {
        set spec [dict get $resistors $unit]
        magic::gencell sg13g2::rppd $instance w [dict get $spec w] l [dict get $spec l] \
            nx [dict get $spec segments] bar 0
    } else {
        lassign $device($unit) model w l
        # On a short or narrow gate the generator's poly contact comes within 0.16 um of the
        # drain and source metal, so it is moved up.
        set extra [expr {$l < 0.45 || $w < 0.3 ? {gate_to_polycont 0.36} : {}}]
        magic::gencell sg13g2::sg13_lv_$model $instance w $w l $l nf 1 topc 1 botc 0 {*}$extra
    }
}

proc footprint_key {unit} {
    global device
    if {[info exists device($unit)]} {return [lrange $device($unit) 0 2]}
    return $unit
}

proc unit_pins {unit} {
    global resistors
    if {$unit eq "CAP"} {return {C1}}
    if {[dict exists $resistors $unit]} {
        set pins {B}
        for {set k 0} {$k < [dict get $resistors $unit segments]} {incr k} {lappend pins R1_$k R2_$k}
        return $pins
    }
    return {D S G}
}

cellname create scratch
load scratch
array set footprint {}
set probe 0
foreach row $floorplan {
    foreach segment $row {
        foreach line [segment_lines $segment] {
            foreach unit $line {
                set key [footprint_key $unit]
                if {[info exists footprint($key)]} continue
                set instance probe_[incr probe]
                box values 0 0 0 0
                generate $unit $instance
                select cell $instance
                lassign [box values] bx1 by1 bx2 by2
                select clear
                set pins {}
                foreach pin [unit_pins $unit] {
                    lassign [label_point $instance/$pin] px py
                    dict set pins $pin [list [expr {$px - $bx1}] [expr {$py - $by1}]]
                }
                set footprint($key) [list [expr {-$bx1}] [expr {-$by1}] [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] $pins]
            }
        }
    }
}

# the capacitor's top plate leaves through a TopMetal1 strap above its edge
set cap_strap 2.7

proc unit_size {unit} {
    global footprint cap_strap
    lassign $footprint([footprint_key $unit]) ox oy width height
    if {$unit eq "CAP"} {set height [expr {$height + $cap_strap}]}
    return [list $width $height]
}

proc pin_offset {unit pin flipped} {
    global footprint
    lassign $footprint([footprint_key $unit]) ox oy width height pins
    lassign [dict get $pins $pin] px py
    if {$flipped} {set py [expr {$height - $py}]}
    return [list $px $py]
}

# ---- placement in x and the terminals --------------------------------------------
# Each terminal is: row, segment, net, x, height above the row's base, the channel and
# side it goes to (or "tie"), metal level and unit.
proc tie_height {tie} {
    if {$tie eq "none"} {return 0.0}
    if {$tie eq "VSS"} {return 0.6}
    return 1.0
}

proc is_well {tie} {expr {$tie ne "VSS" && $tie ne "none"}}

proc unit_nets {unit tie} {
    global device resistors capacitor
    if {[info exists device($unit)]} {
        lassign $device($unit) model w l fingers drain gate source
        if {[string index $unit 0] eq "D"} {return [list D $tie S $tie G $tie]}
        return [list D $drain S $source G $gate]
    }
    if {$unit eq "CAP"} {return [list C1 [dict get $capacitor top] C2 [dict get $capacitor bottom]]}
    set spec [dict get $resistors $unit]
    set last [expr {[dict get $spec segments] - 1}]
    return [list R1_0 [dict get $spec top] R2_$last [dict get $spec bottom] B VSS]
}

set row_count [llength $floorplan]
set placements {}      ;# row, segment index, line, unit, x, flipped
set segments_x {}      ;# row, segment index, x1, x2
set x_right 0.0
for {set r 0} {$r < $row_count} {incr r} {
    set x 0.0
    set previous ""
    set s 0
    foreach segment [lindex $floorplan $r] {
        set tie [segment_field $segment tie]
        if {$previous ne ""} {
            set same [expr {$previous eq $tie && $tie ne "none"}]
            set wells [expr {[is_well $previous] || [is_well $tie]}]
            set x [expr {$x + ($wells && !$same ? $well_gap : 1.0)}]
        }
        set x1 $x
        set lines [segment_lines $segment]
        set widest $x1
        foreach line $lines index [lrange {0 1} 0 [expr {[llength $lines] - 1}]] {
            set ux [expr {$x1 + $left_pad + ($index == 0 ? [segment_field $segment stagger] : 0.0)}]
            set flipped [expr {[segment_field $segment orient] eq "down" ||
                               ([segment_field $segment orient] eq "pair" && $index == 0)}]
            foreach unit $line {
                lappend placements [list $r $s $index $unit $ux $flipped]
                lassign [unit_size $unit] width height
                set ux [expr {$ux + $width + $unit_gap}]
            }
            set widest [expr {max($widest, $ux - $unit_gap + $right_pad)}]
        }
        lappend segments_x [list $r $s $x1 $widest]
        set x $widest
        set previous $tie
        incr s
    }
    set x_right [expr {max($x_right, $x)}]
}

# heights of each segment's lines and tie, measured from the row's base
proc segment_layout {segment} {
    global tie_gap
    set tie [segment_field $segment tie]
    set orient [segment_field $segment orient]
    set heights {}
    foreach line [segment_lines $segment] {
        set tallest 0.0
        foreach unit $line {set tallest [expr {max($tallest, [lindex [unit_size $unit] 1])}]}
        lappend heights $tallest
    }
    set strip [tie_height $tie]
    set gap [expr {$tie eq "none" ? 0.0 : $tie_gap}]
    switch -- $orient {
        down {
            set lines [list 0.0]
            set y_tie [expr {[lindex $heights 0] + $gap}]
            set top [expr {$y_tie + $strip}]
        }
        pair {
            set y_tie [expr {[lindex $heights 0] + $gap}]
            set lines [list 0.0 [expr {$y_tie + $strip + $gap}]]
            set top [expr {[lindex $lines 1] + [lindex $heights 1]}]
        }
        default {
            set y_tie 0.0
            set lines [list [expr {$strip + $gap}]]
            set top [expr {[lindex $lines 0] + [lindex $heights 0]}]
        }
    }
    return [list $lines $heights $y_tie $strip $top]
}

set terminals {}
foreach placement $placements {
    lassign $placement r s index unit ux flipped
    set segment [lindex $floorplan $r $s]
    set tie [segment_field $segment tie]
    set orient [segment_field $segment orient]
    lassign [segment_layout $segment] lines heights y_tie strip
    set base [lindex $lines $index]
    foreach {pin net} [unit_nets $unit $tie] {
        if {$pin eq "C2"} {
            # the bottom plate comes down in the capacitor's lower right corner
            set px [expr {[lindex [unit_size CAP] 0] - 0.3}]
            set py 0.3
        } else {
            lassign [pin_offset $unit $pin $flipped] px py
        }
        # The gate's metal2 pad runs the whole gate, 0.2 um from the drain and source
        # columns, so a drop that passes it keeps 0.03 um further out.
        if {$pin eq "D"} {set px [expr {$px - 0.03}]}
        if {$pin eq "S"} {set px [expr {$px + 0.03}]}
        set layer [expr {$unit eq "CAP" ? 4 : 2}]
        if {$net eq $tie} {
            set target tie
        } elseif {$orient eq "up" || ($orient eq "pair" && $index == 1) ||
                  ($orient eq "split" && $pin in {G C1 R1_0})} {
            set target [list [expr {$r + 1}] lower]
        } else {
            set target [list $r upper]
        }
        lappend terminals [list $r $s $net [expr {$ux + $px}] [expr {$base + $py}] $target $layer $unit]
    }
}

# each tie strip's own drop: down through a pair's lower line, else to the channel it faces
foreach entry $segments_x {
    lassign $entry r s x1 x2
    set segment [lindex $floorplan $r $s]
    set tie [segment_field $segment tie]
    if {$tie eq "none"} continue
    lassign [segment_layout $segment] lines heights y_tie strip
    set target [expr {[segment_field $segment orient] eq "down" ? [list [expr {$r + 1}] lower] : [list $r upper]}]
    lappend terminals [list $r $s $tie [expr {$x1 + 0.4}] [expr {$y_tie + $strip / 2.0}] $target 2 TIE]
}

# ---- tracks and links ------------------------------------------------------------
# In a channel, the drops from the row below rise to their tracks and those from the
# row above come down to theirs. A net has one track for both sides, so a net coming
# down must lie above every other net that rises at the same place. Where that order
# goes round in a circle, the channel keeps the rising nets' tracks below the others'.
set clearance 0.45     ;# least distance between two metal2 drops' centres

proc visit {c net} {
    upvar #0 below below state state shared shared
    set state($net) open
    foreach next $below($c,$net) {
        if {![info exists state($next)]} {
            visit $c $next
        } elseif {$state($next) eq "open"} {
            set shared($c) 0
        }
    }
    set state($net) done
}

array set below {}
array set shared {}
for {set c 0} {$c <= $row_count} {incr c} {
    set rising {}
    set falling {}
    foreach terminal $terminals {
        lassign $terminal r s net x y target layer
        if {$target eq "tie" || [lindex $target 0] != $c} continue
        # the capacitor's plates come down on metal4, clear of the metal2 drops
        if {$layer != 2} {set x -1000}
        if {[lindex $target 1] eq "lower"} {lappend rising [list $x $net]} else {lappend falling [list $x $net]}
    }
    set edges {}
    foreach up $falling {
        lassign $up xa na
        foreach low $rising {
            lassign $low xb nb
            if {$na ne $nb && abs($xa - $xb) < $clearance} {lappend edges [list $na $nb]}
        }
    }
    set nets [lsort -unique [concat [lmap t $rising {lindex $t 1}] [lmap t $falling {lindex $t 1}]]]
    foreach net $nets {set below($c,$net) {}}
    foreach edge [lsort -unique $edges] {lappend below($c,[lindex $edge 0]) [lindex $edge 1]}

    # a depth-first walk finds a circle
    set shared($c) 1
    array unset state
    foreach net $nets {if {![info exists state($net)]} {visit $c $net}}
}

proc track_key {target net} {
    global shared
    lassign $target c side
    return [join [list $c [expr {$shared($c) ? "both" : $side}] $net] ,]
}

array set span {}
foreach terminal $terminals {
    lassign $terminal r s net x y target
    if {$target eq "tie"} continue
    set key [track_key $target $net]
    if {![info exists span($key)]} {set span($key) [list $x $x]}
    lassign $span($key) a b
    set span($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}

array set net_keys {}
foreach key [lsort [array names span]] {
    lappend net_keys([lindex [split $key ,] 2]) $key
}

# Metal4 is kept clear around the capacitor, whose plates come down on it
set blocked {}
foreach placement $placements {
    lassign $placement r s index unit ux
    if {$unit eq "CAP"} {
        lassign [unit_size $unit] width
        lappend blocked [list [expr {$ux - 1.0}] [expr {$ux + $width + 1.0}] $r [expr {$r + 1}]]
    }
}

proc link_cost {keys x} {
    global span
    set cost 0.0
    foreach key $keys {
        lassign $span($key) a b
        set cost [expr {$cost + max(0.0, $a - $x) + max(0.0, $x - $b)}]
    }
    return $cost
}

proc link_free {x c1 c2} {
    global links blocked pitch
    foreach {net link} [array get links] {
        lassign $link lx lc1 lc2
        if {abs($lx - $x) < $pitch - 1e-6 && $lc1 <= $c2 && $c1 <= $lc2} {return 0}
    }
    foreach block $blocked {
        lassign $block bx1 bx2 bc1 bc2
        if {$x > $bx1 && $x < $bx2 && $bc1 <= $c2 && $c1 <= $bc2} {return 0}
    }
    return 1
}

array set links {}
set linked {}
foreach net [array names net_keys] {
    if {[llength $net_keys($net)] > 1} {lappend linked [list $net [llength $net_keys($net)]]}
}
# nets with the most tracks choose first
foreach entry [lsort -integer -decreasing -index 1 $linked] {
    set net [lindex $entry 0]
    set keys $net_keys($net)
    set channels [lmap key $keys {lindex [split $key ,] 0}]
    set c1 [tcl::mathfunc::min {*}$channels]
    set c2 [tcl::mathfunc::max {*}$channels]
    set candidates {}
    foreach key $keys {
        lassign $span($key) a b
        foreach x [list $a $b [expr {($a + $b) / 2.0}]] {
            foreach shift {0 0.6 -0.6 1.2 -1.2 1.8 -1.8 2.4 -2.4 3.0 -3.0 3.6 -3.6 4.2 -4.2} {
                set candidate [snap [expr {$x + $shift}]]
                lappend candidates [list $candidate [link_cost $keys $candidate]]
            }
        }
    }
    set chosen ""
    foreach candidate [lsort -real -index 1 $candidates] {
        set x [lindex $candidate 0]
        if {$x > 0.5 && [link_free $x $c1 $c2]} {
            set chosen $x
            break
        }
    }
    if {$chosen eq ""} {
        puts stderr "core.tcl: no place for the link of $net"
        exit 1
    }
    set links($net) [list $chosen $c1 $c2]
    foreach key $keys {
        lassign $span($key) a b
        set span($key) [list [expr {min($a, $chosen)}] [expr {max($b, $chosen)}]]
    }
}

# Tracks that do not overlap share a level, each as low as its order allows. A shared
# channel places its nets from the bottom of that order up.
array set level {}
array set level_count {}
for {set c 0} {$c <= $row_count} {incr c} {
    set keys {}
    foreach key [array names span] {
        lassign [split $key ,] kc mode
        if {$kc == $c} {lappend keys [list $key {*}$span($key)]}
    }
    set ends {}
    set pending [lsort -real -index 1 $keys]
    set lowest_upper 0
    if {!$shared($c)} {
        # rising tracks first, then the others above all of them
        set pending [concat [lsearch -all -inline -regexp $pending {^[0-9]+,lower,}] \
                            [lsearch -all -inline -regexp $pending {^[0-9]+,upper,}]]
    }
    array unset placed_level
    while {[llength $pending] > 0} {
        set progress 0
        set left {}
        foreach entry $pending {
            lassign $entry key a b
            lassign [split $key ,] kc mode net
            set least 0
            set ready 1
            if {$shared($c)} {
                foreach other $below($c,$net) {
                    if {![info exists placed_level($other)]} {set ready 0; break}
                    set least [expr {max($least, $placed_level($other) + 1)}]
                }
            } elseif {$mode eq "upper"} {
                set least $lowest_upper
            }
            if {!$ready} {
                lappend left $entry
                continue
            }
            if {!$shared($c) && $mode eq "upper" && $lowest_upper == 0} {
                set least [set lowest_upper [llength $ends]]
            }
            set chosen -1
            for {set k $least} {$k < [llength $ends]} {incr k} {
                if {[lindex $ends $k] + $track_gap < $a} {
                    set chosen $k
                    break
                }
            }
            if {$chosen < 0} {
                set chosen [llength $ends]
                lappend ends 0
            }
            lset ends $chosen [expr {max($b, $a + 1.0)}]
            set level($key) $chosen
            set placed_level($net) $chosen
            set progress 1
        }
        if {!$progress} {
            puts stderr "core.tcl: channel $c has no order for its tracks"
            exit 1
        }
        set pending $left
    }
    set level_count($c) [llength $ends]
}

# ---- placement in y --------------------------------------------------------------
set y 0.0
array set channel_y {}
array set row_y {}
for {set c 0} {$c <= $row_count} {incr c} {
    set levels $level_count($c)
    set channel_y($c) $y
    if {$levels == 0} {
        set y [expr {$y + $empty_channel}]
    } else {
        set y [expr {$y + 2 * $margin + ($levels - 1) * $pitch}]
    }
    if {$c == $row_count} break
    set row_y($c) $y
    set top 0.0
    foreach segment [lindex $floorplan $c] {
        set top [expr {max($top, [lindex [segment_layout $segment] 4])}]
    }
    set y [expr {$y + $top}]
}
set y_ceiling $y

proc track_y {key} {
    global channel_y level margin pitch
    set c [lindex [split $key ,] 0]
    return [expr {$channel_y($c) + $margin + $level($key) * $pitch}]
}

# ---- units ----------------------------------------------------------------------
cellname create core
load core
box values 0 0 0 0

set count 0
foreach placement $placements {
    lassign $placement r s index unit ux flipped
    set segment [lindex $floorplan $r $s]
    lassign [segment_layout $segment] lines
    set uy [expr {$row_y($r) + [lindex $lines $index]}]
    lassign $footprint([footprint_key $unit]) ox oy
    set instance "${unit}_[incr count]"
    box values [snap [expr {$ux + $ox}]] [snap [expr {$uy + $oy}]] [snap [expr {$ux + $ox}]] [snap [expr {$uy + $oy}]]
    generate $unit $instance
    if {$flipped} {
        select cell $instance
        upsidedown
        select clear
    }
    lassign [unit_size $unit] width height

    if {[dict exists $resistors $unit]} {
        # segments in series: jumpers alternate between the bottom and top heads
        set n [dict get $resistors $unit segments]
        for {set k 0} {$k < $n - 1} {incr k} {
            set side [expr {$k % 2 ? "R1" : "R2"}]
            lassign [label_point $instance/${side}_$k] xa ya
            lassign [label_point $instance/${side}_[expr {$k + 1}]] xb yb
            rect metal2 [expr {$xa - 0.18}] [expr {$ya - 0.15}] [expr {$xb + 0.18}] [expr {$ya + 0.15}]
        }
        lassign [label_point $instance/B] xg yg
        rect metal1 [expr {$xg - 0.15}] [expr {$yg - 0.15}] [expr {$xg + 0.15}] [expr {$yg + 0.15}]
        via via1 $xg $yg
    } elseif {$unit eq "CAP"} {
        # top plate: TopMetal1 out past the cap's top edge, then down to metal4
        select cell $instance
        lassign [box values] bx1 by1 bx2 by2
        select clear
        lassign [label_point $instance/C1] xt yt
        set y_via [expr {$by2 + 1.8}]
        rect metal6 [expr {$xt - 0.9}] [expr {$by2 - 1.2}] [expr {$xt + 0.9}] [expr {$y_via + 0.9}]
        via via5 $xt $y_via 0.62
        rect metal5 [expr {$xt - 0.5}] [expr {$y_via - 0.5}] [expr {$xt + 0.5}] [expr {$y_via + 0.5}]
        via via4 $xt $y_via
        # bottom plate: metal5 rim outside the MIM, down to metal4 in a corner
        set cap_bottom [list [expr {$bx2 - 0.3}] [expr {$by1 + 0.3}]]
        via via4 {*}$cap_bottom
        set cap_top [list $xt $y_via]
    } else {
        lassign $device($unit) model w
        # a narrow finger's contact pad is below Metal1's least area
        if {$w < 0.3} {
            foreach pin {D S} {
                lassign [label_point $instance/$pin] px py
                rect metal1 [expr {$px - 0.15}] [expr {$py - 0.3}] [expr {$px + 0.15}] [expr {$py + 0.1}]
            }
        }
    }
}

# ---- ties and wells --------------------------------------------------------------
array set strip_y {}
foreach entry $segments_x {
    lassign $entry r s x1 x2
    set segment [lindex $floorplan $r $s]
    set tie [segment_field $segment tie]
    lassign [segment_layout $segment] lines heights y_tie strip top
    set y_bottom [expr {$row_y($r) + $y_tie}]
    set strip_y($r,$s) [expr {$y_bottom + $strip / 2.0}]
    if {$tie eq "none"} continue
    if {$tie eq "VSS"} {
        rect psd $x1 $y_bottom $x2 [expr {$y_bottom + $strip}]
        rect psc [expr {$x1 + 0.9}] [expr {$y_bottom + 0.22}] [expr {$x2 - 0.2}] [expr {$y_bottom + 0.38}]
    } else {
        rect nsd $x1 $y_bottom $x2 [expr {$y_bottom + $strip}]
        rect nsc [expr {$x1 + 0.9}] [expr {$y_bottom + 0.42}] [expr {$x2 - 0.2}] [expr {$y_bottom + 0.58}]
        rect nwell [expr {$x1 - 0.5}] [expr {$row_y($r) - 0.5}] [expr {$x2 + 0.5}] [expr {$row_y($r) + $top + 0.5}]
    }
    set y_mid $strip_y($r,$s)
    rect metal1 [expr {$x1 + 0.15}] [expr {$y_mid - 0.15}] [expr {$x2 - 0.1}] [expr {$y_mid + 0.15}]
}

# ---- drops -----------------------------------------------------------------------
array set track_key {}
foreach terminal $terminals {
    lassign $terminal r s net px offset target layer unit
    set py [expr {$row_y($r) + $offset}]
    if {$unit eq "CAP"} {
        # the capacitor's plates come down on metal4 at their own points
        set point [expr {$net eq [dict get $capacitor top] ? $cap_top : $cap_bottom}]
        lassign $point px py
    }
    set half [expr {$layer == 2 ? $stub / 2.0 : $wire / 2.0}]
    set metal [expr {$layer == 2 ? "metal2" : "metal4"}]
    if {$target eq "tie"} {
        set ty $strip_y($r,$s)
        rect metal2 [expr {$px - $half}] [expr {min($py, $ty) - 0.15}] [expr {$px + $half}] [expr {max($py, $ty) + 0.15}]
        via via1 $px $ty
        continue
    }
    set key [track_key $target $net]
    set ty [track_y $key]
    # a via1 of our own at the far end needs the longer overhang for Metal2's endcap
    set overhang [expr {[info exists device($unit)] ? 0.1 : 0.15}]
    if {[lindex $target 1] eq "upper"} {
        rect $metal [expr {$px - $half}] [expr {$ty - $wire / 2.0}] [expr {$px + $half}] [expr {$py + $overhang}]
    } else {
        rect $metal [expr {$px - $half}] [expr {$py - $overhang}] [expr {$px + $half}] [expr {$ty + $wire / 2.0}]
    }
    if {$unit eq "TIE"} {via via1 $px $py}
    via [expr {$layer == 2 ? "via2" : "via3"}] $px $ty
}

# ---- tracks, links and ports ----------------------------------------------------
array set labelled {}
foreach key [lsort [array names span]] {
    lassign [split $key ,] c group net
    lassign $span($key) a b
    set ty [track_y $key]
    set x1 [expr {$a - 0.3}]
    set x2 [expr {max($b + 0.3, $x1 + 1.0)}]
    rect metal3 $x1 [expr {$ty - $wire / 2.0}] $x2 [expr {$ty + $wire / 2.0}]
    if {[info exists links($net)]} {via via3 [lindex $links($net) 0] $ty}
    if {$net in $ports && ![info exists labelled($net)]} {
        set labelled($net) 1
        box values [snap [expr {$x1 + 0.05}]] [snap [expr {$ty - 0.1}]] [snap [expr {$x1 + 0.25}]] [snap [expr {$ty + 0.1}]]
        label $net c metal3
        port make
    }
}

foreach net [array names links] {
    lassign $links($net) x c1 c2
    set ys [lmap key $net_keys($net) {track_y $key}]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.3, $y1 + 1.0)}]
    rect metal4 [expr {$x - $wire / 2.0}] $y1 [expr {$x + $wire / 2.0}] $y2
}

foreach net $ports {
    if {![info exists labelled($net)]} {
        puts stderr "core.tcl: port $net has no track"
        exit 1
    }
}

# ---- output ----------------------------------------------------------------------
select top cell
set width [expr {$x_right + 0.5}]
puts "core: [format %.2f $width] x [format %.2f $y_ceiling] um, [format %.0f [expr {$width * $y_ceiling}]] um2, [array size links] links"
file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
