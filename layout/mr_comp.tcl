# mr_comp layout from the PDK's device generators; run by make from the project root

source [file join [file dirname [info script]] common.tcl]

set out_folder build/layout
set netlist build/xschem/mr_comp.spice
file delete $out_folder/mr_comp.gds

# name model W L fingers drain gate source body
set devices {
    M1   pfet_01v8     12.5  0.5  1  ib     ib     vdda  vdda
    M2   pfet_01v8     112.5 0.5  6  tail   ib     vdda  vdda
    M3   pfet_01v8     1     0.15 1  ib     pd_b   vdda  vdda
    M4   pfet_01v8     0.84  0.15 1  pd_b   pd     vdda  vdda
    M5   nfet_01v8     0.42  0.15 1  pd_b   pd     vssa  vssa
    M6   pfet_01v8_lvt 120   0.5  8  da     ga     tail  tail
    M7   pfet_01v8_lvt 120   0.5  8  db     gb     tail  tail
    M8   pfet_01v8     4     0.15 2  lt     clk    vdda  vdda
    M9   pfet_01v8     16    0.3  2  xa     da     lt    vdda
    M10  pfet_01v8     16    0.3  2  xb     db     lt    vdda
    M11  pfet_01v8     4     0.3  1  la     lb     xa    vdda
    M12  pfet_01v8     4     0.3  1  lb     la     xb    vdda
    M13  nfet_01v8     2     0.3  1  la     lb     vssa  vssa
    M14  nfet_01v8     2     0.3  1  lb     la     vssa  vssa
    M15  nfet_01v8     0.5   0.15 1  la     clk    vssa  vssa
    M16  nfet_01v8     0.5   0.15 1  lb     clk    vssa  vssa
    M17  nfet_01v8     0.5   0.15 1  xa     clk    vssa  vssa
    M18  nfet_01v8     0.5   0.15 1  xb     clk    vssa  vssa
    M19  pfet_01v8     2     0.15 1  na     lb     vdda  vdda
    M20  pfet_01v8     2     0.15 1  q      qb     na    vdda
    M21  nfet_01v8     0.5   0.15 1  q      lb     vssa  vssa
    M22  nfet_01v8     0.5   0.15 1  q      qb     vssa  vssa
    M23  pfet_01v8     2     0.15 1  nb     la     vdda  vdda
    M24  pfet_01v8     2     0.15 1  qb     q      nb    vdda
    M25  nfet_01v8     0.5   0.15 1  qb     la     vssa  vssa
    M26  nfet_01v8     0.5   0.15 1  qb     q      vssa  vssa
    M27  pfet_01v8     2     0.15 1  out    qb     vdda  vdda
    M28  nfet_01v8     1     0.15 1  out    qb     vssa  vssa
    M29  pfet_01v8     2     0.15 1  qd     q      vdda  vdda
    M30  nfet_01v8     1     0.15 1  qd     q      vssa  vssa
    M31  pfet_01v8     260   2    10 fa     ib     vdda  vdda
    M32  pfet_01v8_lvt 160   1    8  vssa   inp    fa    fa
    M33  pfet_01v8_lvt 160   1    8  ga     ga     fa    fa
    M34  nfet_01v8     32    4    2  ga     nbias  vssa  vssa
    M35  pfet_01v8     12.5  0.5  1  nbias  ib     vdda  vdda
    M36  nfet_01v8     32    4    2  nbias  nbias  vssa  vssa
    M37  pfet_01v8     260   2    10 fb     ib     vdda  vdda
    M38  pfet_01v8_lvt 160   1    8  vssa   inn    fb    fb
    M39  nfet_01v8     32    4    2  gb     nbias  vssa  vssa
    M40  pfet_01v8_lvt 160   1    8  gb     gb     fb    fb
    M41  nfet_01v8     0.42  0.15 1  nbias  pd     vssa  vssa
}
check_devices $netlist $devices

# load resistors and capacitors: name model W L units terminals
set passives {
    R1  res_high_po   1.41 23.02 1  {vssa da vssa}
    R2  res_high_po   1.41 23.02 1  {vssa db vssa}
    C1  cap_mim_m3_1  30   19.18 2  {da vssa}
    C2  cap_mim_m3_1  30   19.18 2  {db vssa}
}
proc check_passives {path table} {
    set file [open $path]
    set text [read $file]
    close $file
    foreach {name model w l units nets} $table {
        set pattern "\\nX$name\\s+(\[^\\n\]*)\\s+sky130_fd_pr__$model\\s+W=(\\S+)\\s+L=(\\S+)\[^\\n\]*\\ym=(\\S+)"
        if {![regexp -nocase $pattern $text -> found nw nl nm]} {error "$path: no $model X$name"}
        if {$nw != $w || $nl != $l || $nm != $units || [join $found] ne [join $nets]} {
            error "$path: X$name is $found W=$nw L=$nl m=$nm, the table draws $nets W=$w L=$l in $units units"
        }
    }
    if {[regexp -all -nocase {\n[XRC]\S*\s[^\n]*sky130_fd_pr__(res|cap)} $text] != [llength $table] / 6} {
        error "$path: the netlist has other resistors or capacitors than the table"
    }
}
check_passives $netlist $passives

array set table {}
foreach {name model w l nf d g s b} $devices {
    set table($name) [list $model $w $l $nf $d $g $s $b]
}

set track_pitch 0.8
set track_width 0.4
set strap_width 0.28

# ---------------------------------------------------------------- device row
#
# One row of generated devices on y = 0 (diffusion from 0 to W), the
# source/drain channel of metal3 tracks below it, the gate channel above, and
# the load resistors and capacitors under the source/drain channel.  Each row
# entry is: name model w l nf strips gate body segment, where strips lists the
# net of each diffusion strip from left to right.  The latch is a segment of
# its own, whose gate channel sits just over its small devices.

set row {}
set segment front
proc add {name model w l nf strips gate body} {
    global row segment
    lappend row [list $name $model $w $l $nf $strips $gate $body $segment]
}

# a device from the table in parts of nf fingers; mirror reverses the strips
proc part {name suffix nf {mirror 0}} {
    global table
    lassign $table($name) model w l total d g s b
    set strips [fingers $nf $d $s]
    if {$mirror} {set strips [lreverse $strips]}
    add $name$suffix $model [format %g [expr {$w / double($total)}]] $l $nf $strips $g $b
}

# a shorted dummy beside a device, one finger of its size on its source
proc dummy {name like} {
    global table
    lassign $table($like) model w l total d g s b
    add $name $model [format %g [expr {$w / double($total)}]] $l 1 [list $s $s] $s $b
}

# power-down and bias
part M5 "" 1
part M41 "" 1
part M4 "" 1
part M3 "" 1
part M1 "" 1
part M35 "" 1

# follower current sources, A B B A between dummies
dummy D31l M31
part M31 a 5
part M37 a 5
part M37 b 5 1
part M31 b 5 1
dummy D31r M31

# followers and level shifts interleaved, both pairs in common centroid,
# with a dummy at each end; the fa wells sit at the ends, fb in the middle
dummy D32l M32
part M32 a 4
part M33 a 4
part M38 a 4
part M40 a 4
part M40 b 4 1
part M38 b 4 1
part M33 b 4 1
part M32 b 4 1
dummy D32r M32

# level-shift sinks round their mirror input
part M34 a 1 1
part M39 a 1 1
part M36 "" 2
part M39 b 1
part M34 b 1

part M2 "" 6

# preamp pair, A B B A between dummies, in the tail's own n-well
dummy D6l M6
part M6 a 4
part M7 a 4
part M7 b 4 1
part M6 b 4 1
dummy D6r M6

# Latch and SR latch, mirror images about the line between M8a and M8b: the
# right half is the left half with la, xa, da, q, na, qd on lb, xb, db, qb,
# nb, out.  Left to right, n devices, p devices, then the same mirrored.
set segment latch
foreach name {M30 M22 M21 M17 M15 M13} {part $name "" 1}
foreach name {M29 M20 M19 M11} {part $name "" 1}
part M9 "" 2
part M8 a 1
part M8 b 1 1
part M10 "" 2
foreach name {M12 M23 M24 M27} {part $name "" 1 1}
foreach name {M14 M16 M18 M25 M26 M28} {part $name "" 1 1}

# the drawn row must hold every finger of the table
array set drawn_fingers {}
foreach entry $row {
    lassign $entry name model w l nf
    if {[regexp {^(M\d+)[ab]?$} $name -> base]} {
        if {![info exists drawn_fingers($base)]} {set drawn_fingers($base) 0}
        incr drawn_fingers($base) $nf
    }
}
foreach name [array names table] {
    if {![info exists drawn_fingers($name)] || $drawn_fingers($name) != [lindex $table($name) 3]} {
        error "$name: the row draws a different number of fingers than the table"
    }
}

# ---------------------------------------------------------------- placement

set gap_same 0.45
set gap_np 1.0
set gap_wells 2.2

set x 0.0
set last_kind ""
set placed {}
set edges {}
set last_segment ""
array set max_w {}
foreach entry $row {
    lassign $entry name model w l nf strips gate body segment
    set kind "[polarity $model]:$body"
    set edge_segment [expr {$segment eq $last_segment ? $segment : ""}]
    if {$last_kind ne ""} {
        if {$kind ne $last_kind} {
            if {[string index $kind 0] eq "p" && [string index $last_kind 0] eq "p"} {
                set x [expr {$x + $gap_wells}]
            } else {
                set x [expr {$x + $gap_np}]
            }
            lappend edges [list [grid [expr {$x - 0.5}]] $edge_segment]
        } else {
            set x [expr {$x + $gap_same}]
            lappend edges [list [grid [expr {$x - $gap_same / 2.0}]] $edge_segment]
        }
    }
    set half [expr {$nf * [pitch_of $l] / 2.0 + 0.57}]
    set xc [grid [expr {$x + $half}]]
    lappend placed [list $name $model $w $l $nf $strips $gate $body $xc $segment]
    set x [expr {$xc + $half}]
    set last_kind $kind
    set last_segment $segment
    if {![info exists max_w($segment)] || $w > $max_w($segment)} {set max_w($segment) $w}
}
set row_end $x

# every device cell is made before the top cell is edited
foreach entry $placed {
    lassign $entry name model w l nf
    device_cell $model $w $l $nf
}
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
    w 1.41 l 23.02 nx 1 guard 1]
set capacitor [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 30 l 19.18 nx 1 ny 1]

load mr_comp -silent
box 0 0 0 0

# ---------------------------------------------------------------- draw devices

# The generator's bottom gate contact is under the metal1 minimum area below
# L = 0.5 here, since the latch's 0.3 um gates failed it too.
array set centre {}
array set bars {}
foreach entry $placed {
    lassign $entry name model w l nf strips gate body xc segment
    set centre($name) $xc
    set reach [expr {$nf * [pitch_of $l] / 2.0 + 0.57}]
    set outline($name) [list [expr {$xc - $reach}] [expr {$xc + $reach}]]
    lassign [draw_device $model $w $l $nf $strips $gate $xc 0.5] x0 x1 y pol
    lappend bars($segment) [list $x0 $x1 $y $body $pol]
    if {[info exists g_segment($gate)] && $g_segment($gate) ne $segment} {
        error "gate net $gate is in two segments"
    }
    set g_segment($gate) $segment
}
join_rings $bars(front)

# ---------------------------------------------------------------- latch devices
#
# The latch is routed by hand, each track of one side the mirror image of its
# mate's about the line between M8a and M8b.

set mid [expr {($centre(M8a) + $centre(M8b)) / 2.0}]
proc mirror {x} {global mid; return [expr {2.0 * $mid - $x}]}

# The generator puts the gate contact on the first finger, so M10's moves to
# its last finger, and M9 gets the same metal1 on its second finger.
set finger [expr {[pitch_of 0.3] / 2.0}]
set gate_y [gate_via_y pfet_01v8 8]
set first [expr {$centre(M10) - $finger}]
unpaint via1 [expr {$first - 0.13}] [expr {$gate_y - 0.13}] [expr {$first + 0.13}] [expr {$gate_y + 0.13}]
unpaint metal2 [expr {$first - 0.13}] [expr {$gate_y - 0.13}] [expr {$first + 0.13}] [expr {$gate_y + 0.13}]
rect metal1 [expr {$first - 0.16}] [expr {$gate_y - 0.13}] [expr {$first + 0.16}] [expr {$gate_y + 0.13}]
via1_bar [mirror [expr {$centre(M9) - $finger}]] $gate_y
set last [expr {$centre(M9) + $finger}]
rect metal1 [expr {$last - 0.16}] [expr {$gate_y - 0.13}] [expr {$last + 0.16}] [expr {$gate_y + 0.13}]
set gate_term(da) [list [expr {$centre(M9) - $finger}] $gate_y g]
set gate_term(db) [list [mirror [expr {$centre(M9) - $finger}]] $gate_y g]

# guard rings of one kind joined, each group tied at its outer end, or at
# both ends where it spans the centre line
set groups {}
foreach bar $bars(latch) {
    lassign $bar x0 x1 y body pol
    if {[llength $groups] > 0} {
        set group [lindex $groups end]
        lassign [lindex $group end] px0 px1 py pbody ppol
        if {$pbody eq $body && $ppol eq $pol && $x0 - $px1 < 0.6} {
            rect metal1 [expr {$px1 - 0.1}] [expr {$y - 0.115}] [expr {$x0 + 0.1}] [expr {$y + 0.115}]
            lset groups end [linsert $group end $bar]
            continue
        }
    }
    lappend groups [list $bar]
}
foreach group $groups {
    lassign [lindex $group 0] x0 - y body
    set x1 [lindex $group end 1]
    set ties {}
    if {$x0 < $mid} {lappend ties [grid [expr {$x0 + 0.07}]]}
    if {$x1 > $mid} {lappend ties [grid [expr {$x1 - 0.07}]]}
    foreach x $ties {
        via1_bar $x $y
        term $body $x $y sd
    }
}

# ---------------------------------------------------------------- loads
#
# Under the source/drain channel, left to right: C1 C2 R1 R2 C2 C1, ending
# under the preamp pair.  They stay clear of the latch, so that the da and db
# tracks run past no clocked net.  Each capacitor unit and each resistor's
# top end rises on metal4 to its track; the resistors' bottom ends and the
# capacitors' bottom plates also meet on a metal3 bar below.

set cap_pitch 33.6
set load_centre [expr {$centre(D6r) - 1.75 - 2.0 - 15.93 - $cap_pitch - 15.93}]
set load_x [dict create \
    C1a [expr {$load_centre - 1.75 - 2.0 - 15.93 - $cap_pitch}] \
    C2a [expr {$load_centre - 1.75 - 2.0 - 15.93}] \
    R1  [expr {$load_centre - 1.75}] \
    R2  [expr {$load_centre + 1.75}] \
    C2b [expr {$load_centre + 1.75 + 2.0 + 15.93}] \
    C1b [expr {$load_centre + 1.75 + 2.0 + 15.93 + $cap_pitch}]]
set load_net {}
foreach {name model w l units nets} $passives {
    set node_of($name) [lindex [lsearch -all -inline -not -exact $nets vssa] 0]
}
foreach name {C1a C2a R1 R2 C2b C1b} {
    lappend load_net $name $node_of([string range $name 0 1])
}

# riser positions: top plate left of centre, bottom plate on its metal4 strip
foreach {name net} $load_net {
    set x [grid [dict get $load_x $name]]
    if {[string match C* $name]} {
        term $net [expr {$x - 0.7}] 0 landing
        term vssa [expr {$x + 15.67}] 0 landing
    } else {
        term $net $x 0 landing
    }
}

# latch nets leave the channels, and da and db rise beside the latch
set latch_nets {clk lt xa xb la lb na nb q qb qd out}
array set latch_terms {}
foreach net $latch_nets {
    set latch_terms($net) $terms($net)
    unset terms($net)
}
set da_x [expr {[lindex $outline(D6r) 1] - 0.12}]
set db_x [expr {$da_x + 0.45}]
array set sd_extra [list da $da_x db $db_x]
foreach net {da db} {
    set terms($net) [lmap t $terms($net) {if {[lindex $t 2] eq "g"} continue; set t}]
}

# ---------------------------------------------------------------- channels

set sd_top -2.4
proc g_row_y {net} {
    global max_w g_segment g_row track_pitch
    return [expr {$max_w($g_segment($net)) + 2.4 + $g_row($net) * $track_pitch}]
}

set sd_nets {}
set g_nets {}
foreach net [array names terms] {
    set has_sd 0; set has_g 0
    foreach t $terms($net) {
        if {[lindex $t 2] eq "g"} {set has_g 1} else {set has_sd 1}
    }
    if {$has_sd} {lappend sd_nets $net}
    if {$has_g} {lappend g_nets $net}
}

# nets on both channels cross the row at the free edge nearest their gates
array set bridge {}
set free_edges $edges
foreach net [lsort $g_nets] {
    if {[lsearch $sd_nets $net] < 0} continue
    set sum 0.0; set n 0
    foreach t $terms($net) {
        if {[lindex $t 2] eq "g"} {set sum [expr {$sum + [lindex $t 0]}]; incr n}
    }
    set target [expr {$sum / $n}]
    set best ""; set best_d 1e9
    foreach edge $free_edges {
        lassign $edge ex edge_segment
        if {$edge_segment ne $g_segment($net)} continue
        set d [expr {abs($ex - $target)}]
        if {$d < $best_d} {set best $edge; set best_d $d}
    }
    if {$best eq ""} {error "no bridge edge left for $net"}
    set free_edges [lsearch -all -inline -not -exact $free_edges $best]
    set bridge($net) [lindex $best 0]
}

proc span {net channel} {
    global terms bridge sd_extra
    set xs {}
    foreach t $terms($net) {
        lassign $t x y side
        if {($channel eq "g") == ($side eq "g")} {lappend xs $x}
    }
    if {[info exists bridge($net)]} {lappend xs $bridge($net)}
    if {$channel eq "sd" && [info exists sd_extra($net)]} {lappend xs $sd_extra($net)}
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# A mirror pair shares one row where the two spans are apart, and takes two
# neighbouring rows where they overlap, so that each sees the other and
# little else.  Either way it has a free row each side.
set mates {la lb xa xb da db q qb na nb qd out ga gb fa fb inp inn}
proc mate_of {net} {
    global mates
    set i [lsearch $mates $net]
    if {$i < 0} {return ""}
    return [lindex $mates [expr {$i ^ 1}]]
}

# left-edge packing of one channel's nets into rows; an item is a list of
# rows, each with its nets
proc pack {nets channel} {
    set items {}
    set done {}
    foreach net $nets {
        if {[lsearch $done $net] >= 0} continue
        lassign [span $net $channel] lo hi
        set mate [mate_of $net]
        if {$mate ne "" && [lsearch $nets $mate] >= 0} {
            lassign [span $mate $channel] mate_lo mate_hi
            if {$hi < $mate_lo - 1.2 || $mate_hi < $lo - 1.2} {
                set rows [list {} [list $net $mate] {}]
            } else {
                set rows [list {} [list $net] [list $mate] {}]
            }
            lappend items [list $rows [expr {min($lo, $mate_lo)}] [expr {max($hi, $mate_hi)}]]
            lappend done $net $mate
        } else {
            lappend items [list [list [list $net]] $lo $hi]
        }
    }
    set items [lsort -real -index 1 $items]
    set ends {}
    set result {}
    foreach item $items {
        lassign $item rows lo hi
        set size [llength $rows]
        set r 0
        while 1 {
            set free 1
            for {set k $r} {$k < $r + $size && $k < [llength $ends]} {incr k} {
                if {[lindex $ends $k] > $lo - 1.2} {set free 0; break}
            }
            if {$free} break
            incr r
        }
        for {set k 0} {$k < $size} {incr k} {
            set row [expr {$r + $k}]
            while {[llength $ends] <= $row} {lappend ends -1e9}
            lset ends $row $hi
            foreach net [lindex $rows $k] {
                lassign [span $net $channel] net_lo net_hi
                lappend result $net $row $net_lo $net_hi
            }
        }
    }
    return $result
}

array set sd_row {}
array set sd_span {}
foreach {net r lo hi} [pack $sd_nets sd] {
    set sd_row($net) $r
    set sd_span($net) [list $lo $hi]
}
array set g_row {}
array set g_span {}
foreach segment [lsort -unique [lmap net $g_nets {set g_segment($net)}]] {
    set nets [lmap net $g_nets {expr {$g_segment($net) eq $segment ? $net : [continue]}}]
    foreach {net r lo hi} [pack $nets g] {
        set g_row($net) $r
        set g_span($net) [list $lo $hi]
    }
}

set latch_lo [lindex $outline(M30) 0]
foreach net {vdda vssa} {
    lassign $sd_span($net) lo hi
    set sd_span($net) [list $lo [expr {max($hi, [mirror $latch_lo])}]]
}

foreach net [array names sd_row] {
    lassign $sd_span($net) lo hi
    track [sd_row_y $sd_row($net)] $lo $hi
}
foreach net [array names g_row] {
    lassign $g_span($net) lo hi
    track [g_row_y $net] $lo $hi
}

foreach net [array names terms] {
    foreach t $terms($net) {
        lassign $t x y side
        if {$side eq "g"} {
            set ty [g_row_y $net]
            vstrap metal2 $x [expr {$y - 0.16}] [expr {$ty + 0.185}] $strap_width
            via2_at $x $ty
        } elseif {$side eq "sd"} {
            set ty [sd_row_y $sd_row($net)]
            vstrap metal2 $x [expr {$y + 0.16}] [expr {$ty - 0.185}] $strap_width
            via2_at $x $ty
        }
    }
}
foreach net [array names bridge] {
    set x $bridge($net)
    set y0 [sd_row_y $sd_row($net)]
    set y1 [g_row_y $net]
    vstrap metal2 $x [expr {$y0 - 0.185}] [expr {$y1 + 0.185}] $strap_width
    via2_at $x $y0
    via2_at $x $y1
}

# ---------------------------------------------------------------- latch routing
#
# Source and drain tracks below the row, gate tracks just over the small
# devices.  la and lb rise between M11 and M9 (M10 and M12), q and qb between
# M29 and M20 (M24 and M27).

proc strap {x y ty} {
    global strap_width
    vstrap metal2 $x [expr {min($y, $ty) - 0.185}] [expr {max($y, $ty) + 0.185}] $strap_width
    via2_at $x $ty
}
proc gap_between {left right} {
    global outline
    return [grid [expr {([lindex $outline($left) 1] + [lindex $outline($right) 0]) / 2.0}]]
}
proc latch_xs {net side} {
    global latch_terms
    set xs {}
    foreach t $latch_terms($net) {
        if {([lindex $t 2] eq "g") == ($side eq "g")} {lappend xs [lindex $t 0]}
    }
    return $xs
}

set rise(la) [gap_between M11 M9]
set rise(lb) [gap_between M10 M12]
set rise(q) [gap_between M29 M20]
set rise(qb) [gap_between M24 M27]

# source and drain tracks
set latch_sd {lt 1 la 1 lb 1 xa 2 xb 2 q 4 qb 4 na 5 nb 5 qd 6 out 6}
foreach {net r} $latch_sd {
    set xs [latch_xs $net sd]
    if {[info exists rise($net)]} {lappend xs $rise($net)}
    set y [sd_row_y $r]
    set latch_y($net) $y
    set latch_from($net) [tcl::mathfunc::min {*}$xs]
    track $y $latch_from($net) [tcl::mathfunc::max {*}$xs]
    foreach x [latch_xs $net sd] {
        vstrap metal2 $x [expr {0.16 + 0.16}] [expr {$y - 0.185}] $strap_width
        via2_at $x $y
    }
}

# Gate tracks: clk, la and lb, a free row, then q and qb, which are kept a
# row apart since they swing in opposite directions.  Each pair changes rows
# at the centre line, a (la, qb) by a metal2 jog and b (lb, q) by a metal4
# hop.  Both nets of a pair have the same length on its first row.
set clk_y 3.0
set rows {la 3.8 4.6 qb 7.8 6.2}
set xs [latch_xs clk g]
track $clk_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
foreach t $latch_terms(clk) {strap [lindex $t 0] [lindex $t 1] $clk_y}

set jog [expr {$mid + 0.35}]
set hop_from [expr {$mid - 0.35}]
set hop_to [expr {$mid + 1.05}]
foreach {a equal_y other_y} $rows {
    set b [dict get {la lb qb q} $a]
    foreach net [list $a $b] {
        set xs [latch_xs $net g]
        lappend xs $rise($net)
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        if {$net eq $a} {
            set on_left $other_y; set on_right $equal_y
            track $on_left $lo $jog
            track $on_right $jog $hi
            strap $jog $on_left $on_right
            via2_at $jog $on_left
        } else {
            set on_left $equal_y; set on_right $other_y
            track $on_left $lo $hop_from
            track $on_right $hop_to $hi
            via3_at $hop_from $on_left
            via3_at $hop_to $on_right
            vstrap metal4 $hop_from [expr {min($on_left, $on_right) - 0.2}] [expr {max($on_left, $on_right) + 0.2}] 0.4
            hline metal4 $on_right [expr {$hop_from - 0.2}] [expr {$hop_to + 0.2}] 0.4
        }
        foreach t $latch_terms($net) {
            lassign $t x y side
            if {$side ne "g"} continue
            strap $x $y [expr {$x < $mid ? $on_left : $on_right}]
        }
        set x $rise($net)
        set gate_row [expr {$x < $mid ? $on_left : $on_right}]
        vstrap metal2 $x [expr {$latch_y($net) - 0.185}] [expr {$gate_row + 0.185}] $strap_width
        via2_at $x $latch_y($net)
        via2_at $x $gate_row
    }
}

# da and db rise beside the latch and come down on M9 and M10
foreach {net x y} [list da $da_x 16.0 db $db_x 16.8] {
    set sd_y [sd_row_y $sd_row($net)]
    vstrap metal2 $x [expr {$sd_y - 0.185}] [expr {$y + 0.185}] $strap_width
    via2_at $x $sd_y
    via2_at $x $y
    lassign $gate_term($net) gx gy
    track $y $x $gx
    strap $gx $gy $y
}

# ---------------------------------------------------------------- draw loads

# the loads start under the deepest track above them
set load_lo [expr {[dict get $load_x C1a] - 16.0}]
set load_hi [expr {[dict get $load_x C1b] + 16.0}]
set deepest 0
foreach net [array names sd_row] {
    lassign $sd_span($net) lo hi
    if {$hi > $load_lo && $lo < $load_hi && $sd_row($net) >= $deepest} {set deepest [expr {$sd_row($net) + 1}]}
}
set load_top [expr {[sd_row_y $deepest] - 2.5}]
set cap_y [grid [expr {$load_top - 9.79}]]
set res_y [grid [expr {$load_top - 14.42}]]
set bar_y [grid [expr {$res_y - 15.0}]]

proc riser {x y net} {
    global sd_row
    set yt [sd_row_y $sd_row($net)]
    vstrap metal4 $x $y [expr {$yt + 0.2}] 0.4
    via3_at $x $yt
}

foreach {name net} $load_net {
    set x [grid [dict get $load_x $name]]
    if {[string match C* $name]} {
        box ${x}um ${cap_y}um ${x}um ${cap_y}um
        getcell $capacitor child 0 0 parent ${x}um ${cap_y}um
        riser [expr {$x - 0.7}] [expr {$cap_y + 9.0}] $net
        riser [expr {$x + 15.67}] [expr {$cap_y + 9.5}] vssa
        rect metal3 [expr {$x - 2.0}] [expr {$bar_y - 0.4}] [expr {$x + 2.0}] [expr {$cap_y - 9.5}]
    } else {
        box ${x}um ${res_y}um ${x}um ${res_y}um
        getcell $resistor child 0 0 parent ${x}um ${res_y}um

        # top end up to its track: via1, via2 and via3 in a short stack
        set yt [expr {$res_y + 12.5}]
        square via1 $x [expr {$yt - 0.5}] 0.26
        rect metal2 [expr {$x - 0.2}] [expr {$yt - 0.7}] [expr {$x + 0.2}] [expr {$yt + 0.6}]
        via2_at $x [expr {$yt + 0.4}]
        rect metal3 [expr {$x - 0.3}] [expr {$yt + 0.2}] [expr {$x + 0.3}] [expr {$yt + 1.4}]
        via3_at $x [expr {$yt + 1.1}]
        riser $x [expr {$yt + 0.9}] $net

        # bottom end down to the bar
        set yb [expr {$res_y - 12.5}]
        square via1 $x $yb 0.26
        vstrap metal2 $x [expr {$yb + 0.2}] [expr {$bar_y - 0.2}] 0.4
        via2_at $x $bar_y
    }
}
hline metal3 $bar_y [expr {[dict get $load_x C1a] - 2.0}] [expr {[dict get $load_x C1b] + 2.0}] 0.8

# ---------------------------------------------------------------- ports

tag clk metal3 [tcl::mathfunc::min {*}[latch_xs clk g]] $clk_y
tag out metal3 $latch_from(out) $latch_y(out)
foreach net {inp inn ib pd vdda vssa} {
    if {[info exists sd_row($net)]} {
        tag $net metal3 [lindex $sd_span($net) 0] [sd_row_y $sd_row($net)]
    } elseif {[info exists g_row($net)]} {
        tag $net metal3 [lindex $g_span($net) 0] [g_row_y $net]
    } else {
        error "port $net has no track"
    }
}

# ---------------------------------------------------------------- output

select top cell
puts "mr_comp: [llength $placed] devices, row to $row_end um, bounds [box values]"
file mkdir $out_folder
gds write $out_folder/mr_comp.gds
quit -noprompt
