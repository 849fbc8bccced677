# SIZES (um)
# Each device: model, total width, length, fingers, fingers in one drawn unit
dict set size MT   {pfet_01v8 750 1 75 5}
dict set size M1   {pfet_01v8_lvt 300 0.5 60 2}
dict set size M2   {pfet_01v8_lvt 300 0.5 60 2}
dict set size MN3  {nfet_01v8 500 5 10 2}
dict set size MN4  {nfet_01v8 500 5 10 2}
dict set size MN7  {nfet_01v8 30 3 2 2}
dict set size MN8  {nfet_01v8 30 3 2 2}
dict set size MN5  {nfet_01v8 80 0.5 8 2}
dict set size MN6  {nfet_01v8 80 0.5 8 2}
dict set size MP7  {pfet_01v8 180 1 18 2}
dict set size MP8  {pfet_01v8 180 1 18 2}
dict set size MP9  {pfet_01v8_lvt 300 1 30 2}
dict set size MP10 {pfet_01v8_lvt 300 1 30 2}
foreach index {1 2 3 4 5 6 7 8} {
    dict set size MTN$index {nfet_01v8_lvt 1 0.15 1 1}
    dict set size MTP$index {pfet_01v8_lvt 2 0.35 1 1}
}
foreach index {1 2} {
    dict set size MIN$index {nfet_01v8 1 0.15 1 1}
    dict set size MIP$index {pfet_01v8 2 0.15 1 1}
}
set sink_rows 2                     ;# rows of the current sinks and of the sources, 1 or 2
set source_rows 1
set cc_side 7                       ;# CMFB capacitors, square MIM
set cs_side 3

# NETS
# Each device: drain, gate, source (bulk is vss, vdd, or tail for the input pair)
set nets {
    MT {tail vbp vdd}  M1 {foldn inp tail}  M2 {foldp inn tail}
    MN3 {foldn vbn vss}  MN4 {foldp vbn vss}  MN7 {foldn ctrl vss}  MN8 {foldp ctrl vss}
    MN5 {outn vbnc foldn}  MN6 {outp vbnc foldp}
    MP7 {srcn vbp vdd}  MP8 {srcp vbp vdd}  MP9 {outn vbpc srcn}  MP10 {outp vbpc srcp}
    MTN1 {outp p1 topp}  MTN2 {vcm p2 topp}  MTN3 {ctrl p1 botp}  MTN4 {vbn p2 botp}
    MTN5 {outn p1 topn}  MTN6 {vcm p2 topn}  MTN7 {ctrl p1 botn}  MTN8 {vbn p2 botn}
    MTP1 {outp p1b topp}  MTP2 {vcm p2b topp}  MTP3 {ctrl p1b botp}  MTP4 {vbn p2b botp}
    MTP5 {outn p1b topn}  MTP6 {vcm p2b topn}  MTP7 {ctrl p1b botn}  MTP8 {vbn p2b botn}
    MIP1 {p1b p1 vdd}  MIN1 {p1b p1 vss}  MIP2 {p2b p2 vdd}  MIN2 {p2b p2 vss}
}
# Tracks of the two halves stand in mirrored order in every channel, so foldn and foldp never run side by side.
set left_half {foldn outn srcn topn botn inp}
set right_half {foldp outp srcp topp botp inn}
# Jumpers of these nets run up the left side, all others up the right. The CMFB's own nets are joined
# right beside its switches, because their capacitors are small (Cs about 20 fF) and a long run beside a
# clock or an output would move the common mode.
set left_nets {foldn outn srcn inp vbn vdd vbpc}
set local_left {topn botn vcm p1}
set local_right {topp botp p1b p2b p2}

# GRID (um)
set gap 0.3                         ;# diffusion to diffusion inside a row
set pitch 0.6                       ;# metal2 tracks
set track_w 0.37
set margin 0.45                     ;# row edge to the nearest track
set jumper_pitch 0.7
set rail_h 0.5
set well_gap 3.0                    ;# channels where a well edge or two wells meet
set tap_w 0.7                       ;# a tap column with its padding
set tap_span 16                     ;# the most row between two tap columns

set dev {}
set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/layout
set cells $out/ota_devices
file delete -force $cells
file mkdir $cells

proc grid {value} { return [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc vertical {layer x y1 y2 {width 0.33}} {
    rect $layer [expr {$x - $width / 2}] [expr {min($y1, $y2) - 0.165}] [expr {$x + $width / 2}] [expr {max($y1, $y2) + 0.165}]
}

proc min_of {values} { return [::tcl::mathfunc::min {*}$values] }
proc max_of {values} { return [::tcl::mathfunc::max {*}$values] }

# DEVICES
# A unit is one kit device of the unit's fingers. Its contacts (in x order) and gate pads are read
# back from the saved cell, and its contacts alternate source, drain, source from the left.
proc unit {key gate_side} {
    global size dev cells
    lassign [dict get $size $key] model width length fingers per_unit
    if {$fingers % $per_unit} { error "$key: $fingers fingers do not split into units of $per_unit" }
    set finger_w [expr {$width / double($fingers)}]
    set made [list $model $finger_w $length $per_unit $gate_side]
    dict for {other values} $dev {
        if {[dict exists $values made] && [dict get $values made] eq $made} {
            dict set dev $key/$gate_side $values
            return
        }
    }
    set gate_top [expr {$gate_side eq "top"}]
    set here [pwd]
    cd $cells
    box values 0 0 0 0
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $finger_w l $length nf $per_unit m 1 \
                  guard 0 topc $gate_top botc [expr {!$gate_top}]]
    load $cell
    save
    cd $here
    set scale 0.005
    set channel {}
    set diff {}
    set contacts {}
    set layer ""
    set file [open $cells/$cell.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} { continue }
        set shape [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        switch -regexp -- $layer {
            {^[np]mos} { lappend channel $shape }
            {^[np]diff$} { lappend diff $shape }
            {^viali$} { lappend contacts $shape }
        }
    }
    close $file
    lassign [lindex $channel 0] - bottom - top
    set left 1e9
    set right -1e9
    foreach shape $diff {
        set left [expr {min($left, [lindex $shape 0])}]
        set right [expr {max($right, [lindex $shape 2])}]
    }
    set columns {}
    set gates {}
    foreach shape [lsort -real -index 0 $contacts] {
        lassign $shape x1 y1 x2 y2
        if {$y1 >= $bottom && $y2 <= $top} {
            lappend columns [list [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]]
        } else {
            lappend gates [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]
        }
    }
    if {[llength $columns] != $per_unit + 1 || [llength $gates] != $per_unit} { error "$key: unexpected contacts in $cell" }
    dict set dev $key/$gate_side [dict create cell $cell made $made diff [list $left $bottom $right $top] \
                           columns $columns gates $gates]
}

proc shift {shape dx dy} {
    lassign $shape x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# CAPACITORS
proc mim {key side} {
    global dev cells
    set here [pwd]
    cd $cells
    box values 0 0 0 0
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side nx 1 ny 1 guard 0]
    load $cell
    save
    cd $here
    set plate {1e9 1e9 -1e9 -1e9}
    set cap {1e9 1e9 -1e9 -1e9}
    set layer ""
    set file [open $cells/$cell.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} { continue }
        set shape [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        if {$layer eq "metal3"} { set plate [bounds $plate $shape] }
        if {$layer eq "mimcap"} { set cap [bounds $cap $shape] }
    }
    close $file
    dict set dev $key [dict create cell $cell plate $plate cap $cap]
}

proc bounds {box shape} {
    lassign $box a b c d
    lassign $shape x1 y1 x2 y2
    return [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
}


proc entry_key {entry side} {
    if {[lindex $entry 0] eq "dummy"} { return [lindex $entry 1]/$side }
    return $entry/$side
}

# Every unit is made with its gate contacts on either side.
foreach key [dict keys $size] {
    unit $key top
    unit $key bottom
}
mim cc $cc_side
mim cs $cs_side

# Tap columns at both ends of a row and between units, no further apart than the latch-up rules allow
proc tapped {entries net} {
    global dev gap tap_span
    set widths {}
    set total 0
    foreach entry $entries {
        lassign [dict get $dev [entry_key $entry top] diff] x1 - x2 -
        lappend widths [expr {$x2 - $x1 + $gap}]
        set total [expr {$total + $x2 - $x1 + $gap}]
    }
    set groups [expr {max(1, int(ceil($total / $tap_span)))}]
    set result [list [list tap $net]]
    set run 0
    set next 1
    foreach entry $entries width $widths {
        lappend result $entry
        set run [expr {$run + $width}]
        if {$next < $groups && $run >= $next * $total / $groups - $width / 2} {
            lappend result [list tap $net]
            incr next
        }
    }
    lappend result [list tap $net]
    return $result
}

# First and second half of a list, the first half the longer
proc first_half {values} { return [lrange $values 0 [expr {([llength $values] + 1) / 2 - 1}]] }
proc second_half {values} { return [lrange $values [expr {([llength $values] + 1) / 2}] end] }

# Units of a and b in the order a b b a a b b a, so that both have nearly the same centroid
proc abba {a b count} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2} { lappend order $b $a } else { lappend order $a $b }
    }
    return $order
}

# count units, a and b in turn
proc alternate {a b count} {
    set order {}
    for {set i 0} {$i < $count} {incr i} { lappend order [expr {$i % 2 ? $b : $a}] }
    return $order
}

# A second row with each pair's a and b exchanged puts both on one centroid.
proc exchanged {order pairs} {
    set result {}
    foreach entry $order {
        foreach {a b} $pairs {
            if {$entry eq $a} { set entry $b } elseif {$entry eq $b} { set entry $a }
        }
        lappend result $entry
    }
    return $result
}

proc unit_count {key} {
    global size
    lassign [dict get $size $key] - - - fingers per_unit
    return [expr {$fingers / $per_unit}]
}

# FLOORPLAN
# Items from the bottom up: a rail (net, tap kind) or a row (name, n or p, the side its sources and
# drains face, units). A row's gates face the other side. The n half of the OTA is drawn on the left.
set sink_pairs {MN3 MN4 MN7 MN8}
set source_pairs {MP7 MP8 MP9 MP10}
if {$sink_rows == 1} {
    set sinks [abba MN3 MN4 [unit_count MN3]]
    set sinks [concat [first_half $sinks] [abba MN7 MN8 [unit_count MN7]] [second_half $sinks]]
} else {
    set sinks [alternate MN3 MN4 [unit_count MN3]]
    set sinks [concat [first_half $sinks] [alternate MN7 MN8 [unit_count MN7]] [second_half $sinks]]
}
if {$source_rows == 1} {
    set sources [abba MP7 MP8 [unit_count MP7]]
} else {
    set sources [alternate MP7 MP8 [unit_count MP7]]
}
set cascodes [alternate MP9 MP10 [unit_count MP9]]
set tail [lrepeat [unit_count MT] MT]
set pair_count [unit_count M1]
if {$pair_count % 2} { error "the input pair needs an even number of units for its two rows" }
set pair_a [list {dummy M1 tail}]
set pair_b [list {dummy M1 tail}]
for {set i 0} {$i < $pair_count / 2} {incr i} {
    lappend pair_a M1 M2
    lappend pair_b M2 M1
}
lappend pair_a {dummy M1 tail}
lappend pair_b {dummy M1 tail}
set switches_p {MTP7 MTP8 MTP5 MTP6 {space 0.8} MIP1 MIP2 {space 0.8} MTP2 MTP1 MTP4 MTP3}
set switches_n {MTN7 MTN8 MTN5 MTN6 {space 0.8} MIN1 MIN2 {space 0.8} MTN2 MTN1 MTN4 MTN3}

# The sinks, the n cascodes and the input pair are stacked next to each other to keep foldn and foldp short.
set items [list {rail vdd n} [list row cmfb_p p down vdd $switches_p] \
               [list row cmfb_n n up {} $switches_n] {rail vss p}]
if {$sink_rows == 1} {
    lappend items [list row sinks n down {} [tapped $sinks vss]]
} else {
    lappend items [list row sinks_a n up {} [tapped $sinks vss]] {rail vss p} \
        [list row sinks_b n down {} [tapped [exchanged $sinks $sink_pairs] vss]]
}
lappend items [list row ncasc n up {} [tapped [abba MN5 MN6 [unit_count MN5]] vss]] \
    [list row pair_a p down tail [tapped $pair_a tail]] \
    [list row pair_b p up tail [tapped $pair_b tail]] {rail tail n} \
    [list row pcasc_a p down vdd [tapped $cascodes vdd]] \
    [list row pcasc_b p up vdd [tapped [exchanged $cascodes $source_pairs] vdd]]
if {$source_rows == 1} {
    lappend items [list row sources p up vdd [tapped $sources vdd]] {rail vdd n} \
        [list row tail_a p down vdd [tapped [first_half $tail] vdd]] \
        [list row tail_b p up vdd [tapped [second_half $tail] vdd]] {rail vdd n}
} else {
    lappend items [list row sources_a p up vdd [tapped $sources vdd]] {rail vdd n} \
        [list row sources_b p down vdd [tapped [exchanged $sources $source_pairs] vdd]] \
        [list row tail_a p up vdd [tapped [first_half $tail] vdd]] {rail vdd n} \
        [list row tail_b p down vdd [tapped [second_half $tail] vdd]]
}

# Nets of each contact column of a unit, left to right
proc column_nets {entry} {
    global nets dev
    if {[lindex $entry 0] eq "dummy"} {
        lassign $entry - key net
        set count [llength [dict get $dev $key/top columns]]
        return [lrepeat $count $net]
    }
    lassign [dict get $nets $entry] drain - source
    set count [llength [dict get $dev $entry/top columns]]
    set result {}
    for {set j 0} {$j < $count} {incr j} { lappend result [expr {$j % 2 ? $drain : $source}] }
    return $result
}

proc mirrored {names} {
    global left_half right_half
    set left {}
    set middle {}
    set right {}
    foreach net $left_half { if {$net in $names} { lappend left $net } }
    foreach net $names { if {$net ni $left_half && $net ni $right_half} { lappend middle $net } }
    foreach net [lreverse $right_half] { if {$net in $names} { lappend right $net } }
    # An empty track keeps the two halves apart where nothing else stands between them.
    if {[llength $left] && [llength $right] && ![llength $middle]} { set middle [list -] }
    return [concat $left $middle $right]
}

# Nets that a row needs as tracks on its source and drain side and on its gate side. A contact on the
# net of the rail across its channel goes straight to that rail instead.
set count [llength $items]
for {set i 0} {$i < $count} {incr i} {
    set item [lindex $items $i]
    dict set lower $i {}
    dict set upper $i {}
    dict set well $i {}
    if {[lindex $item 0] eq "rail"} {
        lassign $item - net kind
        if {$kind eq "n"} { dict set well $i $net }
        continue
    }
    lassign $item - name type facing bulk entries
    dict set well $i $bulk
    set across [lindex $items [expr {$facing eq "down" ? $i - 1 : $i + 1}]]
    set rail_net [expr {[lindex $across 0] eq "rail" ? [lindex $across 1] : ""}]
    dict set direct $i $rail_net
    set side [expr {$facing eq "down" ? "top" : "bottom"}]
    set contact_nets {}
    set gate_nets {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "space"} { continue }
        if {[lindex $entry 0] eq "tap"} {
            set net [lindex $entry 1]
            if {$net ne $rail_net && $net ni $contact_nets} { lappend contact_nets $net }
            continue
        }
        foreach net [column_nets $entry] {
            if {$net ne $rail_net && $net ni $contact_nets} { lappend contact_nets $net }
        }
        if {[lindex $entry 0] ne "dummy"} {
            set net [lindex [dict get $nets $entry] 1]
            if {$net ni $gate_nets} { lappend gate_nets $net }
        }
    }
    set contact_nets [mirrored $contact_nets]
    set gate_nets [mirrored $gate_nets]
    if {$facing eq "down"} {
        dict set lower $i $contact_nets
        dict set upper $i $gate_nets
    } else {
        dict set lower $i $gate_nets
        dict set upper $i $contact_nets
    }
}

# Heights: a row is aligned on its source and drain edge, and its gate side reaches as far as its
# tallest unit.
# Height of the diffusion of a row's tallest unit
proc row_diffusion {entries} {
    global dev
    set height 0
    foreach entry $entries {
        if {[lindex $entry 0] in {space tap}} { continue }
        lassign [dict get $dev [entry_key $entry top] diff] - bottom - top
        set height [expr {max($height, $top - $bottom)}]
    }
    return $height
}

proc row_extent {entries side} {
    global dev
    set reach 0
    foreach entry $entries {
        if {[lindex $entry 0] in {space tap}} { continue }
        set key [entry_key $entry $side]
        lassign [dict get $dev $key diff] - bottom - top
        foreach pad [dict get $dev $key gates] {
            lassign $pad - y1 - y2
            set reach [expr {max($reach, $side eq "top" ? $y2 - $bottom : $top - $y1)}]
        }
    }
    return $reach
}

set tracks {}
set y 0
for {set i 0} {$i < $count} {incr i} {
    set item [lindex $items $i]
    if {$i > 0} {
        set below [dict get $upper [expr {$i - 1}]]
        set above [dict get $lower $i]
        set used [expr {[llength $below] + [llength $above]}]
        set height [expr {$used ? 2 * $margin + ($used - 1) * $pitch : 1.0}]
        if {[dict get $well [expr {$i - 1}]] ne [dict get $well $i]} { set height [expr {max($height, $well_gap)}] }
        set track [expr {$y + $margin}]
        foreach net $below {
            dict set tracks "$i lo" $net $track
            set track [expr {$track + $pitch}]
        }
        foreach net $above {
            dict set tracks "$i hi" $net $track
            set track [expr {$track + $pitch}]
        }
        set y [expr {$y + $height}]
    }
    dict set bottom_y $i $y
    if {[lindex $item 0] eq "rail"} {
        set y [expr {$y + $rail_h}]
    } else {
        lassign $item - - - facing - entries
        set y [expr {$y + [row_extent $entries [expr {$facing eq "down" ? "top" : "bottom"}]]}]
    }
    dict set top_y $i $y
}

# A column of substrate (psd) or well (nsd) taps inside a row; returns its metal1
proc tap_column {type x y1 y2} {
    set diffusion [expr {$type eq "n" ? "psd" : "nsd"}]
    set contact [expr {$type eq "n" ? "psc" : "nsc"}]
    rect $diffusion [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.165}] [expr {$x + 0.085}] [expr {$y2 - 0.165}]
    rect locali [expr {$x - 0.17}] [expr {$y1 + 0.08}] [expr {$x + 0.17}] [expr {$y2 - 0.08}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.165}] [expr {$x + 0.085}] [expr {$y2 - 0.165}]
    set shape [list [expr {$x - 0.145}] [expr {$y1 + 0.105}] [expr {$x + 0.145}] [expr {$y2 - 0.105}]]
    rect metal1 {*}$shape
    return $shape
}

# DRAWING
load ota -silent
set marks {}
set inst {}

proc mark {group net x} {
    global marks
    dict lappend marks "$group $net" $x
}

proc track_y {group net} {
    global tracks
    if {![dict exists $tracks $group $net]} { error "no track for $net in channel $group" }
    return [dict get $tracks $group $net]
}

proc to_track {shape group net} {
    lassign $shape x1 y1 x2 y2
    set y [track_y $group $net]
    set x [expr {($x1 + $x2) / 2}]
    rect metal1 $x1 [expr {min($y, $y1)}] $x2 [expr {max($y, $y2)}]
    via1 $x $y
    mark $group $net $x
}

set rail_mid {}
for {set i 0} {$i < $count} {incr i} {
    set item [lindex $items $i]
    if {[lindex $item 0] eq "rail"} {
        dict set rail_mid $i [expr {[dict get $bottom_y $i] + $rail_h / 2}]
    }
}

set edge_left 0
set edge_right 0
for {set i 0} {$i < $count} {incr i} {
    set item [lindex $items $i]
    if {[lindex $item 0] ne "row"} { continue }
    lassign $item - name type facing - entries
    set side [expr {$facing eq "down" ? "top" : "bottom"}]
    set contact_group [expr {$facing eq "down" ? "$i hi" : "[expr {$i + 1}] lo"}]
    set gate_group [expr {$facing eq "down" ? "[expr {$i + 1}] lo" : "$i hi"}]
    set rail_net [dict get $direct $i]
    set rail_index [expr {$facing eq "down" ? $i - 1 : $i + 1}]

    # units left to right, centred on x = 0
    set total [expr {-$gap}]
    foreach entry $entries {
        if {[lindex $entry 0] eq "space"} {
            set total [expr {$total + [lindex $entry 1]}]
        } elseif {[lindex $entry 0] eq "tap"} {
            set total [expr {$total + $tap_w + $gap}]
        } else {
            lassign [dict get $dev [entry_key $entry $side] diff] x1 - x2 -
            set total [expr {$total + $x2 - $x1 + $gap}]
        }
    }
    set left [expr {-$total / 2}]
    set edge_left [expr {min($edge_left, $left)}]
    set edge_right [expr {max($edge_right, -$left)}]
    set number 0
    foreach entry $entries {
        if {[lindex $entry 0] eq "space"} {
            set left [expr {$left + [lindex $entry 1]}]
            continue
        }
        if {[lindex $entry 0] eq "tap"} {
            set x [expr {$left + $tap_w / 2}]
            set left [expr {$left + $tap_w + $gap}]
            set height [row_diffusion $entries]
            set y1 [expr {$facing eq "down" ? [dict get $bottom_y $i] : [dict get $top_y $i] - $height}]
            set shape [tap_column $type $x $y1 [expr {$y1 + $height}]]
            set net [lindex $entry 1]
            lassign $shape cx1 cy1 cx2 cy2
            if {$net eq $rail_net} {
                set y [dict get $rail_mid $rail_index]
                rect metal1 $cx1 [expr {min($y, $cy1)}] $cx2 [expr {max($y, $cy2)}]
            } else {
                to_track $shape $contact_group $net
            }
            continue
        }
        set key [entry_key $entry $side]
        lassign [dict get $dev $key diff] x1 bottom x2 top
        set x [expr {$left - $x1}]
        set origin [expr {$facing eq "down" ? [dict get $bottom_y $i] - $bottom : [dict get $top_y $i] - $top}]
        box values 0 0 0 0
        getcell [dict get $dev $key cell] child 0 0 parent [grid $x]um [grid $origin]um
        identify ${name}_$number
        incr number
        set left [expr {$left + $x2 - $x1 + $gap}]

        set columns {}
        foreach shape [dict get $dev $key columns] { lappend columns [shift $shape $x $origin] }
        set pads {}
        foreach shape [dict get $dev $key gates] { lappend pads [shift $shape $x $origin] }
        lassign [lindex $pads 0] pad_x1 pad_y1 - pad_y2
        lassign [lindex $pads end] - - pad_x2 -

        # sources and drains
        foreach shape $columns net [column_nets $entry] {
            lassign $shape cx1 cy1 cx2 cy2
            if {$net eq $rail_net} {
                set y [dict get $rail_mid $rail_index]
                rect metal1 $cx1 [expr {min($y, $cy1)}] $cx2 [expr {max($y, $cy2)}]
            } else {
                to_track $shape $contact_group $net
            }
        }

        # A dummy's gate is shorted to its contacts by metal1 over the whole unit.
        if {[lindex $entry 0] eq "dummy"} {
            lassign [lindex $columns 0] cx1 cy1 - cy2
            lassign [lindex $columns end] - - cx2 -
            if {$side eq "top"} {
                rect metal1 $cx1 [expr {$cy2 - 0.2}] $cx2 $pad_y2
            } else {
                rect metal1 $cx1 $pad_y1 $cx2 [expr {$cy1 + 0.2}]
            }
            continue
        }

        # gate pads joined by a bar, then one stub to the gate track
        rect metal1 $pad_x1 $pad_y1 $pad_x2 $pad_y2
        set stub_x [expr {($pad_x1 + $pad_x2) / 2}]
        to_track [list [expr {$stub_x - 0.115}] $pad_y1 [expr {$stub_x + 0.115}] $pad_y2] \
            $gate_group [lindex [dict get $nets $entry] 1]
    }
}

# CMFB CAPACITORS
# Each capacitor sits beside the switch rows on its own side, its plates tapped on the side facing
# the switches, over tracks of its own nets that pass beneath it.
proc capacitor {name key x_inner sign group top_net bottom_net} {
    global dev
    set plate [dict get $dev $key plate]
    set cap [dict get $dev $key cap]
    set y_top [track_y $group $top_net]
    set y_bottom [track_y $group $bottom_net]
    set y_centre [expr {($y_top + $y_bottom) / 2}]
    lassign $plate px1 py1 px2 py2
    set y_origin [expr {$y_centre - ($py1 + $py2) / 2}]
    box values 0 0 0 0
    if {$sign > 0} {
        set x_origin [expr {$x_inner - $px1}]
        getcell [dict get $dev $key cell] child 0 0 parent [grid $x_origin]um [grid $y_origin]um
        set plate [shift $plate $x_origin $y_origin]
        set cap [shift $cap $x_origin $y_origin]
        set inner [lindex $plate 0]
        set cap_inner [lindex $cap 0]
    } else {
        set x_origin [expr {$x_inner + $px1}]
        getcell [dict get $dev $key cell] h child 0 0 parent [grid $x_origin]um [grid $y_origin]um
        lassign $plate px1 py1 px2 py2
        set plate [list [expr {$x_origin - $px2}] [expr {$py1 + $y_origin}] [expr {$x_origin - $px1}] [expr {$py2 + $y_origin}]]
        lassign $cap cx1 cy1 cx2 cy2
        set cap [list [expr {$x_origin - $cx2}] [expr {$cy1 + $y_origin}] [expr {$x_origin - $cx1}] [expr {$cy2 + $y_origin}]]
        set inner [lindex $plate 2]
        set cap_inner [lindex $cap 2]
    }
    identify $name
    lassign $plate - py1 - py2
    lassign $cap - cy1 - cy2
    if {$y_bottom < $py1 + 0.2 || $y_bottom > $py2 - 0.2} { error "$name: no $bottom_net track under the plate" }
    if {$y_top < $cy1 + 0.3 || $y_top > $cy2 - 0.3} { error "$name: no $top_net track under the top plate" }

    # bottom plate: metal3 tab and via2
    set x [expr {$inner - $sign * 0.6}]
    rect metal3 [expr {min($x, $inner + $sign * 0.3) - 0.165}] [expr {$y_bottom - 0.165}] \
        [expr {max($x, $inner + $sign * 0.3) + 0.165}] [expr {$y_bottom + 0.165}]
    via2 $x $y_bottom
    mark $group $bottom_net $x

    # top plate: metal4 strip, via3 and via2
    set x [expr {$inner - $sign * 1.7}]
    set reach [expr {$cap_inner + $sign * 1.0}]
    rect metal4 [expr {min($x, $reach) - 0.2}] [expr {$y_top - 0.2}] [expr {max($x, $reach) + 0.2}] [expr {$y_top + 0.2}]
    via3 $x $y_top
    via2 $x $y_top
    mark $group $top_net $x
    return $plate
}

set switch_half 0
foreach i {1 2} {
    lassign [lindex $items $i] - - - facing - entries
    set side [expr {$facing eq "down" ? "top" : "bottom"}]
    set total [expr {-$gap}]
    foreach entry $entries {
        if {[lindex $entry 0] eq "space"} {
            set total [expr {$total + [lindex $entry 1]}]
        } else {
            lassign [dict get $dev [entry_key $entry $side] diff] x1 - x2 -
            set total [expr {$total + $x2 - $x1 + $gap}]
        }
    }
    set switch_half [expr {max($switch_half, $total / 2)}]
}
set local_count [expr {max([llength $local_left], [llength $local_right])}]
set x_inner [expr {$switch_half + 0.8 + $local_count * $jumper_pitch + 2.3}]
set plates {}
foreach {name key sign group top_net bottom_net} {
    cc1 cc 1 {1 hi} outp ctrl  cc2 cc -1 {1 hi} outn ctrl
    cs1 cs 1 {3 lo} topp botp  cs2 cs -1 {3 lo} topn botn
} {
    set plate [capacitor $name $key [expr {$sign * $x_inner}] $sign $group $top_net $bottom_net]
    lassign $plate x1 - x2 -
    set edge_left [expr {min($edge_left, $x1)}]
    set edge_right [expr {max($edge_right, $x2)}]
    lappend plates $plate
}
lassign [lindex $plates 0] - - - cc_top
lassign [lindex $plates 2] - cs_bottom - -
if {$cs_bottom - $cc_top < 0.3} { error "the CMFB capacitors overlap" }

# JUMPERS
# A net with tracks in more than one place, or a rail as well, is joined by metal3 up its own side.
set places {}
dict for {key xs} $marks {
    lassign $key channel part net
    dict lappend places $net [list track "$channel $part" [track_y "$channel $part" $net]]
}
for {set i 0} {$i < $count} {incr i} {
    set item [lindex $items $i]
    if {[lindex $item 0] eq "rail"} { dict lappend places [lindex $item 1] [list rail $i [dict get $rail_mid $i]] }
}
set jumper {}
set next_left [expr {$edge_left - 1.0}]
set next_right [expr {$edge_right + 1.0}]
foreach net [lsort [dict keys $places]] {
    set spots [dict get $places $net]
    if {[llength $spots] < 2} { continue }
    if {$net in $local_left} {
        set x [expr {-($switch_half + 0.8 + [lsearch $local_left $net] * $jumper_pitch)}]
    } elseif {$net in $local_right} {
        set x [expr {$switch_half + 0.8 + [lsearch $local_right $net] * $jumper_pitch}]
    } elseif {$net in $left_nets} {
        set x $next_left
        set next_left [expr {$next_left - $jumper_pitch}]
    } else {
        set x $next_right
        set next_right [expr {$next_right + $jumper_pitch}]
    }
    dict set jumper $net $x
    set ys {}
    foreach spot $spots {
        lassign $spot kind where y
        if {$kind eq "rail"} {
            stack $x $y
        } else {
            via2 $x $y
            mark $where $net $x
        }
        lappend ys $y
    }
    vertical metal3 $x [min_of $ys] [max_of $ys]
}
set block_left [expr {$next_left - 0.3}]
set block_right [expr {$next_right + 0.3}]

# TRACKS
dict for {key xs} $marks {
    lassign $key channel part net
    set y [track_y "$channel $part" $net]
    rect metal2 [expr {[min_of $xs] - 0.16}] [expr {$y - $track_w / 2}] [expr {[max_of $xs] + 0.16}] [expr {$y + $track_w / 2}]
}

# RAILS AND WELLS
# Taps along a rail: substrate (psd) or well (nsd) diffusion, local interconnect and metal1
proc rail {kind x1 x2 y} {
    global rail_h
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set top [expr {$y + $rail_h}]
    rect $diffusion [expr {$x1 + 0.2}] $y [expr {$x2 - 0.2}] $top
    rect $contact [expr {$x1 + 0.4}] [expr {$y + 0.165}] [expr {$x2 - 0.4}] [expr {$top - 0.165}]
    rect locali [expr {$x1 + 0.3}] [expr {$y + 0.08}] [expr {$x2 - 0.3}] [expr {$top - 0.08}]
    rect mcon [expr {$x1 + 0.4}] [expr {$y + 0.165}] [expr {$x2 - 0.4}] [expr {$top - 0.165}]
    rect metal1 [expr {$x1 + 0.3}] [expr {$y + 0.105}] [expr {$x2 - 0.3}] [expr {$top - 0.105}]
}

# A well runs over consecutive items of one well net, 0.6 um past a row and 0.2 um past a rail.
set start -1
for {set i 0} {$i <= $count} {incr i} {
    set net [expr {$i < $count ? [dict get $well $i] : ""}]
    if {$start >= 0 && $net ne [dict get $well $start]} {
        set first [lindex $items $start]
        set last [lindex $items [expr {$i - 1}]]
        set low [expr {[dict get $bottom_y $start] - ([lindex $first 0] eq "rail" ? 0.2 : 0.6)}]
        set high [expr {[dict get $top_y [expr {$i - 1}]] + ([lindex $last 0] eq "rail" ? 0.2 : 0.6)}]
        rect nwell $block_left $low $block_right $high
        set start -1
    }
    if {$start < 0 && $net ne ""} { set start $i }
}
for {set i 0} {$i < $count} {incr i} {
    set item [lindex $items $i]
    if {[lindex $item 0] eq "rail"} { rail [lindex $item 2] $block_left $block_right [dict get $bottom_y $i] }
}

# PORTS
proc port_label {text layer x y} {
    set size [expr {$layer eq "metal3" ? 0.165 : 0.1}]
    rect $layer [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $text FreeSans 0.1 0 0 0 c $layer
}
# Labels sit between vias, since a label on a via moves to the via layer.
foreach net {inp inn outp outn vcm vbp vbpc vbn vbnc p1 p2 vdd vss} {
    set spots [lsort -real -index 2 [dict get $places $net]]
    lassign [lindex $spots 0] kind where y
    if {$kind eq "rail"} {
        port_label $net metal1 [expr {$block_left + 0.35}] $y
    } elseif {[dict exists $jumper $net]} {
        port_label $net metal3 [dict get $jumper $net] [expr {$y + 0.3}]
    } else {
        set xs [lsort -real [dict get $marks "$where $net"]]
        port_label $net metal2 [expr {([lindex $xs 0] + [lindex $xs 1]) / 2}] $y
    }
}

select top cell
expand
gds write $out/ota.gds
units microns
lassign [box values] x1 y1 x2 y2
puts "ota [format %.2f [expr {($x2 - $x1) * ($y2 - $y1)}]] um2"
quit -noprompt
