# unit segments, um
set segment_length 265.0
set trimmed_length 260.74
set series_length 265.07
set stripe_pitch 1.17
set track_pitch 0.7
set trim_step_width 5.73
set trim_step_length 16.3

snap internal
load vl_ladder_core

proc rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal3 pads are exactly as tall as a metal3 track, so that pads side by side on a track leave no notch
proc via {cut x y} {
    switch $cut {
        1 { square metal1 $x $y 0.5; square metal2 $x $y 0.5; square via1 $x $y 0.26 }
        2 { square metal2 $x $y 0.6; hwire metal3 $y [expr {$x - 0.15}] [expr {$x + 0.15}] 0.4; square via2 $x $y 0.32 }
        3 { hwire metal3 $y [expr {$x - 0.15}] [expr {$x + 0.15}] 0.4; square metal4 $x $y 0.6; square via3 $x $y 0.32 }
    }
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# unit array
# Each unit is two stripes mirrored about the array centre and joined at the top, so every unit,
# and with it every leg, has its centroid at the centre. Slots count outward from the centre.
set units {}
foreach k {1 2 3 4 5 6 7 8 t} {
    foreach part {a b} {
        foreach side {p n} {
            set node [expr {$k eq "t" ? "n${side}8" : $k == 1 ? "OUT[string toupper $side]" : "n$side$k"}]
            set leg [expr {$k in {1 2} ? "t$side$k" : "s$side$k"}]
            set length [expr {$k in {1 2} ? $trimmed_length : $segment_length}]
            if {$part eq "a"} {
                lappend units [list $leg m$side${k}a j$side$k $length]
            } else {
                lappend units [list j$side$k m$side${k}b $node $length]
            }
        }
    }
}
foreach k {1 2 3 4 5 6 7} {
    foreach side {p n} {
        set node [expr {$k == 1 ? "OUT[string toupper $side]" : "n$side$k"}]
        lappend units [list $node m${side}s$k n$side[expr {$k + 1}] $series_length]
    }
}

set slots [llength $units]
set stripes [expr {2 * $slots + 2}]
set centre [expr {($stripes - 1) * $stripe_pitch / 2.0}]

# stripe i runs from its bottom net (y = 0) to its top net; the dummies at both ends are tied to VSS
array set bottom_net {}
array set top_net {}
array set length_of {}
set bottom_net(0) vss
set top_net(0) vss
set length_of(0) $series_length
set last [expr {$stripes - 1}]
set bottom_net($last) vss
set top_net($last) vss
set length_of($last) $series_length
for {set slot 1} {$slot <= $slots} {incr slot} {
    lassign [lindex $units [expr {$slot - 1}]] first middle second length
    set left [expr {$slots + 1 - $slot}]
    set right [expr {$slots + $slot}]
    # the N ladder's units are the mirror image of the P ladder's
    if {[string index $middle 1] eq "n"} {
        lassign [list $right $left] left right
    }
    set bottom_net($left) $first
    set top_net($left) $middle
    set length_of($left) $length
    set bottom_net($right) $second
    set top_net($right) $middle
    set length_of($right) $length
}

proc stripe_x {i} {
    global stripe_pitch
    return [expr {$i * $stripe_pitch}]
}

for {set i 0} {$i < $stripes} {incr i} {
    set length $length_of($i)
    # the generator puts the cell's lower left (body end less 2.16 um of contact head) at the box
    box [expr {[stripe_x $i] - 0.345}]um [expr {-2.08}]um [expr {[stripe_x $i] - 0.345}]um [expr {-2.08}]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 r$i w 0.69 l $length guard 0
}

# top channel: the two stripes of each unit meet on their own track
set top_start [expr {$series_length + 3.0}]
array set top_track {}
for {set slot 1} {$slot <= $slots} {incr slot} {
    set top_track([lindex $units [expr {$slot - 1}] 1]) [expr {$top_start + ($slot - 1) * $track_pitch}]
}
set top_track(vss) [expr {$top_start + $slots * $track_pitch}]
array set top_span {}
for {set i 0} {$i < $stripes} {incr i} {
    set net $top_net($i)
    set x [stripe_x $i]
    set y $top_track($net)
    vwire metal1 $x [expr {$length_of($i) + 1.0}] $y
    via 1 $x $y
    lappend top_span($net) $x
}
foreach net [array names top_span] {
    hwire metal2 $top_track($net) [tcl::mathfunc::min {*}$top_span($net)] [tcl::mathfunc::max {*}$top_span($net)]
}

# bottom channel: junctions and ladder nodes first, then the leg ends that drop to the switches;
# each P track lies beside its N twin, so that the two carry the same wiring
set bottom_order {}
foreach k {1 2 3 4 5 6 7 8 t} { lappend bottom_order jp$k jn$k }
lappend bottom_order OUTP OUTN
foreach k {2 3 4 5 6 7 8} { lappend bottom_order np$k nn$k }
lappend bottom_order vss
foreach k {1 2 3 4 5 6 7 8 t} {
    foreach side {p n} { lappend bottom_order [expr {$k in {1 2} ? "t$side$k" : "s$side$k"}] }
}
array set bottom_track {}
set index 0
foreach net $bottom_order {
    set bottom_track($net) [expr {-3.0 - $index * $track_pitch}]
    incr index
}
set channel_floor [expr {-3.0 - $index * $track_pitch}]
array set bottom_span {}
for {set i 0} {$i < $stripes} {incr i} {
    set net $bottom_net($i)
    set x [stripe_x $i]
    set y $bottom_track($net)
    vwire metal1 $x -1.0 $y
    via 1 $x $y
    lappend bottom_span($net) $x
}

# the dummies' two ends meet beside the array
set x [expr {-2.0}]
vwire metal1 $x $bottom_track(vss) $top_track(vss)
via 1 $x $bottom_track(vss)
via 1 $x $top_track(vss)
hwire metal2 $top_track(vss) $x [stripe_x 0]
lappend bottom_span(vss) $x

# switch row and trim blocks
# Every device sits in the band of its bulk pin: the deep n-well whose p-well is VREFL, the VREFH
# n-well, the substrate, the VDD n-well, and an n-well island per column on the guard's vhigh.
# Gates leave upward and sources and drains downward on metal2 stubs into the channel between two
# bands, where every net has a metal3 track; a net on several tracks is joined by a metal4 link.
# Columns: name, type, drain, gate, source, bulk, total W and L (um), fingers drawn. MMP's ten
# fingers are drawn as two cells of five, which keeps the column narrow; LVS adds their widths.
set switch_topology {
    MH   pfet_01v8      OUT  gh         VREFH      VREFH  50    0.35  8
    ML   nfet_01v8_lvt  OUT  gl         VREFL      VSS    5     0.15  1
    MMN  nfet_01v8_lvt  OUT  gm         VCM        VREFL  240   0.15  24
    MMP  pfet_01v8_lvt  OUT  gmb        VCM        VREFH  70    2     5
    MMP  pfet_01v8_lvt  OUT  gmb        VCM        VREFH  70    2     5
    MI1  pfet_01v8      upb  UP         VDD        VDD    0.84  0.35  1
    MI2  nfet_01v8      upb  UP         VSS        VSS    0.42  0.35  1
    MI3  pfet_01v8      dnb  DN         VDD        VDD    0.84  0.35  1
    MI4  nfet_01v8      dnb  DN         VSS        VSS    0.42  0.35  1
    MX1  nfet_01v8      x    upb        DN         VSS    0.42  0.35  1
    MX2  pfet_01v8      x    UP         DN         VDD    0.84  0.35  1
    MX3  nfet_01v8      x    UP         dnb        VSS    0.42  0.35  1
    MX4  pfet_01v8      x    upb        dnb        VDD    0.84  0.35  1
    MM1  pfet_01v8      mp   x          vdd_gated  VDD    1     0.35  1
    MM2  pfet_01v8      gm   gl         mp         VDD    1     0.35  1
    MM3  nfet_01v8      gm   x          VSS        VSS    0.5   0.35  1
    MM4  nfet_01v8      gm   gl         VSS        VSS    0.5   0.35  1
    MM5  nfet_01v8      gm   vss_gated  VSS        VSS    0.42  0.35  1
    MB1  pfet_01v8      gmb  gm         vhigh      vhigh  12    0.35  2
    MB2  nfet_01v8      gmb  gm         VSS        VSS    2     0.35  1
    MH1  pfet_01v8      gh   UP         vhigh      vhigh  2     0.35  1
    MH2  pfet_01v8      gh   dnb        vhigh      vhigh  1     0.35  1
    MH3  pfet_01v8      gh   gmb        vhigh      vhigh  1     0.35  1
    MH4  nfet_01v8      gh   gmb        hs1        VSS    0.42  4     1
    MH5  nfet_01v8      hs1  dnb        hs2        VSS    1     0.35  1
    MH6  nfet_01v8      hs2  UP         vss_gated  VSS    1     0.35  1
    ML1  pfet_01v8      ls1  UP         vdd_gated  VDD    1     0.35  1
    ML2  pfet_01v8      ls2  dnb        ls1        VDD    1     0.35  1
    ML3  pfet_01v8      gl   gm         ls2        VDD    0.42  8     1
    ML4  nfet_01v8      gl   UP         VSS        VSS    0.5   0.35  1
    ML5  nfet_01v8      gl   dnb        VSS        VSS    0.5   0.35  1
    ML6  nfet_01v8      gl   gm         VSS        VSS    0.5   0.35  1
    ML7  nfet_01v8      gl   vss_gated  VSS        VSS    0.42  0.35  1
}

# The supply guard stands once in the row, in two columns, because one column wide enough for
# two of its 15 um channels would put its middle out of the taps' reach. g and d2 pass between them.
array set guard_topology {
    a {
        MD0   pfet_01v8      d1        g         VREFH      VREFH   0.42  15    1
        MC1   pfet_01v8      vdd_low   cmp       VREFH      VREFH   0.42  2     1
        MD1   pfet_01v8      d2        g         d1         VREFH   0.42  15    1
        MF0   nfet_01v8      f1        g         VSS        VSS     1.26  15    1
        MC2   nfet_01v8      vdd_low   cmp       VSS        VSS     0.42  2     1
        MF1   nfet_01v8      f2        g         f1         VSS     1.26  15    1
        MO2   nfet_01v8      vdd_ok    vdd_low   VSS        VSS     0.42  1     1
        MF2   nfet_01v8      cmp       g         f2         VSS     1.26  15    1
        MGN   nfet_01v8      vdd_gated vdd_low   VSS        VSS     1     0.35  1
        MVN   nfet_01v8      vss_gated vdd_ok    VSS        VSS     5     0.35  1
        MA    pfet_01v8      cmp       g         VDD        VDD     0.42  20    1
        MO1   pfet_01v8      vdd_ok    vdd_low   VDD        VDD     0.42  1     1
        MGP   pfet_01v8      vdd_gated vdd_low   VDD        VDD     40    0.15  4
        MSR   pfet_01v8      vhigh     vdd_ok    VREFH      vhigh   1     1     1
        MSD   pfet_01v8      vhigh     vdd_low   VDD        vhigh   100   0.35  10
        MVP   pfet_01v8      vss_gated vdd_ok    vhigh      vhigh   1     0.35  1
    }
    b {
        MD2   pfet_01v8      g         g         d2         VREFH   0.42  15    1
        MB0   nfet_01v8      b1        g         VSS        VSS     0.84  15    1
        MB1   nfet_01v8      b2        g         b1         VSS     0.84  15    1
        MB2   nfet_01v8      g         g         b2         VSS     0.84  15    1
    }
}

# Each bit's pfets grow longer with the steps that the off one shunts at VREFH. Bits 1 and 2 are
# drawn in 50 um fingers, not the schematic's 40 um, because only then do two fit a band.
set pfet_of_bit {{800 0.35 20} {800 0.5 16} {800 0.5 16} {1000 0.75 25}}

proc trim_topology {bits} {
    global pfet_of_bit
    set node {A n1 n2 n3 B}
    set devices {}
    set units {}
    foreach bit $bits {
        set here [lindex $node $bit]
        set next [lindex $node [expr {$bit + 1}]]
        lappend devices [list M${bit}I1 pfet_01v8 tb$bit T$bit VDD VDD 0.84 0.35 1]
        lappend devices [list M${bit}I2 nfet_01v8 tb$bit T$bit VSS VSS 0.42 0.35 1]
        lappend devices [list M${bit}RN nfet_01v8_lvt $here T$bit s$bit VREFL 100 0.15 10]
        lassign [lindex $pfet_of_bit $bit] width length fingers
        lappend devices [list M${bit}RP pfet_01v8_lvt $here tb$bit s$bit VREFH $width $length $fingers]
        lappend devices [list M${bit}BN nfet_01v8_lvt $here tb$bit $next VREFL 100 0.15 10]
        lappend devices [list M${bit}BP pfet_01v8_lvt $here T$bit $next VREFH $width $length $fingers]
        set chain [list s$bit]
        for {set step 1} {$step < (1 << $bit)} {incr step} { lappend chain r${bit}_$step }
        lappend chain $next
        for {set step 0} {$step < (1 << $bit)} {incr step} {
            lappend units [list [lindex $chain $step] [lindex $chain [expr {$step + 1}]]]
        }
    }
    # steps in one small array with a dummy at each end; every other step is turned over
    set resistors [list [list R_dummy0 VSS VSS]]
    set index 0
    foreach unit $units {
        lassign $unit first second
        if {$index % 2} { lassign [list $second $first] first second }
        lappend resistors [list R$index $first $second]
        incr index
    }
    lappend resistors [list R_dummy1 VSS VSS]
    return [list $devices $resistors]
}

# a well fills as many bands as its devices need at the column's width; the vhigh islands and
# the trims' steps share the lowest band
set wells {dnw vrefh sub vdd low}
array set well_of_bulk {VREFL dnw VREFH vrefh VSS sub VDD vdd vhigh low}
array set tap_net {dnw VREFL vrefh VREFH sub VSS vdd VDD switch,low vhigh guard_a,low vhigh guard_b,low vhigh trim_a,low VSS trim_b,low VSS}
array set fill_width {switch 17.0 guard_a 28.0 guard_b 28.0 trim_a 32.5 trim_b 32.5}
set globals {VREFH VREFL VCM VDD VSS vhigh vdd_gated vss_gated}
set device_gap 0.8
set stub_width 0.2
set row_pitch 0.7
# Only the straps that carry the ladder's current are 2 um wide. The trims' straps carry no current,
# and the row's VDD and VSS only the drivers' switching current.
proc strap_width {block net} {
    return [expr {$block eq "row" && $net in {VREFH VREFL VCM} ? 2.0 : 0.6}]
}
set link_pitch 0.9

# devices of each column kind, by band: name type drain gate source width length fingers
array set column_devices {}
foreach {name type drain gate source bulk width length fingers} $switch_topology {
    lappend column_devices(switch,$well_of_bulk($bulk)) [list $name $type $drain $gate $source $width $length $fingers]
}
foreach part {a b} {
    foreach {name type drain gate source bulk width length fingers} $guard_topology($part) {
        lappend column_devices(guard_$part,$well_of_bulk($bulk)) [list $name $type $drain $gate $source $width $length $fingers]
    }
}
# Each trim stands in two columns, bits 0 and 1 with their steps and bits 2 and 3 with theirs,
# so that its block is wide and low beside the array; n2 passes between them.
foreach part {a b} bits {{0 1} {2 3}} {
    lassign [trim_topology $bits] devices resistors
    foreach device $devices {
        lassign $device name type drain gate source bulk width length fingers
        lappend column_devices(trim_$part,$well_of_bulk($bulk)) [list $name $type $drain $gate $source $width $length $fingers]
    }
    foreach resistor $resistors {
        lassign $resistor name bottom top
        lappend column_devices(trim_$part,low) [list $name res $bottom {} $top $trim_step_width $trim_step_length 1]
    }
}

# outline of each generated cell, measured once in a scratch cell
array set outline {}
proc generate {type width length fingers} {
    set finger [expr {double($width) / $fingers}]
    set name device[incr ::generated_count]
    if {$type eq "res"} {
        magic::gencell sky130::sky130_fd_pr__res_high_po_[string map {. p} $width] $name w $width l $length guard 0
    } else {
        magic::gencell sky130::sky130_fd_pr__$type $name w $finger l $length nf $fingers guard 0
    }
    return $name
}
set generated_count 0
proc measure {type width length fingers} {
    global outline
    set key [list $type $width $length $fingers]
    if {![info exists outline($key)]} {
        load vl_scratch
        box 0um 0um 0um 0um
        select cell [generate $type $width $length $fingers]
        lassign [box values] x1 y1 x2 y2
        set outline($key) [list [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
        load vl_ladder_core
    }
    return $outline($key)
}

# terminals of a device centred at (x, y): {net x y direction}
proc terminals {type drain gate source width length fingers x y} {
    if {$type eq "res"} {
        set reach [expr {$length / 2.0 + 1.0}]
        return [list [list $drain $x [expr {$y - $reach}] down] [list $source $x [expr {$y + $reach}] up]]
    }
    set finger [expr {double($width) / $fingers}]
    set alternate [expr {$length < 0.25 && $fingers > 1}]
    set pitch [expr {$alternate ? 0.48 : $length + 0.29}]
    set result {}
    for {set j 0} {$j <= $fingers} {incr j} {
        set strip [expr {$x + ($j - $fingers / 2.0) * $pitch}]
        lappend result [list [expr {$j % 2 ? $drain : $source}] $strip [expr {$y - $finger / 2.0 + 0.16}] down]
    }
    set best {}
    for {set i 0} {$i < $fingers} {incr i} {
        if {$alternate && $i % 2 == 0} continue
        set centre [expr {$x + ($i + 0.5 - $fingers / 2.0) * $pitch}]
        if {$best eq "" || abs($centre - $x) < abs($best - $x)} { set best $centre }
    }
    set lift [expr {[string match p* $type] ? 0.32 : 0.275}]
    lappend result [list $gate $best [expr {$y + $finger / 2.0 + $lift}] up]
    return $result
}

# gate bars: the top pads joined, and with alternating contacts the bottom pads too
proc gate_bars {type width length fingers x y} {
    if {$type eq "res"} return
    set finger [expr {double($width) / $fingers}]
    set alternate [expr {$length < 0.25 && $fingers > 1}]
    set pitch [expr {$alternate ? 0.48 : $length + 0.29}]
    set lift [expr {[string match p* $type] ? 0.32 : 0.275}]
    set first [expr {$x + (0.5 - $fingers / 2.0) * $pitch}]
    set last [expr {$x + ($fingers - 0.5 - $fingers / 2.0) * $pitch}]
    set top [expr {$y + $finger / 2.0 + $lift}]
    set bottom [expr {$y - $finger / 2.0 - $lift}]
    if {!$alternate} {
        # the unused bottom contacts are joined and grown downward, because a lone pad is under the metal1 area rule
        rect metal1 [expr {$first - 0.145}] [expr {$top - 0.115}] [expr {$last + 0.145}] [expr {$top + 0.115}]
        rect metal1 [expr {$first - 0.145}] [expr {$bottom - 0.185}] [expr {$last + 0.145}] [expr {$bottom + 0.115}]
        return
    }
    set join [expr {$x - $fingers / 2.0 * $pitch - 0.465}]
    rect metal1 [expr {$join - 0.15}] [expr {$top - 0.115}] [expr {$last + 0.145}] [expr {$top + 0.115}]
    rect metal1 [expr {$join - 0.15}] [expr {$bottom - 0.115}] [expr {$last - $pitch + 0.145}] [expr {$bottom + 0.115}]
    rect metal1 [expr {$join - 0.15}] [expr {$bottom - 0.115}] [expr {$join + 0.15}] [expr {$top + 0.115}]
}

# first pass: place every column kind at x = 0, each kind in bands of its own
set row_kinds {switch guard_a guard_b}
set trim_kinds {trim_a trim_b}
set column_kinds [list {*}$row_kinds {*}$trim_kinds]
array set band_height {}
array set column_width {}
array set placements {}
array set step_bands {}
array set well_bands {}
array set kind_bands {}
foreach kind $column_kinds {
    set width 0
    foreach well $wells {
        if {![info exists column_devices($kind,$well)]} continue
        set x 2.5
        set index 0
        foreach device $column_devices($kind,$well) {
            lassign $device name type drain gate source w l fingers
            lassign [measure $type $w $l $fingers] across tall
            set extra [expr {$l < 0.25 && $fingers > 1 ? 0.6 : 0.0}]
            if {$type eq "res" && $x > 2.5} { set x [expr {$x - $device_gap + 0.48}] }
            if {$x > 2.5 && $x + $extra + $across > $fill_width($kind)} {
                set width [expr {max($width, $x + 1.3)}]
                set x 2.5
                incr index
            }
            set band ${well}_$index
            if {$type eq "res"} {
                foreach net [list $drain $source] { lappend step_bands($net) $band }
            }
            set x [expr {$x + $extra}]
            lappend placements($kind,$band) [list $device [expr {$x + $across / 2.0}]]
            set x [expr {$x + $across + $device_gap}]
            if {![info exists band_height($kind,$band)]} { set band_height($kind,$band) 0 }
            set band_height($kind,$band) [expr {max($band_height($kind,$band), $tall)}]
            set well_bands($kind,$well) [expr {$index + 1}]
        }
        set width [expr {max($width, $x + 1.3)}]
    }
    set column_width($kind) $width
}

# the guard's columns share the row's bands, and the two halves of a trim share theirs
foreach kind $column_kinds {
    foreach well $wells {
        if {![info exists well_bands($kind,$well)]} { set well_bands($kind,$well) 0 }
    }
}
foreach group [list $row_kinds $trim_kinds] {
    foreach well $wells {
        set shared [tcl::mathfunc::max {*}[lmap kind $group {set well_bands($kind,$well)}]]
        foreach kind $group { set well_bands($kind,$well) $shared }
    }
    set bands {}
    foreach well $wells {
        for {set index 0} {$index < $well_bands([lindex $group 0],$well)} {incr index} { lappend bands ${well}_$index }
    }
    foreach band $bands {
        set tall 0
        foreach kind $group {
            if {[info exists band_height($kind,$band)]} { set tall [expr {max($tall, $band_height($kind,$band))}] }
        }
        foreach kind $group { set band_height($kind,$band) $tall }
    }
    foreach kind $group { set kind_bands($kind) $bands }
}
proc well_of {band} { return [lindex [split $band _] 0] }
proc first_band {well} { return ${well}_0 }
proc last_band {kind well} {
    global well_bands
    return ${well}_[expr {$well_bands($kind,$well) - 1}]
}

# the switches under the array, P on the left and the guard between the two sides, and each
# side's trims in a block beside the array
proc switch_column {side k} {
    if {$k eq "t"} {
        set map [list UP VSS DN VSS OUT s${side}t]
    } elseif {$side eq "p"} {
        set map [list UP UP$k DN DN$k OUT s$side$k]
    } else {
        set map [list UP DN$k DN UP$k OUT s$side$k]
    }
    return [list switch s$side$k $map]
}
proc trim_column {side k part} {
    set ladder [string toupper $side]
    set map [list n2 t$side$k/n2]
    if {$part eq "a"} {
        lappend map A s$side$k T0 T${k}${ladder}0 T1 T${k}${ladder}1
    } else {
        lappend map B t$side$k T2 T${k}${ladder}2 T3 T${k}${ladder}3
    }
    return [list trim_$part t$side$k $map]
}
set columns {}
foreach k {t 8 7 6 5 4 3 2 1} { lappend columns [switch_column p $k] }
lappend columns [list guard_a guard {g guard/g d2 guard/d2}]
lappend columns [list guard_b guard {g guard/g d2 guard/d2}]
foreach k {1 2 3 4 5 6 7 8 t} { lappend columns [switch_column n $k] }
foreach k {2 1} {
    foreach part {b a} { lappend columns [trim_column p $k $part] }
}
foreach k {1 2} {
    foreach part {a b} { lappend columns [trim_column n $k $part] }
}

set blocks {row trims_p trims_n}
array set block_kind {row switch trims_p trim_a trims_n trim_a}
array set block_of {}
set index 0
foreach column $columns {
    lassign $column kind prefix
    set block_of($index) [expr {$kind in $trim_kinds ? "trims_[string index $prefix 1]" : "row"}]
    incr index
}

proc mapped {net prefix map} {
    global globals
    if {$net in $globals} { return $net }
    foreach {port actual} $map {
        if {$port eq $net} { return $actual }
    }
    return $prefix/$net
}

# every band of every column has its taps, even with no devices, because Magic's well tap check is local
proc placed {kind band} {
    global placements
    return [expr {[info exists placements($kind,$band)] ? $placements($kind,$band) : {}}]
}

# a node inside a bit's chain of steps joins two neighbouring steps of one band directly, with no track
proc step_node {type net} {
    global step_bands
    return [expr {$type eq "res" && [string match r*_* $net] && [llength [lsort -unique $step_bands($net)]] == 1}]
}

# stubs of one column at x = 0, band centres at y = 0: {net x y direction band}
proc column_stubs {kind prefix map} {
    global kind_bands placements band_height tap_net column_width
    set stubs {}
    foreach band $kind_bands($kind) {
        set top [expr {$band_height($kind,$band) / 2.0 + 0.1}]
        set well [well_of $band]
        set net [expr {[info exists tap_net($well)] ? $tap_net($well) : $tap_net($kind,$well)}]
        foreach tx [list 1.25 [expr {$column_width($kind) - 1.25}]] {
            lappend stubs [list [mapped $net $prefix $map] $tx $top up $band gate]
        }
        foreach placement [placed $kind $band] {
            lassign $placement device x
            lassign $device name type drain gate source width length fingers
            foreach terminal [terminals $type $drain $gate $source $width $length $fingers $x 0] {
                lassign $terminal net tx ty direction
                if {[step_node $type $net]} continue
                set pad [expr {$type eq "res" ? "res" : ($direction eq "up" ? "gate" : "sd")}]
                lappend stubs [list [mapped $net $prefix $map] $tx $ty $direction $band $pad]
            }
        }
    }
    return $stubs
}

# tracks: every net that a band sends into a channel gets one there, globals across the whole block
array set global_tracks {}
array set local_count {}
set index 0
foreach column $columns {
    lassign $column kind prefix map
    set block $block_of($index)
    array unset seen
    foreach stub [column_stubs $kind $prefix $map] {
        lassign $stub net x y direction band pad
        set channel [expr {[lsearch $kind_bands($kind) $band] + ($direction eq "down")}]
        set seen($channel,$direction,$net) 1
    }
    array unset count
    foreach key [array names seen] {
        lassign [split $key ,] channel direction net
        if {$net in $globals} {
            lappend global_tracks($block,$channel,$direction) $net
        } else {
            incr count($block,$channel,$direction)
        }
    }
    foreach key [array names count] {
        if {![info exists local_count($key)] || $local_count($key) < $count($key)} { set local_count($key) $count($key) }
    }
    incr index
}
foreach key [array names global_tracks] { set global_tracks($key) [lsort -unique $global_tracks($key)] }

# connectors between the switches and the trims, under the array
set external_nets {}
foreach column $columns {
    foreach {port net} [lindex $column 2] { lappend external_nets $net }
}
set connectors {}
foreach net [lsort -unique $external_nets] {
    if {[llength [lsearch -all $external_nets $net]] > 1 && $net ni $globals && ![string match UP* $net] && ![string match DN* $net]} {
        lappend connectors $net
    }
}
array set connector_y {}
set y [expr {$channel_floor - 1.5}]
foreach net $connectors {
    set connector_y($net) $y
    set y [expr {$y - $track_pitch}]
}
set row_top [expr {$y - 1.0}]

# channel and band heights of one block, top down from its upper edge, which give its lower edge
proc stack {block top} {
    global block_kind kind_bands band_height global_tracks local_count row_pitch
    global slot_y band_top band_centre band_bottom
    set kind $block_kind($block)
    set bands $kind_bands($kind)
    set y $top
    for {set channel 0} {$channel <= [llength $bands]} {incr channel} {
        set y [expr {$y - 0.8}]

        # One net strapped on both sides of a channel gets a single strap between the two groups of
        # local tracks. Only one, so that no stub from above runs past a stub from below.
        set shared {}
        set down $block,$channel,down
        set up $block,$channel,up
        if {[info exists global_tracks($down)] && [info exists global_tracks($up)]} {
            foreach net $global_tracks($down) {
                if {$net in $global_tracks($up)} {
                    set shared $net
                    break
                }
            }
        }
        foreach direction {down up} {
            set key $block,$channel,$direction
            if {$direction eq "up" && $shared ne ""} {
                set half [expr {[strap_width $block $shared] / 2.0}]
                set y [expr {$y - $half - 0.3}]
                set slot_y($down,$shared) $y
                set slot_y($up,$shared) $y
                set y [expr {$y - $half - 0.3}]
            }
            if {[info exists global_tracks($key)]} {
                foreach net $global_tracks($key) {
                    if {$net eq $shared} continue
                    set half [expr {[strap_width $block $net] / 2.0}]
                    set y [expr {$y - $half - 0.3}]
                    set slot_y($key,$net) $y
                    set y [expr {$y - $half - 0.3}]
                }
            }
            if {[info exists local_count($key)]} {
                for {set index 0} {$index < $local_count($key)} {incr index} {
                    set slot_y($key,$index) [expr {$y - 0.4}]
                    set y [expr {$y - $row_pitch}]
                }
            }
        }
        set y [expr {$y - 0.8}]
        if {$channel < [llength $bands]} {
            set band [lindex $bands $channel]
            set band_top($block,$band) $y
            set band_centre($block,$band) [expr {$y - 1.0 - $band_height($kind,$band) / 2.0}]
            set y [expr {$y - 2.0 - $band_height($kind,$band)}]
            set band_bottom($block,$band) $y
        }
    }
    return $y
}

array set slot_y {}
array set band_top {}
array set band_centre {}
array set band_bottom {}
array set block_top {}
set block_top(row) $row_top
set y [stack row $row_top]
set pin_nets {}
# UP_k and DN_k eight tracks apart
foreach k {1 2 3 4 5 6 7 8} { lappend pin_nets UP$k }
foreach k {1 2 3 4 5 6 7 8} { lappend pin_nets DN$k }
array set pin_y {}
foreach net $pin_nets {
    set y [expr {$y - $row_pitch}]
    set pin_y($net) $y
}
set row_bottom [expr {$y - 1.5}]

# The trim blocks stand on the array's VSS track. The junction and ladder node tracks above it stay
# within the array, and only VSS and the leg ends below it run out to the switches and trims.
set trim_floor [expr {$bottom_track(vss) + 1.5}]
set trim_height [expr {-[stack trims_p 0.0]}]
foreach block {trims_p trims_n} {
    set block_top($block) [expr {$trim_floor + $trim_height}]
    stack $block $block_top($block)
}

proc pad {kind x y} {
    switch $kind {
        sd {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            square via1 $x $y 0.26
        }
        gate {
            rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            square via1 $x $y 0.26
        }
        res { via 1 $x $y }
        track {
            rect metal2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
            square metal3 $x $y 0.4
            square via2 $x $y 0.32
        }
        link {
            hwire metal3 $y $x $x 0.4
            square metal4 $x $y 0.5
            square via3 $x $y 0.32
        }
    }
}

proc tap {net x1 y1 x2 y2} {
    if {$net in {VREFH VDD vhigh}} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 $x1 $y1 $x2 $y2
}

# per column: its local tracks, its links and their ends outside its block
array set column_x {}
array set column_links {}
array set column_track {}
array set block_width {}
set index 0
foreach column $columns {
    lassign $column kind prefix map
    set block $block_of($index)
    set stubs [column_stubs $kind $prefix $map]
    array unset local
    foreach stub $stubs {
        lassign $stub net sx sy direction band
        set channel [expr {[lsearch $kind_bands($kind) $band] + ($direction eq "down")}]
        if {$net ni $globals} { set local($channel,$direction,$net) 1 }
    }
    array unset used
    foreach key [lsort [array names local]] {
        lassign [split $key ,] channel direction net
        set slot [expr {[info exists used($channel,$direction)] ? $used($channel,$direction) : 0}]
        set used($channel,$direction) [expr {$slot + 1}]
        set column_track($index,$channel,$direction,$net) $slot_y($block,$channel,$direction,$slot)
    }
    array unset tracks
    foreach key [array names column_track $index,*] {
        lassign [split $key ,] - channel direction net
        lappend tracks($net) $column_track($key)
    }
    foreach net $globals {
        foreach key [array names slot_y $block,*,$net] { lappend tracks($net) $slot_y($key) }
    }
    # the UP and DN links stand at the two ends of the column, far apart
    set names [lsort [array names tracks]]
    set names [concat [lsearch -all -inline $names UP*] [lsearch -all -inline -not -regexp $names {^(UP|DN)}] [lsearch -all -inline $names DN*]]
    set links {}
    foreach net $names {
        set ends $tracks($net)
        set outside [expr {[lsearch -exact [dict values $map] $net] >= 0}]
        if {[llength $ends] > 1 || $outside} { lappend links $net }
    }
    set column_links($index) $links
    set width [expr {max($column_width($kind), 2.5 + [llength $links] * $link_pitch)}]
    if {![info exists block_width($block)]} { set block_width($block) 0 }
    set column_x($index) [list $block_width($block) $width]
    set block_width($block) [expr {$block_width($block) + $width}]
    incr index
}
set row_width $block_width(row)
set row_x0 [expr {$centre - $row_width / 2.0}]
set row_x1 [expr {$row_x0 + $row_width}]

# links that leave a column for the array, as offsets from its block's edge
proc rising_links {index} {
    global column_links column_x bottom_track connector_y link_pitch
    set offset [lindex $column_x($index) 0]
    set result {}
    set position 0
    foreach net $column_links($index) {
        if {[info exists bottom_track($net)] || [info exists connector_y($net)]} {
            lappend result [expr {$offset + 2.0 + $position * $link_pitch}]
        }
        incr position
    }
    return $result
}
set rising {}
foreach index [array names block_of] {
    if {$block_of($index) ne "row"} continue
    foreach x [rising_links $index] { lappend rising [expr {$row_x0 + $x}] }
}

# The trim blocks start with their well rings 3 um from the dummy stripes' VSS wires, and slide
# outward until none of their links to the array runs within a link pitch of a switch's link.
array set block_x0 {}
array set block_x1 {}
set block_x0(row) $row_x0
set block_x0(trims_p) [expr {-2.0 - 6.0 - $block_width(trims_p)}]
set block_x0(trims_n) [expr {[stripe_x $last] + 2.0 + 6.0}]
foreach block {trims_p trims_n} side {-1 1} {
    set own {}
    foreach index [array names block_of] {
        if {$block_of($index) eq $block} { lappend own {*}[rising_links $index] }
    }
    for {set step 0} {$step < 200} {incr step} {
        set clash 0
        foreach x $own {
            foreach other $rising {
                if {abs($block_x0($block) + $x - $other) < $link_pitch} { set clash 1 }
            }
        }
        if {!$clash} break
        set block_x0($block) [expr {$block_x0($block) + $side * 0.1}]
    }
}
foreach block $blocks { set block_x1($block) [expr {$block_x0($block) + $block_width($block)}] }

# draw the columns
array set track_span {}
array set strap_pads {}
array set connector_span {}
array set pin_span {}
set index 0
foreach column $columns {
    lassign $column kind prefix map
    lassign $column_x($index) offset width
    set block $block_of($index)
    set x0 [expr {$block_x0($block) + $offset}]
    foreach band $kind_bands($kind) {
        set cy $band_centre($block,$band)
        array unset step_ends
        foreach placement [placed $kind $band] {
            lassign $placement device xr
            lassign $device name type drain gate source w l fingers
            lassign [measure $type $w $l $fingers] across tall
            set cx [expr {$x0 + $xr}]
            box [expr {$cx - $across / 2.0}]um [expr {$cy - $tall / 2.0}]um [expr {$cx - $across / 2.0}]um [expr {$cy - $tall / 2.0}]um
            generate $type $w $l $fingers
            gate_bars $type $w $l $fingers $cx $cy
            foreach terminal [terminals $type $drain $gate $source $w $l $fingers $cx $cy] {
                lassign $terminal net tx ty
                if {[step_node $type $net]} { lappend step_ends($net) $tx $ty }
            }
        }
        foreach net [array names step_ends] {
            lassign $step_ends($net) xa ya xb
            hwire metal1 $ya $xa $xb
        }
        set well [well_of $band]
        set net [mapped [expr {[info exists tap_net($well)] ? $tap_net($well) : $tap_net($kind,$well)}] $prefix $map]
        set half [expr {$band_height($kind,$band) / 2.0}]
        # the taps reach 0.75 um into the column, so that the middle of a 33 um trim column stays within the latch-up distance
        foreach tx [list 1.0 [expr {$column_width($kind) - 1.75}]] {
            tap $net [expr {$x0 + $tx}] [expr {$cy - $half - 0.3}] [expr {$x0 + $tx + 0.75}] [expr {$cy + $half + 0.3}]
        }
    }

    # stubs into the channels
    foreach stub [column_stubs $kind $prefix $map] {
        lassign $stub net sx sy direction band kind_of_pad
        set channel [expr {[lsearch $kind_bands($kind) $band] + ($direction eq "down")}]
        set ax [expr {$x0 + $sx}]
        set ay [expr {$band_centre($block,$band) + $sy}]
        if {$net in $globals} {
            set ty $slot_y($block,$channel,$direction,$net)
            lappend strap_pads($block,$ty) $ax
        } else {
            set ty $column_track($index,$channel,$direction,$net)
            lappend track_span($index,$ty) $ax
        }
        pad $kind_of_pad $ax $ay
        vwire metal2 $ax $ay $ty $stub_width
        pad track $ax $ty
    }

    # links
    set link_x [expr {$x0 + 2.0}]
    foreach net $column_links($index) {
        set ends {}
        foreach key [array names column_track $index,*,$net] { lappend ends $column_track($key) }
        if {$net in $globals} {
            foreach key [array names slot_y $block,*,$net] { lappend ends $slot_y($key) }
        }
        foreach end $ends {
            pad link $link_x $end
            if {$net ni $globals} { lappend track_span($index,$end) $link_x }
        }
        if {[info exists bottom_track($net)]} {
            lappend ends $bottom_track($net)
            via 2 $link_x $bottom_track($net)
            via 3 $link_x $bottom_track($net)
            lappend bottom_span($net) $link_x
        } elseif {[info exists connector_y($net)]} {
            lappend ends $connector_y($net)
            via 3 $link_x $connector_y($net)
            lappend connector_span($net) $link_x
        } elseif {[info exists pin_y($net)]} {
            lappend ends $pin_y($net)
            via 3 $link_x $pin_y($net)
            lappend pin_span($net) $link_x
        } elseif {[string match T* $net]} {
            set edge [expr {$block_top($block) + 0.5}]
            lappend ends $edge
            square metal4 $link_x $edge 0.6
            pin $net metal4 $link_x $edge
        }
        vwire metal4 $link_x [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
        set link_x [expr {$link_x + $link_pitch}]
    }

    # vhigh island
    if {$kind in $row_kinds} {
        rect nwell [expr {$x0 + 0.7}] $band_bottom($block,[last_band switch low]) [expr {$x0 + $width - 0.7}] $band_top($block,[first_band low])
    }
    incr index
}

# local tracks
foreach key [array names track_span] {
    lassign [split $key ,] column y
    set left [tcl::mathfunc::min {*}$track_span($key)]
    set right [expr {max($left + 0.3, [tcl::mathfunc::max {*}$track_span($key)])}]
    hwire metal3 $y $left $right 0.4
}

# A shared strap takes stubs from above and below, and two of them can land closer than the
# metal2 spacing. Pads on one strap that close are joined, since no other stub fits between them.
foreach key [array names strap_pads] {
    lassign [split $key ,] block y
    set xs [lsort -real $strap_pads($key)]
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        if {$right - $left > 0.0 && $right - $left < 0.85} {
            rect metal2 [expr {$left - 0.185}] [expr {$y - 0.16}] [expr {$right + 0.185}] [expr {$y + 0.16}]
        }
    }
}

# global straps across each block
foreach key [array names slot_y] {
    lassign [split $key ,] block channel direction net
    if {$net in $globals} {
        hwire metal3 $slot_y($key) [expr {$block_x0($block) - 1.0}] [expr {$block_x1($block) + 1.0}] [strap_width $block $net]
    }
}

# The trims' supplies come down on one metal4 strap a net, from the lowest strap of the net in the
# trim block to its highest in the row, outside both, where no column's link runs.
set drop_width 0.6
set left_edge [expr {min($row_x0, $block_x0(trims_p))}]
set right_edge [expr {max($row_x1, $block_x1(trims_n))}]
foreach block {trims_p trims_n} side {-1 1} edge [list $left_edge $right_edge] {
    set trim_end [expr {$side < 0 ? $block_x0($block) - 1.0 : $block_x1($block) + 1.0}]
    set row_end [expr {$side < 0 ? $row_x0 - 1.0 : $row_x1 + 1.0}]
    set drops 0
    foreach net $globals {
        set keys [array names slot_y $block,*,$net]
        if {$keys eq ""} continue
        set x [expr {$edge + $side * (1.9 + $drops * 0.9)}]
        set from [tcl::mathfunc::min {*}[lmap key $keys {set slot_y($key)}]]
        set to [tcl::mathfunc::max {*}[lmap key [array names slot_y row,*,$net] {set slot_y($key)}]]
        hwire metal3 $from $trim_end $x [strap_width $block $net]
        hwire metal3 $to $row_end $x [strap_width row $net]
        via 3 $x $from
        via 3 $x $to
        vwire metal4 $x $from $to $drop_width
        incr drops
    }
}

# switch outputs to their trims, digit inputs across both ladders
foreach net [array names connector_span] {
    hwire metal3 $connector_y($net) [tcl::mathfunc::min {*}$connector_span($net)] [tcl::mathfunc::max {*}$connector_span($net)] 0.4
}
foreach net [array names pin_span] {
    set left [expr {min($row_x0 + 0.5, [tcl::mathfunc::min {*}$pin_span($net)])}]
    hwire metal3 $pin_y($net) $left [tcl::mathfunc::max {*}$pin_span($net)] 0.4
    pin $net metal3 $left $pin_y($net)
}

# array bottom tracks, now that the drops are known
foreach net [array names bottom_span] {
    hwire metal2 $bottom_track($net) [tcl::mathfunc::min {*}$bottom_span($net)] [tcl::mathfunc::max {*}$bottom_span($net)]
}

# the dummies' VSS down to the row's straps, left of every column and block
set vss_top [lindex [lsort -real -decreasing [lmap key [array names slot_y row,*,VSS] {set slot_y($key)}]] 0]
set x [expr {$left_edge - 1.0}]
hwire metal2 $bottom_track(vss) $x [stripe_x 0]
via 2 $x $bottom_track(vss)
via 3 $x $bottom_track(vss)
pad link $x $vss_top
vwire metal4 $x $bottom_track(vss) $vss_top

# wells
# The ring overlaps the deep n-well by 1.1 um inside, so the well reaches 1 um past the devices.
set ring 1.5
set inside 1.1
foreach block $blocks {
    set kind $block_kind($block)
    set dnw_x0 [expr {$block_x0($block) - 1.5}]
    set dnw_x1 [expr {$block_x1($block) + 1.5}]
    set dnw_top [expr {$band_top($block,[first_band dnw]) + 1.0}]
    set dnw_bottom [expr {$band_bottom($block,[last_band $kind dnw]) - 1.0}]
    rect dnwell $dnw_x0 $dnw_bottom $dnw_x1 $dnw_top
    rect nwell [expr {$dnw_x0 - $ring}] [expr {$dnw_top - $inside}] [expr {$dnw_x1 + $ring}] [expr {$dnw_top + $ring}]
    rect nwell [expr {$dnw_x0 - $ring}] $band_bottom($block,[last_band $kind vrefh]) [expr {$dnw_x1 + $ring}] [expr {$dnw_bottom + $inside}]
    rect nwell [expr {$dnw_x0 - $ring}] $dnw_bottom [expr {$dnw_x0 + $inside}] $dnw_top
    rect nwell [expr {$dnw_x1 - $inside}] $dnw_bottom [expr {$dnw_x1 + $ring}] $dnw_top
    rect nwell [expr {$block_x0($block) - 1.0}] $band_bottom($block,[last_band $kind vdd]) [expr {$block_x1($block) + 1.0}] $band_top($block,[first_band vdd])
}

# ports
set middle [expr {($row_x0 + $row_x1) / 2.0}]
foreach net $globals {
    set key [lindex [lsort [array names slot_y row,*,$net]] 0]
    pin $net metal3 $middle $slot_y($key)
}
foreach net {OUTP OUTN} {
    pin $net metal2 [expr {[tcl::mathfunc::min {*}$bottom_span($net)] + 0.585}] $bottom_track($net)
}

select top cell
gds write vl_ladder_core
quit -noprompt
