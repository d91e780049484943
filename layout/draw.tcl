# Summing core layout

units microns
snap internal
drc off
set gds_dir [file join [pwd] build gds]
file mkdir $gds_dir

# Geometry

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Vias are painted last, so that no later metal paints over a cut.
proc via {layer x1 y1 x2 y2} { lappend ::vias [list $layer $x1 $y1 $x2 $y2] }

proc say {message} { puts "draw.tcl: $message" }

proc fail {message} { error "draw.tcl: $message" }

# Devices

# Place a kit MOS with the lower left corner of its diffusion at x and its row's bottom.
# The generator's w is the width of one finger. nets names the stripes from the left, in
# full or as the pair of even and odd stripes. Options:
#   topc, botc  gate contacts above and below, on Metal2 lanes
#   contact     gate contact centre to diffusion edge
#   dummy       gate tied to the first stripe in Metal1, no lane
#   tie         {stripe side}: gate tied to a stripe in Metal1
#   reach       height to which the stripes of a narrow device are lengthened in Metal1
#   drop        net whose stripes run down to the guard ring in Metal1
proc mos {row name kind w l nf x gate nets args} {
    set options [dict merge {topc 1 botc 1 contact 0.22 dummy 0 tie {} reach 0 drop {}} $args]
    set params [sg13g2::sg13_lv_${kind}_defaults]
    foreach {key value} [list w $w l $l nf $nf conn_gates 1 viasrc 0 viadrn 0 doports 0 guard 0 \
                             topc [dict get $options topc] botc [dict get $options botc] \
                             gate_to_polycont [dict get $options contact]] {
        dict set params $key $value
    }
    if {[dict get $options dummy]} {
        dict set params viagate 0
        dict set options tie {0 top}
    }

    # place by the cell's lower left corner, which lies below the gate pad or the well
    set halo [expr {$kind eq "pmos" ? 0.31 : 0.0}]
    set yb $::rowinfo($row,yb)
    set below [expr {[dict get $options botc] ? [dict get $options contact] + 0.15 : max(0.18, $halo)}]
    box values [um [expr {$x - $halo}]] [um [expr {$yb - $below}]] [um [expr {$x - $halo}]] [um [expr {$yb - $below}]]
    magic::gencell sg13g2::sg13_lv_$kind $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    if {abs($x1 + $halo - $x) > 0.003 || abs($y1 + $below - $yb) > 0.003} { fail "$name landed at $x1 $y1" }
    set pitch [expr {($x2 - $x1 - 2 * $halo - 0.30) / $nf}]

    # expand the stripe nets
    if {[llength $nets] == 1} { set nets [lrepeat [expr {$nf + 1}] $nets] }
    if {[llength $nets] == 2 && $nf != 1} {
        set pair $nets
        set nets {}
        for {set i 0} {$i <= $nf} {incr i} { lappend nets [lindex $pair [expr {$i % 2}]] }
    }
    if {[llength $nets] != $nf + 1} { fail "$name needs [expr {$nf + 1}] stripe nets" }

    set ::dev($name) [dict merge $options [dict create row $row x0 [expr {$x + 0.15}] pitch $pitch \
                                               nf $nf w $w yb $yb gate $gate nets $nets]]
    lappend ::rowinfo($row,devices) $name
    return [expr {$x + $nf * $pitch + 0.30}]
}

# Diffusion width of a device that is no dogbone
proc width {l nf} { return [expr {$nf * ($l + 0.38) + 0.30}] }

# Place devices left to right from x, 0.4 um apart.
proc lay_row {row x specs} {
    foreach spec $specs {
        lassign $spec name kind w l nf gate nets options
        set x [expr {[mos $row $name $kind $w $l $nf $x $gate $nets {*}$options] + 0.4}]
    }
}

proc row_width {specs} {
    set total -0.4
    foreach spec $specs {
        lassign $spec name kind w l nf
        set total [expr {$total + [width $l $nf] + 0.4}]
    }
    return $total
}

# Box of a device's diffusion, gate pads and poly ends
proc extent {name} {
    dict with ::dev($name) {
        set low [expr {$yb - ($botc ? $contact + 0.15 : 0.18)}]
        set high [expr {$yb + $w + ($topc ? $contact + 0.15 : 0.18)}]
        return [list [expr {$x0 - 0.15}] $low [expr {$x0 + $nf * $pitch + 0.15}] $high]
    }
}

# Rows

# A row's tracks lie over its diffusion in slots 0.55 um apart. tracks lists net, first slot
# and number of slots; a net may have several tracks, and nets may share a slot side by side.
proc new_row {row yb tracks} {
    set ::rowinfo($row,yb) $yb
    set ::rowinfo($row,tracks) $tracks
    set ::rowinfo($row,devices) {}
}

proc slot_y {row slot} { return [expr {$::rowinfo($row,yb) + 0.33 + 0.55 * $slot}] }

# Bottom of the next row, 0.6 um clear of this one
proc next_row {row} {
    set high -1e9
    foreach name $::rowinfo($row,devices) { set high [expr {max($high, [lindex [extent $name] 3])}] }
    return [expr {$high + 0.6 + 0.37}]
}

# Bottom of the first row of the next well, gap above this ring's well
proc well_row {ring gap {margin 0.3}} {
    lassign $::ring($ring) net x1 y1 x2 y2 kind
    set edge [expr {$y2 + 0.4 + ($kind eq "n" ? 0.3 : 0.0)}]
    return [expr {$edge + $gap + $margin + 0.4 + 0.5 + 0.37}]
}

# Guard rings

# A tap 0.4 um wide around an inner box, with one row of contacts under Metal1 0.3 um wide,
# and for an n-tap its well 0.3 um beyond.
proc ring {name net kind x1 y1 x2 y2} {
    set ::ring($name) [list $net $x1 $y1 $x2 $y2 $kind]
    set ox1 [expr {$x1 - 0.4}]
    set oy1 [expr {$y1 - 0.4}]
    set ox2 [expr {$x2 + 0.4}]
    set oy2 [expr {$y2 + 0.4}]
    foreach {layer inset} [list [expr {$kind eq "n" ? "nsd" : "psd"}] 0 m1 0.05 [expr {$kind eq "n" ? "nsc" : "psc"}] 0.12] {
        set p [expr {$ox1 + $inset}]
        set q [expr {$oy1 + $inset}]
        set r [expr {$ox2 - $inset}]
        set s [expr {$oy2 - $inset}]
        set t [expr {0.4 - 2 * $inset}]
        rect $layer $p $q $r [expr {$q + $t}]
        rect $layer $p [expr {$s - $t}] $r $s
        rect $layer $p $q [expr {$p + $t}] $s
        rect $layer [expr {$r - $t}] $q $r $s
    }
    if {$kind eq "n"} { rect nwell [expr {$ox1 - 0.3}] [expr {$oy1 - 0.3}] [expr {$ox2 + 0.3}] [expr {$oy2 + 0.3}] }
}

# A ring 0.5 um clear of the devices of some rows, or of those matching patterns, and side
# um clear at the left and right
proc ring_around {name net kind rows {patterns *} {side 0.5}} {
    lassign {1e9 1e9 -1e9 -1e9} p q r s
    foreach row $rows {
        foreach device $::rowinfo($row,devices) {
            set match 0
            foreach pattern $patterns { if {[string match $pattern $device]} { set match 1 } }
            if {!$match} continue
            lassign [extent $device] a b c d
            lassign [list [expr {min($a, $p)}] [expr {min($b, $q)}] [expr {max($c, $r)}] [expr {max($d, $s)}]] p q r s
        }
    }
    ring $name $net $kind [expr {$p - $side}] [expr {$q - 0.5}] [expr {$r + $side}] [expr {$s + 0.5}]
}

# Routing

# Lanes are the Metal2 gate straps along a row, tracks the Metal2 wires over its diffusion.
# Each collects pieces, and neighbouring pieces of one net merge into one wire.
proc add_piece {key net x1 x2 {source device}} {
    dict lappend ::pieces $key [list $x1 $x2 $net $source]
}

proc merge_pieces {} {
    set merged [dict create]
    dict for {key pieces} $::pieces {
        set wires {}
        foreach piece [lsort -real -index 0 $pieces] {
            lassign $piece x1 x2 net source
            if {[llength $wires] && [lindex $wires end 2] eq $net} {
                lassign [lindex $wires end] a b n sources
                lset wires end [list $a [expr {max($b, $x2)}] $net [concat $sources $source]]
            } else {
                lappend wires [list $x1 $x2 $net $source]
            }
        }
        for {set i 0} {$i < [llength $wires]} {incr i} {
            lassign [lindex $wires $i] x1 x2 net sources
            if {"device" ni $sources} { fail "a trunk of $net reaches no device on $key" }
            if {$i > 0 && $x1 - [lindex $wires $i-1 1] < 0.3} { fail "[lindex $wires $i-1 2] and $net meet on $key" }
        }
        dict set merged $key $wires
    }
    return $merged
}

# Trunks are vertical Metal3 wires. Each attaches to its net's lanes and tracks in the rows
# it names, to ring sides named RING:top or RING:bottom, and reaches heights named y=Y;
# edge top or bottom runs it to the cell's edge for a port.
proc trunk {net x width attach {edge ""}} {
    lappend ::trunks [dict create net $net x $x width $width attach $attach edge $edge ys {}]
}

proc route {} {
    set ::pieces [dict create]

    # collect gate lanes and stripe vias
    foreach name [array names ::dev] {
        dict with ::dev($name) {
            set x_last [expr {$x0 + $nf * $pitch}]
            if {!$dummy && $topc} { add_piece [list $row lane [expr {$yb + $w + $contact}]] $gate $x0 $x_last }
            if {!$dummy && $botc} { add_piece [list $row lane [expr {$yb - $contact}]] $gate $x0 $x_last }
            for {set i 0} {$i <= $nf} {incr i} {
                set net [lindex $nets $i]
                if {$net eq "-" || $net eq $drop} continue
                set x [expr {$x0 + $i * $pitch}]
                set found 0
                foreach {track_net slot count} $::rowinfo($row,tracks) {
                    if {$track_net ne $net} continue
                    set low [expr {max([slot_y $row $slot] - 0.1, $yb + 0.125)}]
                    set high [expr {min([slot_y $row [expr {$slot + $count - 1}]] + 0.1, $yb + max($w, $reach) - 0.125)}]
                    if {$high - $low < 0.199 || ($topc && $high > $yb + $w - 0.23)} continue
                    set found 1
                    add_piece [list $row track $slot $count] $net [expr {$x - 0.15}] [expr {$x + 0.15}]
                    via via1 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
                }
                if {!$found} { fail "$name stripe $i reaches no track for $net in $row" }
            }
        }
    }

    # attach trunks
    foreach index [lsearch -all $::trunks *] {
        set trunk [lindex $::trunks $index]
        dict with trunk {
            set half [expr {max(0.15, $width / 2.0)}]
            foreach item $attach {
                if {[string match y=* $item]} {
                    lappend ys [string range $item 2 end]
                } elseif {[string match *:* $item]} {
                    lassign [split $item :] ring side
                    lassign $::ring($ring) ring_net x1 y1 x2 y2
                    if {$ring_net ne $net} { fail "trunk $net attaches to ring $ring" }
                    set y [expr {$side eq "top" ? $y2 + 0.2 : $y1 - 0.2}]
                    lappend ys $y
                    lappend ::ring_vias [list [expr {$x - $half}] $y [expr {$x + $half}]]
                } else {
                    set hit 0
                    dict for {key pieces} $::pieces {
                        if {[lindex $key 0] ne $item || [lsearch -index 2 $pieces $net] < 0} continue
                        set hit 1
                        add_piece $key $net [expr {$x - $half}] [expr {$x + $half}] trunk
                        if {[lindex $key 1] eq "lane"} {
                            set y1 [set y2 [lindex $key 2]]
                        } else {
                            lassign $key row kind slot count
                            set y1 [slot_y $row $slot]
                            set y2 [slot_y $row [expr {$slot + $count - 1}]]
                        }
                        lappend ys $y1 $y2
                        via via2 [expr {$x - $half + 0.05}] [expr {$y1 - 0.1}] [expr {$x + $half - 0.05}] [expr {$y2 + 0.1}]
                    }
                    if {!$hit} { fail "trunk $net at $x finds nothing in $item" }
                }
            }
        }
        lset ::trunks $index $trunk
    }

    # paint lanes and tracks, at least 0.5 um long for the Metal2 area rule
    set painted {}
    dict for {key wires} [merge_pieces] {
        foreach wire $wires {
            lassign $wire x1 x2 net
            if {$x2 - $x1 < 0.5} {
                set middle [expr {($x1 + $x2) / 2.0}]
                set x1 [expr {$middle - 0.25}]
                set x2 [expr {$middle + 0.25}]
            }
            if {[lindex $key 1] eq "lane"} {
                set y1 [expr {[lindex $key 2] - 0.15}]
                set y2 [expr {[lindex $key 2] + 0.15}]
            } else {
                lassign $key row kind slot count
                set y1 [expr {[slot_y $row $slot] - 0.15}]
                set y2 [expr {[slot_y $row [expr {$slot + $count - 1}]] + 0.15}]
            }
            rect m2 $x1 $y1 $x2 $y2
            lappend painted [list $net $x1 $y1 $x2 $y2]
        }
    }
    check_spacing Metal2 $painted 0.24
}

# Fail where wires of different nets come closer than gap.
proc check_spacing {layer wires gap} {
    for {set i 0} {$i < [llength $wires]} {incr i} {
        lassign [lindex $wires $i] net_a ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < [llength $wires]} {incr j} {
            lassign [lindex $wires $j] net_b bx1 by1 bx2 by2
            if {$net_a eq $net_b} continue
            set dx [expr {max(0, max($ax1, $bx1) - min($ax2, $bx2))}]
            set dy [expr {max(0, max($ay1, $by1) - min($ay2, $by2))}]
            if {hypot($dx, $dy) < $gap} { fail [format "%s of %s and %s meet near %.2f %.2f" $layer $net_a $net_b $ax1 $ay1] }
        }
    }
}

# Paint the trunks once the cell's edges are known, and label the ports at the edges.
proc paint_trunks {bottom top ports} {
    set painted {}
    foreach trunk $::trunks {
        dict with trunk {
            set half [expr {max(0.15, $width / 2.0)}]
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
            if {$edge eq "top"} { set y2 $top }
            if {$edge eq "bottom"} { set y1 $bottom }
            if {$y2 - $y1 < 0.6} { set y2 [expr {$y1 + 0.6}] }
            rect m3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
            lappend painted [list $net [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
            if {$edge ne "" && $net in $ports} {
                set y [expr {$edge eq "top" ? $top - 0.3 : $bottom + 0.3}]
                box values [um [expr {$x - $half}]] [um [expr {$y - 0.3}]] [um [expr {$x + $half}]] [um [expr {$y + 0.3}]]
                label $net c m3
                select area label
                port make
                select clear
            }
        }
    }
    check_spacing Metal3 $painted 0.3
}

# Metal2 and vias on a ring where a trunk of its net crosses it
proc ring_vias {} {
    foreach item $::ring_vias {
        lassign $item x1 y x2
        rect m2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        via via1 [expr {$x1 + 0.05}] [expr {$y - 0.1}] [expr {$x2 - 0.05}] [expr {$y + 0.1}]
        via via2 [expr {$x1 + 0.05}] [expr {$y - 0.1}] [expr {$x2 - 0.05}] [expr {$y + 0.1}]
    }
}

# Metal1 of the devices' options: longer stripes, drops to the ring and gate ties
proc local_metal {} {
    foreach name [array names ::dev] {
        dict with ::dev($name) {
            for {set i 0} {$i <= $nf} {incr i} {
                set x [expr {$x0 + $i * $pitch}]
                if {$reach > $w} {
                    rect m1 [expr {$x - 0.13}] [expr {$yb + max(0.07, $w - 0.2)}] [expr {$x + 0.13}] [expr {$yb + $reach}]
                }
                if {[lindex $nets $i] eq $drop} {
                    rect m1 [expr {$x - 0.13}] [expr {$yb - 0.8}] [expr {$x + 0.13}] [expr {$yb + 0.2}]
                }
            }
            if {$tie ne ""} {
                lassign $tie index side
                set x [expr {$x0 + $index * $pitch}]
                if {$side eq "top"} {
                    rect m1 [expr {$x - 0.13}] [expr {$yb + $w - 0.2}] [expr {$x + 0.13}] [expr {$yb + $w + 0.3}]
                } else {
                    rect m1 [expr {$x - 0.13}] [expr {$yb - 0.3}] [expr {$x + 0.13}] [expr {$yb + 0.2}]
                }
            }
        }
    }
}

# Capacitor plates

# Stack vias from Metal3 to a bottom plate's Metal5, or on to a top plate's TopMetal1.
proc plate_stack {x y plate {width 0.3}} {
    set half [expr {$width / 2.0}]
    set pad [expr {max(0.25, $half)}]
    rect m3 [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
    rect m4 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    foreach layer {via3 via4} {
        via $layer [expr {$x - $half + 0.05}] [expr {$y - $half + 0.05}] [expr {$x + $half - 0.05}] [expr {$y + $half - 0.05}]
    }
    if {$plate eq "top"} {
        rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        via via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}

# Lead a plate's net from its trunk to its place under the array: Metal4 across at a jog
# height, then Metal3 up. The outer nets jog lowest, so that no lead crosses another.
proc lead {x_trunk y_jog x_plate y_plate plate {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect m4 [expr {min($x_trunk, $x_plate) - $half}] [expr {$y_jog - $half}] [expr {max($x_trunk, $x_plate) + $half}] [expr {$y_jog + $half}]
    foreach x [list $x_trunk $x_plate] {
        via via3 [expr {$x - $half + 0.05}] [expr {$y_jog - $half + 0.05}] [expr {$x + $half - 0.05}] [expr {$y_jog + $half - 0.05}]
    }
    rect m3 [expr {$x_plate - $half}] [expr {$y_jog - $half}] [expr {$x_plate + $half}] $y_plate
    plate_stack $x_plate $y_plate $plate $width
}

# Cells

proc start {cell} {
    foreach name {dev rowinfo ring} { array unset ::$name }
    set ::trunks {}
    set ::vias {}
    set ::ring_vias {}
    load ${cell}_draw
    say "drawing $cell"
}

# Route, paint the vias, flatten the drawing into the cell and write its GDS.
proc finish {cell bottom top ports} {
    route
    ring_vias
    local_metal
    paint_trunks $bottom $top $ports
    foreach item $::vias {
        rect {*}$item
    }
    say "$cell: [array size ::dev] transistors, [llength $::trunks] trunks"
    select top cell
    flatten $cell
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    say [format "%s: %.2f x %.2f um, %.0f um2" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
    gds write [file join $::gds_dir $cell.gds]
    say "wrote build/gds/$cell.gds"
}

# OTA

proc draw_ota {} {
    start ota

    # place the input pair ABBA over BAAB in its own well, tied to the tail
    set yb 0.0
    foreach {row order} {i2 {b a a b} i1 {a b b a}} {
        new_row $row $yb {tail 0 2 diop 3 1 dion 4 1 tail 6 2}
        set specs [list [list xdi${row}a pmos 5 0.13 1 tail tail {dummy 1 botc 0}]]
        set count 0
        foreach side $order {
            incr count
            if {$side eq "a"} {
                lappend specs [list xminp_${row}_$count pmos 5 0.13 6 INP {tail diop} {botc 0}]
            } else {
                lappend specs [list xminn_${row}_$count pmos 5 0.13 6 INN {tail dion} {topc 0}]
            }
        }
        lappend specs [list xdi${row}b pmos 5 0.13 1 tail tail {dummy 1 botc 0}]
        lay_row $row [expr {-[row_width $specs] / 2.0}] $specs
        set yb [next_row $row]
    }
    ring_around tailring tail n {i2 i1}

    # place the tail source's halves on either side, their 10 um fingers spanning both rows
    set x [expr {[lindex $::ring(tailring) 3] + 0.4 + 0.3 + 1.85 + 0.3 + 0.4 + 0.5}]
    foreach {row name left nets} [list ta xmtaila [expr {-$x - [width 0.5 5]}] {VDD tail} tb xmtailb $x {tail VDD}] {
        new_row $row $::rowinfo(i2,yb) {tail 0 2 VDD 3 2 tail 6 2 VDD 9 2 tail 12 2 VDD 15 2}
        mos $row $name pmos 10 0.5 5 $left PBIAS $nets
    }
    ring_around taila VDD n {ta}
    ring_around tailb VDD n {tb}

    # interdigitate diode and output fingers in the mirror row, the RO pair in the middle
    new_row n1 [well_row tailring 0.6 0.0] {diop 0 1 casr 0 1 dion 0 1 casp 1 1 casn 1 1}
    set mirror_p {}
    foreach drain {casp diop casp casp diop casp casp diop casp} { lappend mirror_p VSS $drain }
    lappend mirror_p VSS
    set mirror_n [string map {casp casn diop dion} $mirror_p]
    set specs [list \
        {xdn1a nmos 2 0.4 1 VSS VSS {dummy 1 botc 0 drop VSS}} \
        [list xmirp nmos 2 0.4 18 diop $mirror_p {botc 0 drop VSS}] \
        {xmro1 nmos 2 0.4 1 diop {VSS casr} {botc 0 drop VSS}} \
        {xmro2 nmos 2 0.4 1 dion {casr VSS} {botc 0 drop VSS}} \
        [list xmirn nmos 2 0.4 18 dion $mirror_n {botc 0 drop VSS}] \
        {xdn1b nmos 2 0.4 1 VSS VSS {dummy 1 botc 0 drop VSS}}]
    lay_row n1 [expr {-[row_width $specs] / 2.0}] $specs

    # place the cascodes, with their bias at the row's ends
    # The dogbone of the 0.2 um device comes 0.135 um from its gate strap in Metal1, so every
    # gate contact in this row sits 0.05 um further out than the kit's default.
    new_row n2 [next_row n1] {VSS 0 2 casp 0 2 casr 0 2 casn 0 2 VCP 2 1 vcb 2 1 OUTP 3 2 CMR 3 1 OUTN 3 2}
    set specs {
        {xdn2a nmos 4 0.13 1 VSS VSS {dummy 1 botc 0}}
        {xmcasp nmos 4 0.13 6 VCN {casp OUTP} {topc 0 contact 0.27}}
        {xmrc nmos 4 0.13 1 VCN {casr CMR} {topc 0 contact 0.27}}
        {xmcasn nmos 4 0.13 6 VCN {casn OUTN} {topc 0 contact 0.27}}
        {xdn2b nmos 4 0.13 1 VSS VSS {dummy 1 botc 0}}}
    lay_row n2 [expr {-[row_width $specs] / 2.0}] $specs
    mos n2 xmbn2 nmos 2 0.5 1 -10.5 NBIAS {VSS VCP} topc 0 contact 0.27
    mos n2 xmbn nmos 1 0.13 1 6.0 VCN {- vcb} topc 0 contact 0.27 tie {0 bottom} reach 1.7
    mos n2 xmbn0 nmos 0.2 0.4 1 7.21 VCN {vcb VSS} topc 0 contact 0.27 reach 1.7
    ring_around nring VSS p {n1 n2}

    # give each PMOS cascode a well tied to its source
    new_row c [well_row nring 0.6] {pcp 0 2 OUTP 3 2 pcr 0 2 CMR 3 1 pcn 0 2 OUTN 3 2}
    set specs {
        {xdcpa pmos 4 0.13 1 pcp pcp {dummy 1 botc 0}}
        {xmpcp pmos 4 0.13 12 VCP {pcp OUTP} {topc 0}}
        {xdcpb pmos 4 0.13 1 pcp pcp {dummy 1 botc 0}}}
    lay_row c [expr {-4.86 - [row_width $specs]}] $specs
    lay_row c -0.66 {{xmrpc pmos 4 0.13 2 VCP {pcr CMR} {topc 0}}}
    lay_row c 4.86 [string map {pcp pcn xdcp xdcn OUTP OUTN} $specs]
    ring_around pcpring pcp n {c} {xdcp* xmpcp}
    ring_around pcrring pcr n {c} {xmrpc}
    ring_around pcnring pcn n {c} {xdcn* xmpcn}

    # split the current sources over two rows, with the bias diodes at the ends
    set yb [well_row pcpring 1.85]
    foreach row {s2 s1} {
        new_row $row $yb {VDD 0 2 pcp 2 2 pcr 2 1 pcn 2 2 VCN 4 1 VDD 5 2}
        set specs [list \
            [list xds${row}a pmos 4 0.5 1 VDD VDD {dummy 1 botc 0}] \
            [list xmctlp_$row pmos 4 0.5 4 CMC {VDD pcp} {botc 0}] \
            [list xmsrcp_$row pmos 4 0.5 8 CMR {VDD pcp} {topc 0}] \
            [list xmrs_$row pmos 4 0.5 2 CMR {VDD pcr} {topc 0}] \
            [list xmsrcn_$row pmos 4 0.5 8 CMR {VDD pcn} {topc 0}] \
            [list xmctln_$row pmos 4 0.5 4 CMC {VDD pcn} {botc 0}] \
            [list xds${row}b pmos 4 0.5 1 VDD VDD {dummy 1 botc 0}]]
        set left [expr {-[row_width $specs] / 2.0}]
        lay_row $row $left $specs
        set yb [next_row $row]
    }
    mos s2 xmbp2 pmos 1 2 1 [expr {$left - 0.4 - [width 2 1]}] VCP {VDD -} topc 0 tie {1 bottom}
    mos s2 xmbp pmos 4 0.5 1 [expr {-$left + 0.4}] PBIAS {VDD VCN} topc 0
    ring_around vddring VDD n {s2 s1}

    # trunks
    trunk INP -1.0 0.3 {i2 i1} bottom
    trunk INN 1.0 0.3 {i2 i1} bottom
    trunk tail -6.0 0.8 {i2 i1 tailring:bottom tailring:top}
    trunk tail 6.0 0.8 {i2 i1 tailring:bottom tailring:top}
    trunk tail -14.69 0.3 {ta i2}
    trunk tail 14.69 0.3 {tb i2}
    trunk PBIAS -15.4 0.3 {ta} bottom
    trunk PBIAS 15.4 0.3 {tb s2} bottom
    trunk VDD -13.81 0.8 {ta taila:bottom taila:top s2 s1 vddring:bottom vddring:top} top
    trunk VDD 13.81 0.8 {tb tailb:bottom tailb:top s2 s1 vddring:bottom vddring:top} top
    trunk diop -5.0 0.3 {i1 i2 n1}
    trunk dion 5.0 0.3 {i1 i2 n1}
    trunk VSS -12.0 0.8 {n2 nring:bottom} bottom
    trunk VSS 12.0 0.8 {n2 nring:bottom} bottom
    trunk NBIAS -9.91 0.3 {n2} bottom
    trunk casp -3.3 0.3 {n1 n2}
    trunk casn 3.3 0.3 {n1 n2}
    trunk casr -0.35 0.3 {n1 n2}
    trunk VCP -16.31 0.3 {n2 c s2}
    trunk VCN 16.6 0.3 {n2 s2}
    trunk OUTP -8.0 0.8 {n2 c} top
    trunk OUTN 8.0 0.8 {n2 c} top
    trunk CMR 0.255 0.3 {n2 c s2 s1} top
    trunk CMC -2.0 0.3 {s2 s1} top
    trunk pcr -0.6 0.3 {c s2 s1 pcrring:top}
    trunk pcp -12.5 0.8 {c s2 s1 pcpring:top}
    trunk pcp -9.5 0.8 {c s2 s1 pcpring:top}
    trunk pcn 12.5 0.8 {c s2 s1 pcnring:top}
    trunk pcn 9.5 0.8 {c s2 s1 pcnring:top}

    # join the tail source's gate halves in Metal4 along the bottom edge
    set bottom [expr {[lindex $::ring(tailring) 2] - 1.4}]
    set y [expr {$bottom + 0.6}]
    rect m4 -15.55 [expr {$y - 0.15}] 15.55 [expr {$y + 0.15}]
    foreach x {-15.4 15.4} { via via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

    finish ota $bottom [expr {[lindex $::ring(vddring) 4] + 0.9}] {INP INN OUTP OUTN CMC CMR PBIAS NBIAS VDD VSS}
}

# CMFB

proc draw_cmfb {} {
    start cmfb

    # transmission gate columns, NMOS below PMOS, and the phase inverters at the ends:
    # NMOS spec, PMOS spec and the gap after the column
    set columns {
        {{xmian 1 1 AMP {VSS ampb} {topc 0 reach 1.5}} {xmiap 2 1 AMP {VDD ampb} {topc 0}} 0.8}
        {{xmnr1 5 2 RST {refp CMC} {botc 0}} {xmpr1 5 4 rstb {refp CMC} {botc 0}} 0.4}
        {{xmna1 5 2 AMP {refp CMR} {topc 0}} {xmpa1 5 4 ampb {refp CMR} {topc 0}} 0.4}
        {{xmna2 5 2 AMP {rbotp VOCM} {topc 0}} {xmpa2 5 4 ampb {rbotp VOCM} {topc 0}} 0.4}
        {{xmnr2 5 2 RST {rbotp OUTP} {botc 0}} {xmpr2 5 4 rstb {rbotp OUTP} {botc 0}} 0.4}
        {{xmshn 5 2 RST {OUTP OUTN} {botc 0}} {xmshp 5 4 rstb {OUTP OUTN} {botc 0}} 0.4}
        {{xmnr4 5 2 RST {rbotn OUTN} {botc 0}} {xmpr4 5 4 rstb {rbotn OUTN} {botc 0}} 0.4}
        {{xmna4 5 2 AMP {rbotn VOCM} {topc 0}} {xmpa4 5 4 ampb {rbotn VOCM} {topc 0}} 0.4}
        {{xmna3 5 2 AMP {refn CMR} {topc 0}} {xmpa3 5 4 ampb {refn CMR} {topc 0}} 0.4}
        {{xmnr3 5 2 RST {refn CMC} {botc 0}} {xmpr3 5 4 rstb {refn CMC} {botc 0}} 0.8}
        {{xmirn 2 1 RST {rstb VSS} {topc 0}} {xmirp 4 1 RST {rstb VDD} {topc 0}} 0}
    }
    set tracks {VSS 0 1 VDD 0 1 refp 0 1 rbotp 0 1 rbotn 0 1 refn 0 1 ampb 1 1 OUTP 1 1 rstb 1 1 OUTN 2 1 CMC 3 1 VOCM 4 1 CMR 5 1}

    # place the columns centred on the axis
    set total 0
    foreach column $columns {
        lappend widths [expr {max([width 0.13 [lindex $column 0 2]], [width 0.13 [lindex $column 1 2]])}]
        set total [expr {$total + [lindex $widths end] + [lindex $column 2]}]
    }
    set x [expr {-$total / 2.0}]
    foreach column $columns width $widths {
        lappend lefts $x
        lappend centres [expr {$x + $width / 2.0}]
        lappend gaps [expr {$x + $width + [lindex $column 2] / 2.0}]
        set x [expr {$x + $width + [lindex $column 2]}]
    }
    set edge [expr {$total / 2.0}]
    new_row n 0.0 $tracks
    foreach column $columns left $lefts width $widths {
        lassign [lindex $column 0] name w nf gate nets options
        mos n $name nmos $w 0.13 $nf [expr {$left + ($width - [width 0.13 $nf]) / 2.0}] $gate $nets {*}$options
    }
    ring_around nring VSS p {n} * 2.6
    new_row p [well_row nring 0.6] $tracks
    foreach column $columns left $lefts width $widths {
        lassign [lindex $column 1] name w nf gate nets options
        mos p $name pmos $w 0.13 $nf [expr {$left + ($width - [width 0.13 $nf]) / 2.0}] $gate $nets {*}$options
    }
    ring_around pring VDD n {p} * 2.6

    # lay the capacitor array above in columns RP RP SP SP | SN SN RN RN of eleven units, each
    # group's bottom plates in one Metal5 sheet, each column's top plates in one TopMetal1 strip
    set y_ring [expr {[lindex $::ring(pring) 4] + 0.7}]
    set jogs [list [expr {$y_ring + 0.8}] [expr {$y_ring + 2.0}] [expr {$y_ring + 3.2}]]
    set y_pad [expr {$y_ring + 4.6}]
    set y_array [expr {$y_pad + 3.0}]
    set units 11
    set params [sg13g2::cap_cmim_defaults]
    foreach {key value} {w 1.8 l 1.8 lmin 1.8 wmin 1.8 doports 0} { dict set params $key $value }
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim cap_unit {*}$params
    set unit [instance list celldef cap_unit]
    select cell cap_unit
    delete
    foreach {left count} {-13.95 2 -6.75 2 0.45 2 7.65 2} {
        rect m5 $left [expr {$y_array - 1.2}] [expr {$left + 3.3 * ($count - 1) + 3.0}] [expr {$y_array + 3.0 * $units}]
        for {set column 0} {$column < $count} {incr column} {
            set x [expr {$left + 3.3 * $column}]
            for {set k 0} {$k < $units} {incr k} {
                box values [um $x] [um [expr {$y_array + 3.0 * $k}]] [um $x] [um [expr {$y_array + 3.0 * $k}]]
                getcell $unit
            }
            rect m6 [expr {$x + 0.68}] [expr {$y_array + 0.68}] [expr {$x + 2.32}] [expr {$y_array + 3.0 * $units - 0.68}]
        }
    }
    select clear

    # join each group's top plates below the array, and lead the joins down to their pads
    foreach {x1 x2} {-13.27 -8.33 -6.07 6.07 8.33 13.27} { rect m6 $x1 [expr {$y_array - 1.69}] $x2 [expr {$y_array - 0.05}] }
    foreach x {-12.45 -9.15 -5.25 -1.95 1.95 5.25 9.15 12.45} { rect m6 [expr {$x - 0.82}] [expr {$y_array - 1.69}] [expr {$x + 0.82}] [expr {$y_array + 1.0}] }
    foreach x {-10.8 0 10.8} { rect m6 [expr {$x - 0.82}] [expr {$y_pad - 0.82}] [expr {$x + 0.82}] [expr {$y_array - 0.05}] }

    # lead the plates from the trunks in the column gaps
    set refresh_x [expr {-[lindex $gaps 1]}]
    set bottom_x [expr {-[lindex $gaps 3]}]
    set output_x [expr {-[lindex $gaps 4]}]
    foreach sign {-1 1} {
        lead [expr {$sign * $refresh_x}] [lindex $jogs 0] [expr {$sign * 10.8}] $y_pad top
        lead [expr {$sign * $bottom_x}] [lindex $jogs 1] [expr {$sign * 8.2}] [expr {$y_array - 0.6}] bottom
        lead [expr {$sign * $output_x}] [lindex $jogs 2] [expr {$sign * 2.9}] [expr {$y_array - 0.6}] bottom 0.8
    }
    plate_stack 0 $y_pad top

    # trunks
    set amp [lindex $centres 0]
    set rst [lindex $centres end]
    foreach sign {-1 1} {
        trunk VSS [expr {$sign * ($edge + 1.84)}] 0.8 {n nring:bottom} bottom
        trunk VDD [expr {$sign * ($edge + 0.64)}] 0.8 {p pring:bottom pring:top} bottom
    }
    trunk AMP $amp 0.3 {n p} bottom
    trunk ampb [expr {$amp + 0.805}] 0.3 {n p}
    trunk RST $rst 0.3 {n p} bottom
    trunk rstb [expr {$rst - 0.805}] 0.3 {n p}
    trunk VOCM [lindex $gaps 2] 0.3 {n p} bottom
    trunk CMR [expr {-[lindex $gaps 2]}] 0.3 {n p} bottom
    trunk CMC 0.0 0.3 [list n p y=$y_pad] bottom
    trunk OUTP -$output_x 0.8 [list n p y=[lindex $jogs 2]] bottom
    trunk OUTN $output_x 0.8 [list n p y=[lindex $jogs 2]] bottom
    trunk rbotp -$bottom_x 0.3 [list n p y=[lindex $jogs 1]]
    trunk rbotn $bottom_x 0.3 [list n p y=[lindex $jogs 1]]
    trunk refp -$refresh_x 0.3 [list n p y=[lindex $jogs 0]]
    trunk refn $refresh_x 0.3 [list n p y=[lindex $jogs 0]]

    finish cmfb [expr {[lindex $::ring(nring) 2] - 0.9}] 0 {OUTP OUTN CMC CMR VOCM AMP RST VDD VSS}
}

# Magic ends a batch script that fails with status 0, so report the failure and exit 1.
if {[catch {draw_ota; draw_cmfb} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
