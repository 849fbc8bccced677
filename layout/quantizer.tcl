# SIZES (um)
set trim_w 0.46                     ;# trim unit, one nfet_01v8_lvt MOS capacitor
set trim_l 0.15
set trim_counts {1 2 4 8 16}        ;# units of trim bits 0 to 4, on dn and again on dp

set pair_w 2.0                      ;# one of the two fingers of each input device
set pair_l 1.0
set tail_w 1.0
set tail_l 0.15
set latch_n_w 1.0
set latch_n_l 0.3
set latch_p_w 1.0
set latch_p_l 0.3
set reset_w 0.42
set reset_l 0.15
set buffer_n_w 0.42
set buffer_p_w 0.84
set gate_l 0.15
set sr_n_w 0.42
set sr_p_w 1.0

# GRID (um)
set gap 0.3                         ;# diffusion to diffusion inside a row
set pitch 0.6                       ;# metal2 tracks
set track_w 0.37                     ;# as tall as a via2 landing, so no notch forms beside a via
set jumper_w 0.33
set rail_h 0.5

set dev {}
set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/layout
file delete -force $out/devices
file mkdir $out/devices

proc grid {value} { return [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# DEVICES
# Each kit device is generated once, and its contacts are read back from the saved cell.
proc device {key model w l gate} {
    global out dev
    dict for {other values} $dev {
        if {[dict get $values made] eq [list $model $w $l $gate]} {
            dict set dev $key $values
            return
        }
    }
    set top [expr {$gate eq "top"}]
    set here [pwd]
    cd $out/devices
    box values 0 0 0 0
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 m 1 guard 0 \
                  topc $top botc [expr {!$top}]]
    load $cell
    save
    cd $here
    set scale 0.005
    set channel {}
    set diff {}
    set contacts {}
    set layer ""
    set file [open $out/devices/$cell.mag]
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
    dict set dev $key cell $cell
    dict set dev $key made [list $model $w $l $gate]
    dict set dev $key diff [list $left $bottom $right $top]
    foreach shape $contacts {
        lassign $shape x1 y1 x2 y2
        if {$y1 >= $bottom && $y2 <= $top} {
            set side [expr {$x1 < 0 ? "left" : "right"}]
            dict set dev $key $side [list [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]]
        } else {
            dict set dev $key gate [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]
        }
    }
}

proc half_width {key} {
    global dev
    lassign [dict get $dev $key diff] x1 - x2 -
    return [expr {($x2 - $x1) / 2}]
}

# An n device sits on its diffusion's bottom edge, a p device hangs from its top edge.
proc place {name key x y {edge bottom}} {
    global dev inst
    lassign [dict get $dev $key diff] - bottom - top
    set origin [expr {$edge eq "bottom" ? $y - $bottom : $y - $top}]
    box values 0 0 0 0
    getcell [dict get $dev $key cell] child 0 0 parent [grid $x]um [grid $origin]um
    identify $name
    dict set inst $name [list $key $x $origin]
}

# Pin rectangle (left, right, gate) of a placed device, in the cell
proc pin {name side} {
    global dev inst
    lassign [dict get $inst $name] key x y
    lassign [dict get $dev $key $side] x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc pin_x {name side} {
    lassign [pin $name $side] x1 - x2 -
    return [expr {($x1 + $x2) / 2}]
}

# Places devices left to right, centred on x; each entry is a name and a device key, or space and a width
proc row {entries x y edge} {
    global gap
    set total [expr {-$gap}]
    foreach {name key} $entries {
        set total [expr {$total + ($name eq "space" ? $key : 2 * [half_width $key] + $gap)}]
    }
    set left [expr {$x - $total / 2}]
    foreach {name key} $entries {
        if {$name eq "space"} {
            set left [expr {$left + $key}]
            continue
        }
        set half [half_width $key]
        place $name $key [expr {$left + $half}] $y $edge
        set left [expr {$left + 2 * $half + $gap}]
    }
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
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# TRACKS
# A track is one metal2 line of a net in a channel. Its ends follow the vias placed on it.
proc track_y {channel net} {
    global tracks
    return [dict get $tracks $channel $net]
}

proc mark {channel net x} {
    global marks
    dict lappend marks "$channel $net" $x
}

# Metal1 from a pin straight to its track, where a via lands
proc tap {name side channel net {offset 0}} {
    lassign [pin $name $side] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2 + $offset}]
    set y [track_y $channel $net]
    set half [expr {$side eq "gate" ? 0.115 : ($x2 - $x1) / 2}]
    rect metal1 [expr {$x - $half}] [expr {min($y, $y1)}] [expr {$x + $half}] [expr {max($y, $y2)}]
    via1 $x $y
    mark $channel $net $x
}

# Metal1 from a pin to a rail at y
proc to_rail {name side y} {
    lassign [pin $name $side] x1 y1 x2 y2
    rect metal1 $x1 [expr {min($y, $y1)}] $x2 [expr {max($y, $y2)}]
}

# Metal3 across channels at x, with a via on the net's track in each
proc jumper {net x channels} {
    global jumper_w
    set ys {}
    foreach channel $channels {
        set y [track_y $channel $net]
        via2 $x $y
        mark $channel $net $x
        lappend ys $y
    }
    set half [expr {$jumper_w / 2}]
    rect metal3 [expr {$x - $half}] [expr {[::tcl::mathfunc::min {*}$ys] - 0.165}] \
        [expr {$x + $half}] [expr {[::tcl::mathfunc::max {*}$ys] + 0.165}]
}

proc draw_tracks {} {
    global marks track_w
    dict for {key xs} $marks {
        lassign $key channel net
        set y [track_y $channel $net]
        set x1 [::tcl::mathfunc::min {*}$xs]
        set x2 [::tcl::mathfunc::max {*}$xs]
        rect metal2 [expr {$x1 - 0.16}] [expr {$y - $track_w / 2}] [expr {$x2 + 0.16}] [expr {$y + $track_w / 2}]
    }
    set marks {}
}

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

# Metal1 over a dummy's gate and both contacts, all of it at vss through the rail
proc dummy {name rail_y} {
    lassign [pin $name left] x1 - - -
    lassign [pin $name right] - - x2 y2
    lassign [pin $name gate] - - - top
    rect metal1 $x1 [expr {$y2 - 0.2}] $x2 $top
    to_rail $name left $rail_y
    to_rail $name right $rail_y
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc vertical {layer x y1 y2 {width 0.33}} {
    rect $layer [expr {$x - $width / 2}] [expr {min($y1, $y2) - 0.165}] [expr {$x + $width / 2}] [expr {max($y1, $y2) + 0.165}]
}

# DEVICE CELLS
device unit nfet_01v8_lvt $trim_w $trim_l top
device pair nfet_01v8 $pair_w $pair_l top
device tail nfet_01v8 $tail_w $tail_l top
device latch_n nfet_01v8 $latch_n_w $latch_n_l top
device buffer_n nfet_01v8 $buffer_n_w $gate_l top
device sr_n nfet_01v8 $sr_n_w $gate_l top
device latch_p pfet_01v8 $latch_p_w $latch_p_l bottom
device reset pfet_01v8 $reset_w $reset_l bottom
device buffer_p pfet_01v8 $buffer_p_w $gate_l bottom
device sr_p pfet_01v8 $sr_p_w $gate_l bottom

# COMPARATOR
# The dp half is on the left and the dn half on the right. The input pair is common centroid
# (A B B A) about the tail device with a dummy at each end, and the trim arrays of dn and dp
# are mirror images.
load comparator -silent
set inst {}
set marks {}
set rail_low [expr {$rail_h / 2}]
set row_n 2.6

row {
    sr_b sr_n  sr_a sr_n  buffer_set buffer_n  latch_dp latch_n  dummy_dp pair
    a_left pair  b_left pair  tail tail  b_right pair  a_right pair  dummy_dn pair
    latch_dn latch_n  buffer_clr buffer_n  sr_c sr_n  sr_d sr_n
} 0 $row_n bottom

set n_top 0
dict for {name -} $inst {
    lassign [pin $name gate] - - - top
    set n_top [expr {max($n_top, $top)}]
}

# Track rows: lower channel, between the n row and the substrate rail
dict set tracks bottom dn 1.0
dict set tracks bottom dp 1.6
foreach net {qb set lp tail ln clr qh} { dict set tracks bottom $net 2.2 }

# middle channel, gates of both rows
set y [expr {$n_top + 0.45}]
foreach nets {{set pc clr} yp yn qh lp ln qb} {
    foreach net $nets { dict set tracks middle $net $y }
    set y [expr {$y + $pitch}]
}
set row_p [expr {$y - $pitch + 0.8}]

# The spaces keep the p gate stubs clear of the n gate stubs that rise past them.
row {
    sr_f sr_p  sr_e sr_p  buffer_pset buffer_p  space 0.2  reset_dp reset  reset_lp reset
    latch_lp latch_p  latch_ln latch_p  reset_ln reset  reset_dn reset  space 0.2  buffer_pclr buffer_p
    sr_g sr_p  sr_h sr_p
} 0 $row_p bottom

set p_top 0
foreach name {sr_f sr_e buffer_pset reset_dp reset_lp latch_lp latch_ln reset_ln reset_dn buffer_pclr sr_g sr_h} {
    lassign [pin $name left] - - - top
    set p_top [expr {max($p_top, $top)}]
}

# upper channel, between the p row and the well rail
set y [expr {$p_top + 0.45}]
foreach nets {{qb dp dn qh} {lp ln} {set clr}} {
    foreach net $nets { dict set tracks top $net $y }
    set y [expr {$y + $pitch}]
}
set rail_top [expr {$y - $pitch + 0.45}]
set rail_mid [expr {$rail_top + $rail_h / 2}]

# n row: left contact, gate, right contact
foreach {name left gate right} {
    sr_b vss qh qb  sr_a qb set vss  buffer_set set lp vss  latch_dp lp ln dp
    a_left dp yp tail  b_left tail yn dn  tail vss pc tail  b_right dn yn tail  a_right tail yp dp
    latch_dn dn lp ln  buffer_clr vss ln clr  sr_c vss clr qh  sr_d qh qb vss
} {
    foreach side {left right} {
        set net [set $side]
        if {$net eq "vss"} { to_rail $name $side $rail_low } else { tap $name $side bottom $net }
    }
    # The wide pair gates are tapped off centre, clear of the p gate stubs above them.
    set offset [expr {$name eq "b_left" ? 0.3 : ($name eq "b_right" ? -0.3 : 0)}]
    tap $name gate middle $gate $offset
}
dummy dummy_dp $rail_low
dummy dummy_dn $rail_low

# p row
foreach {name left gate right} {
    sr_f qb qh nor  sr_e nor set vdd  buffer_pset set lp vdd
    reset_dp vdd pc dp  reset_lp vdd pc lp  latch_lp lp ln vdd  latch_ln vdd lp ln  reset_ln ln pc vdd
    reset_dn dn pc vdd  buffer_pclr vdd ln clr  sr_g vdd clr nor  sr_h nor qb qh
} {
    foreach side {left right} {
        set net [set $side]
        if {$net eq "vdd"} {
            to_rail $name $side $rail_mid
        } elseif {$net ne "nor"} {
            tap $name $side top $net
        }
    }
    tap $name gate middle $gate
}

# NOR latch series nodes, strap between neighbouring contacts
foreach {first second} {sr_f sr_e sr_g sr_h} {
    lassign [pin $first right] x1 y1 - y2
    lassign [pin $second left] - - x2 -
    rect metal1 $x1 $y1 $x2 [expr {$y1 + 0.4}]
}

# Jumpers across the rows, each dn-side one the mirror of its dp-side partner
set jumpers [list \
    qb [expr {([pin_x sr_b right] + [pin_x sr_a left]) / 2}] {bottom middle top} \
    set [expr {[pin_x buffer_set left] - 0.53}] {bottom middle top} \
    lp [expr {[pin_x latch_dp left] - 0.21}] {bottom middle top} \
    dp [expr {[pin_x reset_dp right] + 0.5}] {bottom top}]
foreach {net x channels} $jumpers {
    jumper $net $x $channels
    jumper [dict get {qb qh set clr lp ln dp dn} $net] [expr {-$x}] $channels
}

# The outer pair fingers put dp's drain track further out than dn's, so dn's track is lengthened
# to the same span to keep the two drain nodes' wiring capacitance equal.
mark bottom dn [expr {-[pin_x a_right right]}]

# Shared nets reach the other comparator in metal3: pc from its track, vss from the substrate rail.
set pc_x 0.0
set vss_x [pin_x dummy_dp right]
jumper pc $pc_x middle
stack $vss_x $rail_low

# TRIM ARRAYS
# Slots are filled from the top row down, largest bit first, and leftover slots stay empty.
# The arrays take the fewest columns that keep them under the well rail.
set units {}
foreach bit {4 3 2 1 0} { lappend units {*}[lrepeat [lindex $trim_counts $bit] $bit] }
lassign [dict get $dev unit gate] - - - gate_top
lassign [dict get $dev unit diff] - diff_bottom - -

for {set columns 4} {$columns <= [llength $units]} {incr columns} {
    set rows [expr {([llength $units] + $columns - 1) / $columns}]
    set slots $units
    while {[llength $slots] < $rows * $columns} { lappend slots dummy }

    # row geometry, from the bottom up
    set y 1.0
    set row_tracks {}
    set row_base {}
    for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
        set bits {}
        foreach slot [lrange $slots [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]] {
            if {$slot ne "dummy" && $slot ni $bits} { lappend bits $slot }
        }
        foreach bit $bits {
            dict set row_tracks $r $bit $y
            set y [expr {$y + $pitch}]
        }
        dict set row_base $r [expr {$y - $pitch + 0.4}]
        set top [expr {$y - $pitch + 0.4 + $gate_top - $diff_bottom}]
        set y [expr {$top + 0.45}]
    }
    if {$top + 0.3 <= $rail_top} { break }
}

set core_edge 0
dict for {name -} $inst {
    lassign [pin $name right] - - x2 -
    set core_edge [expr {max($core_edge, $x2)}]
}
set spine [expr {$core_edge + 0.565}]
set slot_pitch [expr {2 * [half_width unit] + $gap}]
set first_slot [expr {$spine + 0.415 + [lindex [dict get $dev unit right] 2]}]
set last_slot [expr {$first_slot + ($columns - 1) * $slot_pitch}]

# Each bit has its units on dn (source and drain on the bit) and as many on dp (source and drain on the
# inverted bit), so a code moves capacitance from one node to the other and dp + dn stays constant.
foreach {side sign core_net core_channel} {dn 1 dn bottom dp -1 dp bottom} {
    set bar_y {}
    for {set r 0} {$r < $rows} {incr r} {
        dict for {bit y} [dict get $row_tracks $r] { dict set tracks trim_${side}_$r $bit $y }
        set last_unit 0
        for {set j 0} {$j < $columns} {incr j} {
            set slot [lindex $slots [expr {$r * $columns + $j}]]
            set name trim_${side}_${r}_$j
            if {$slot eq "dummy"} { continue }
            place $name unit [expr {$sign * ($first_slot + $j * $slot_pitch)}] [dict get $row_base $r] bottom
            set last_unit $j
            set y [track_y trim_${side}_$r $slot]
            lassign [pin $name left] x1 y1 - -
            lassign [pin $name right] - - x2 -
            rect metal1 $x1 [expr {$y - 0.16}] $x2 $y1
            set x [expr {$sign * ($first_slot + $j * $slot_pitch)}]
            via1 $x $y
            mark trim_${side}_$r $slot $x
        }
        lassign [pin trim_${side}_${r}_$last_unit gate] x1 y1 x2 y2
        rect metal1 [expr {min($sign * $spine, $x1)}] $y1 [expr {max($sign * $spine, $x2)}] $y2
        lappend bar_y $y2
    }

    # spine from the gate bars down to the core's track
    set y [track_y $core_channel $core_net]
    vertical metal1 [expr {$sign * $spine}] $y [expr {[lindex $bar_y 0] - 0.165}] 0.23
    via1 [expr {$sign * $spine}] $y
    mark $core_channel $core_net [expr {$sign * $spine}]
}

# The outer edge of each array, where the bit lines and inverters begin
set half_unit [half_width unit]
foreach {side sign} {dn 1 dp -1} {
    dict set array_edge $side [expr {$sign * ($last_slot + $half_unit + 0.3)}]
}

# TRIM BITS
# The bits leave dn's array on the right, each joined across its rows by a metal3 line that also
# carries it up to its metal4 line. The metal4 lines cross to the inverters beyond dp's array, and
# the inverter outputs drive dp's rows. The metal4 lines run through the device bands between track
# groups, where no metal2 lies.
set bands {}
for {set r 1} {$r < $rows} {incr r} {
    lappend bands [expr {[dict get $row_base $r] + ($gate_top - $diff_bottom) / 2}]
}
if {[llength $bands] < 5} { error "the trim arrays have too few rows for the five metal4 lines" }
set trim_end [expr {[dict get $array_edge dn] + 0.5}]
set bit_x {}
set bit_line {}
set x [expr {$trim_end + 0.4}]
set index 0
set trim_label {}
foreach bit {4 3 2 1 0} {
    set line_y [lindex $bands $index]
    dict set bit_line $bit $line_y
    incr index
    set ys [list $line_y]
    for {set r 0} {$r < $rows} {incr r} {
        if {[dict exists $row_tracks $r $bit]} {
            set y [dict get $row_tracks $r $bit]
            mark trim_dn_$r $bit $x
            via2 $x $y
            lappend ys $y
            if {![dict exists $trim_label $bit]} { dict set trim_label $bit $y }
        }
    }
    vertical metal3 $x [::tcl::mathfunc::min {*}$ys] [::tcl::mathfunc::max {*}$ys]
    via3 $x $line_y
    dict set bit_x $bit $x
    set x [expr {$x + 0.7}]
}
set right_edge [expr {$x - 0.7 + 0.5}]

# inverters, one column a bit, n device on the substrate side and p device under the well rail
set inverter_pitch [expr {2 * [half_width buffer_p] + 0.9}]
set x [expr {[dict get $array_edge dp] - [half_width buffer_p] - 1.3}]
set p_top [expr {$rail_top - 0.45}]
foreach bit {0 1 2 3 4} {
    set n_name inverter_n_$bit
    set p_name inverter_p_$bit
    place $n_name buffer_n $x 0.8 bottom
    place $p_name buffer_p $x $p_top top
    to_rail $n_name left $rail_low
    to_rail $p_name left $rail_mid

    # gate line from the n gate contact up to the p gate contact
    lassign [pin $n_name gate] gx1 - gx2 gy1
    lassign [pin $p_name gate] - gy2 - -
    set gate_x [expr {($gx1 + $gx2) / 2}]
    vertical metal1 $gate_x $gy1 $gy2 0.33

    # output line beside it, reached from both right contacts by short straps
    set out_x [expr {$gate_x + 0.65}]
    lassign [pin $n_name right] x1 y1 x2 y2
    rect metal1 $x1 $y1 [expr {$out_x + 0.16}] [expr {$y1 + 0.32}]
    set out_bottom $y1
    lassign [pin $p_name right] x1 y1 x2 y2
    rect metal1 $x1 [expr {$y2 - 0.32}] [expr {$out_x + 0.16}] $y2
    rect metal1 [expr {$out_x - 0.16}] $out_bottom [expr {$out_x + 0.16}] $y2
    for {set r 0} {$r < $rows} {incr r} {
        if {[dict exists $row_tracks $r $bit]} {
            set y [dict get $row_tracks $r $bit]
            mark trim_dp_$r $bit $out_x
            via1 $out_x $y
        }
    }

    # input from the bit's metal4 line
    set line_y [dict get $bit_line $bit]
    stack $gate_x $line_y
    via3 $gate_x $line_y
    rect metal3 [expr {$gate_x - 0.25}] [expr {$line_y - 0.25}] [expr {$gate_x + 0.25}] [expr {$line_y + 0.25}]
    rect metal4 [expr {$gate_x - 0.165}] [expr {$line_y - 0.15}] [expr {[dict get $bit_x $bit] + 0.165}] [expr {$line_y + 0.15}]
    set x [expr {$x - $inverter_pitch}]
}
set left_edge [expr {$x + $inverter_pitch - [half_width buffer_p] - 0.5}]
set inverter_well [expr {[dict get $array_edge dp] - 0.9}]

draw_tracks

# RAILS AND WELL
rail p $left_edge $right_edge 0
rail n $left_edge $right_edge $rail_top
# The well covers the p row and the rail only, since the trim arrays rise beside the p row.
set well_x [expr {$core_edge - 3.5}]
rect nwell [expr {-$well_x}] [expr {$row_p - 0.55}] $well_x $rail_top
rect nwell $left_edge [expr {$rail_top - 0.2}] $right_edge [expr {$rail_top + $rail_h + 0.2}]
rect nwell $left_edge [expr {$p_top - 1.6}] $inverter_well $rail_top

# QUANTIZER
# Two comparators, the low one mirrored about the shared well rail
load quantizer -silent
set inst {}
set height [expr {2 * $rail_top + $rail_h}]
box values 0 0 0 0
getcell comparator child 0 0 parent 0 0
identify high
box values 0 0 0 0
getcell comparator v child 0 0 parent 0 [grid $height]um
identify low
proc mirrored {y} { global height; return [expr {$height - $y}] }

# shared nets between the comparators
vertical metal3 $vss_x $rail_low [mirrored $rail_low]
set y [track_y middle pc]
vertical metal3 $pc_x $y [mirrored $y]

# PORTS
proc port_label {text layer x y} {
    set size [expr {$layer eq "metal3" ? 0.165 : 0.1}]
    rect $layer [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $text FreeSans 0.1 0 0 0 c $layer
}
set middle_y [expr {$height / 2}]
foreach {text layer x y} [list \
    yhp metal2 0 [track_y middle yp]  yhn metal2 0 [track_y middle yn] \
    ylp metal2 0 [mirrored [track_y middle yp]]  yln metal2 0 [mirrored [track_y middle yn]] \
    pc metal3 $pc_x $middle_y \
    qh metal2 [expr {-[lindex $jumpers 1]}] [track_y top qh] \
    ql metal2 [expr {-[lindex $jumpers 1]}] [mirrored [track_y top qh]] \
    vdd metal1 0 $rail_mid  vss metal1 0 $rail_low] {
    port_label $text $layer $x $y
}
foreach bit {4 3 2 1 0} {
    set y [dict get $trim_label $bit]
    port_label "trimh\[$bit\]" metal2 [expr {$trim_end - 0.1}] $y
    port_label "triml\[$bit\]" metal2 [expr {$trim_end - 0.1}] [mirrored $y]
}

select top cell
expand
gds write $out/quantizer.gds
units microns
lassign [box values] x1 y1 x2 y2
puts "quantizer [format %.2f [expr {($x2 - $x1) * ($y2 - $y1)}]] um2"
quit -noprompt
