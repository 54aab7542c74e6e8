# mr_core layout from the PDK's device generators; run by make from the project root

source [file join [file dirname [info script]] common.tcl]

set out_folder build/layout
set buffer_netlist build/xschem/mr_buf.spice
file delete $out_folder/mr_core.gds

# buffer device list, as in the netlist
# name model W L fingers drain gate source body
set buffer_devices {
    MPB   pfet_01v8     40   1    4  ib    ib    vdda  vdda
    MPI   pfet_01v8     1    0.15 1  pdb   pd    vdda  vdda
    MNI   nfet_01v8     0.5  0.15 1  pdb   pd    vssa  vssa
    MPS1  pfet_01v8     0.5  0.15 1  ib    pdb   vdda  vdda
    MPS2  pfet_01v8     0.5  0.15 1  x1    pdb   vdda  vdda
    MPS3  pfet_01v8     0.5  0.15 1  vbpc  pdb   vdda  vdda
    MNS1  nfet_01v8     0.5  0.15 1  vbn   pd    vssa  vssa
    MNS2  nfet_01v8     0.5  0.15 1  vbnc  pd    vssa  vssa
    MPN   pfet_01v8     40   1    4  vbn   ib    vdda  vdda
    MNB   nfet_01v8     114  1    8  vbn   vbn   vssa  vssa
    MPNC  pfet_01v8     40   1    4  vbnc  ib    vdda  vdda
    MNR2  nfet_01v8     125  1    10 vbnc  vbnc  rx    vssa
    MNR1  nfet_01v8     24   3    2  rx    vbnc  vssa  vssa
    MPC   pfet_01v8     2    2    1  vbpc  vbpc  vdda  vdda
    MNP   nfet_01v8     114  1    8  vbpc  vbn   vssa  vssa
    MPT   pfet_01v8     96   1    6  cs    ib    vdda  vdda
    MP1   pfet_01v8_lvt 120  1    8  f1    inp   cs    cs
    MP2   pfet_01v8_lvt 120  1    8  f2    inn   cs    cs
    MP7   pfet_01v8     20   1    1  y1    x1    vdda  vdda
    MP8   pfet_01v8     20   1    1  y2    x1    vdda  vdda
    MP9   pfet_01v8     32   0.5  2  x1    vbpc  y1    vdda
    MP10  pfet_01v8     32   0.5  2  out   vbpc  y2    vdda
    MN5   nfet_01v8     200  1    10 x1    vbnc  f1    vssa
    MN6   nfet_01v8     200  1    10 out   vbnc  f2    vssa
    MN3   nfet_01v8     320  1    16 f1    vbn   vssa  vssa
    MN4   nfet_01v8     320  1    16 f2    vbn   vssa  vssa
}

check_devices $buffer_netlist $buffer_devices

# the input pair, drawn as dummy A B B A dummy in its own n-well
set input_pair {MP1 MP2}

# buffer ports as mr_core connects them
set buffer_ports {inp bus inn vbuf out vbuf ib ib pd pd vdda vdda vssa vssa}

# MIM array pitch and storage lanes
set column_pitch 25.0
set row_pitch 17.1
set lane_pitch 1.4
set lane_first 9.55

# track geometry
set track_pitch 0.8
set track_width 0.4
set strap_width 0.28

# ---------------------------------------------------------------- device row
#
# From the bottom up: the source/drain channel (metal3 tracks), one row of
# transistors, the gate channel (metal3 tracks), the storage join channel
# (metal2 under a grounded metal3 plane) and the 7 x 7 MIM array.  Devices are
# tied to the tracks by vertical metal2 straps, drains and sources downwards
# and gates upwards.  Storage and bus wiring above the row is metal4.
#
# Devices stand on y = 0 (diffusion from 0 to W).  Each device is one entry:
#   name model w l nf strips gate body
# where strips lists the net of each diffusion strip, left to right.

set row {}

proc add {name model w l nf strips gate body} {
    global row
    lappend row [list $name $model $w $l $nf $strips $gate $body]
}

# write driver
add mwap pfet_01v8_hvt 2 0.15 1 {vdda wr_n} wr_in vdda
add mwbp pfet_01v8_hvt 4 0.15 1 {wr vdda} wr_n vdda
add mwcp pfet_01v8_hvt 2 0.15 1 {vdda wr_b} wr vdda
add mwan nfet_01v8 1 0.15 1 {wr_n vssa} wr_in vssa
add mwbn nfet_01v8 2 0.15 1 {vssa wr} wr_n vssa
add mwcn nfet_01v8 1 0.15 1 {wr_b vssa} wr vssa
add gap_cells_left - 0 0 0 {} {} {}

# twelve cells, each with its read driver
# The read gate's bus side is on the outer edge of the storage strips, so the
# bus straps never cross a storage track.
for {set k 0} {$k < 12} {incr k} {
    if {$k < 10} {set in in$k} elseif {$k == 10} {set in vref_lo} else {set in vref_hi}
    set s xc${k}_s
    add tile$k - 0 0 0 {} {} {}
    add xr${k}_map pfet_01v8_hvt 1 0.15 1 [list vdda rd_b$k] rd_in$k vdda
    add xr${k}_mbp pfet_01v8_hvt 1 0.15 1 [list vdda rd$k] rd_b$k vdda
    add xc${k}_mrp pfet_01v8 1 0.15 1 [list bus $s] rd_b$k vdda
    add xc${k}_mw nfet_01v8 2 0.15 1 [list $s $in] wr vssa
    add xc${k}_md nfet_01v8 1 0.15 1 [list $s $s] wr_b vssa
    add xc${k}_mrn nfet_01v8 1 0.15 1 [list $s bus] rd$k vssa
    add xr${k}_man nfet_01v8 0.5 0.15 1 [list rd_b$k vssa] rd_in$k vssa
    add xr${k}_mbn nfet_01v8 0.5 0.15 1 [list vssa rd$k] rd_b$k vssa
}
add gap_cells_right - 0 0 0 {} {} {}

# precharge driver and switch
add mpap pfet_01v8_hvt 1 0.15 1 {vdda pre_n} pre_in vdda
add mpbp pfet_01v8_hvt 2 0.15 1 {pre vdda} pre_n vdda
add mpan nfet_01v8 0.5 0.15 1 {pre_n vssa} pre_in vssa
add mpbn nfet_01v8 1 0.15 1 {vssa pre} pre_n vssa
add mpre nfet_01v8 2 0.15 1 {bus vref_lo} pre vssa

# buffer, from its table: the pair, p devices on vdda, then n devices
array set port_of $buffer_ports
proc buffer_net {net} {
    global port_of
    if {[info exists port_of($net)]} {return $port_of($net)}
    return buf_$net
}
set buffer_rows {}
foreach {name model w l nf d g s b} $buffer_devices {
    lappend buffer_rows [list $name $model $w $l $nf \
        [buffer_net $d] [buffer_net $g] [buffer_net $s] [buffer_net $b]]
}
proc add_buffer {rows} {
    foreach entry $rows {
        lassign $entry name model w l nf d g s b
        set fw [expr {$w / double($nf)}]
        add buf_$name $model $fw $l $nf [fingers $nf $d $s] $g $b
    }
}
set p_rows {}; set n_rows {}; set pair_rows {}
foreach entry $buffer_rows {
    set name [lindex $entry 0]
    if {[lsearch $input_pair $name] >= 0} {
        lappend pair_rows $entry
    } elseif {[polarity [lindex $entry 1]] eq "p"} {
        lappend p_rows $entry
    } else {
        lappend n_rows $entry
    }
}
add gap_buffer - 0 0 0 {} {} {}

# input pair first, next to the cells, to keep the bus short
# Each side is two equal halves, A B B A, with a dummy at each end.
lassign [lindex $pair_rows 0] a_name a_model a_w a_l a_nf a_d a_g a_s a_b
lassign [lindex $pair_rows 1] b_name b_model b_w b_l b_nf b_d b_g b_s b_b
set half_nf [expr {$a_nf / 2}]
set half_w [expr {$a_w / double($a_nf)}]
add buf_pair_dummy_left $a_model $half_w $a_l 1 [list $a_s $a_s] $a_s $a_b
add buf_${a_name}_a $a_model $half_w $a_l $half_nf [fingers $half_nf $a_d $a_s] $a_g $a_b
add buf_${b_name}_a $b_model $half_w $b_l $half_nf [fingers $half_nf $b_d $b_s] $b_g $b_b
add buf_${b_name}_b $b_model $half_w $b_l $half_nf [fingers $half_nf $b_d $b_s] $b_g $b_b
add buf_${a_name}_b $a_model $half_w $a_l $half_nf [fingers $half_nf $a_d $a_s] $a_g $a_b
add buf_pair_dummy_right $a_model $half_w $a_l 1 [list $a_s $a_s] $a_s $a_b
add_buffer $p_rows
add_buffer $n_rows

# ---------------------------------------------------------------- placement

set gap_same 0.45
set gap_np 1.0
set gap_wells 2.2
set gap_free 3.0

# Place the row left to right with the given extra space before each tile.
# Fills placed (with centres), edges (free x positions between devices) and
# storage_span.
proc place_all {pads} {
    global row placed edges storage_span max_w gap_same gap_np gap_wells gap_free
    set x 0.0
    set last_kind ""
    set placed {}
    set edges {}
    set max_w 0
    foreach entry $row {
        lassign $entry name model w l nf strips gate body
        if {$model eq "-"} {
            if {[regexp {^tile(\d+)$} $name -> k]} {set x [expr {$x + [lindex $pads $k]}]}
            if {$last_kind ne ""} {set x [expr {$x + $gap_free}]}
            lappend edges [list [expr {$x - $gap_free / 2.0}] $name]
            set last_kind ""
            continue
        }
        set kind "[polarity $model]:$body"
        if {$last_kind ne ""} {
            if {$kind ne $last_kind} {
                if {[string index $kind 0] eq "p" && [string index $last_kind 0] eq "p"} {
                    set x [expr {$x + $gap_wells}]
                } else {
                    set x [expr {$x + $gap_np}]
                }
                lappend edges [list [expr {$x - 0.5}] edge]
            } else {
                set x [expr {$x + $gap_same}]
                lappend edges [list [expr {$x - $gap_same / 2.0}] edge]
            }
        }
        set half [expr {$nf * [pitch_of $l] / 2.0 + 0.57}]
        set xc [grid [expr {$x + $half}]]
        lappend placed [list $name $model $w $l $nf $strips $gate $body $xc]
        set x [expr {$xc + $half}]
        set last_kind $kind
        if {$w > $max_w} {set max_w $w}
    }

    # storage span of a tile: from the read pfet's storage strip to the read nfet's
    array unset storage_span
    foreach entry $placed {
        lassign $entry name model w l nf strips gate body xc
        if {[regexp {^xc(\d+)_mrp$} $name -> k]} {
            set storage_span($k) [list [expr {$xc + 0.22}] 0]
        }
        if {[regexp {^xc(\d+)_mrn$} $name -> k]} {
            lset storage_span($k) 1 [expr {$xc - 0.22}]
        }
    }
}

# ---------------------------------------------------------------- array frame
#
# The array is centred over the cells.  Each storage node reaches its tile
# through one metal4 downlink, which must clear the lanes between columns and
# the bus lane, and the bus lane must pass between tiles.  A tile that can't
# meet that is pushed right in 0.5 um steps.

proc lane_x {column lane} {
    global column_pitch lane_first lane_pitch x_array
    return [expr {$x_array + $column * $column_pitch + $lane_first + $lane * $lane_pitch}]
}

proc downlink_clear {x} {
    global column_pitch x_array
    for {set c -2} {$c <= 2} {incr c} {
        set xc [expr {$x_array + $c * $column_pitch}]
        if {$x > $xc + 7.0 && $x < $xc + 17.5} {return 0}
    }
    return 1
}

set pads {}
for {set k 0} {$k < 12} {incr k} {lappend pads 0.0}
place_all $pads
set x_array [grid [expr {([lindex $storage_span(0) 0] + [lindex $storage_span(11) 1]) / 2.0}]]
set bus_x [lane_x 0 2]

for {set attempt 0} {$attempt < 400} {incr attempt} {
    place_all $pads
    set downlink {}
    set failed -1
    for {set k 0} {$k < 12} {incr k} {
        lassign $storage_span($k) lo hi
        if {$bus_x > $lo - 1.5 && $bus_x < $hi + 1.5} {set failed $k; break}
        set mid [expr {($lo + $hi) / 2.0}]
        set best ""
        for {set step 0} {$step < 40 && $best eq ""} {incr step} {
            foreach sign {1 -1} {
                set xd [grid [expr {$mid + $sign * $step * 0.1}]]
                if {$best eq "" && $xd >= $lo + 0.3 && $xd <= $hi - 0.3 && [downlink_clear $xd]
                        && abs($xd - $bus_x) > 3.0} {
                    set best $xd
                }
            }
        }
        if {$best eq ""} {set failed $k; break}
        lappend downlink $best
    }
    if {$failed < 0} break
    lset pads $failed [expr {[lindex $pads $failed] + 0.5}]
}
if {$failed >= 0} {error "no downlink position for tile $failed"}

# every device cell is made before the top cell is edited
foreach entry $placed {
    lassign $entry name model w l nf
    device_cell $model $w $l $nf
}
set half_mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 15.5 l 15.5 nx 1 ny 1]
set bus_mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 9 l 9 nx 1 ny 1]

load mr_core -silent
box 0 0 0 0

# ---------------------------------------------------------------- draw devices

set group_bars {}
foreach entry $placed {
    lassign $entry name model w l nf strips gate body xc
    lassign [draw_device $model $w $l $nf $strips $gate $xc] x0 x1 y pol
    lappend group_bars [list $x0 $x1 $y $body $pol]
}
join_rings $group_bars

# ---------------------------------------------------------------- channels

set sd_top -2.4
set g_bottom [expr {$max_w + 2.4}]
proc g_row_y {r} {global g_bottom track_pitch; return [expr {$g_bottom + $r * $track_pitch}]}

# shield rows 0 and 2 over the cells, storage tracks on row 1
set shield_lo ""
set shield_hi ""
foreach e $edges {
    lassign $e ex ename
    if {$ename eq "gap_cells_left"} {set shield_lo $ex}
    if {$ename eq "gap_cells_right"} {set shield_hi $ex}
}

# storage nets get their downlink landing as a terminal
for {set k 0} {$k < 12} {incr k} {
    term xc${k}_s [lindex $downlink $k] [sd_row_y 1] landing
}
term bus $bus_x [sd_row_y 3] landing

# each cell's input capacitor sits under its tile, tied up by two metal4
# risers: the top plate to the input track, the bottom plate to vssa
set input_caps {}
foreach entry $placed {
    lassign $entry name model w l nf strips gate body xc
    if {[regexp {^xc(\d+)_mw$} $name -> k]} {
        set x [grid [expr {$xc + 0.82}]]
        set net [lindex $strips 1]
        term $net $x 0 landing
        term vssa [expr {$x + 5.17}] 0 landing
        lappend input_caps [list $net $x]
    }
}

# split terminals by channel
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

# bridges: nets on both channels, at a free device edge outside every storage span
proc in_storage {x} {
    global storage_span
    foreach k [array names storage_span] {
        lassign $storage_span($k) lo hi
        if {$x > $lo - 0.6 && $x < $hi + 0.6} {return 1}
    }
    return 0
}
set free_edges {}
foreach e $edges {
    lassign $e ex ename
    if {$ename ne "gap_cells_left" && $ename ne "gap_cells_right" && ![in_storage $ex]} {
        lappend free_edges [grid $ex]
    }
}

# a free edge past the bus's last terminal ties its lower shield row to vssa
set bus_end 0
foreach t $terms(bus) {if {[lindex $t 0] > $bus_end} {set bus_end [lindex $t 0]}}
set bus_shield_hi ""
foreach ex [lsort -real $free_edges] {
    if {$bus_shield_hi eq "" && $ex > $bus_end + 3.0} {set bus_shield_hi $ex}
}
set free_edges [lsearch -all -inline -not -exact $free_edges $bus_shield_hi]

array set bridge {}
foreach net [lsort $g_nets] {
    if {[lsearch $sd_nets $net] < 0} continue
    set sum 0.0; set n 0
    foreach t $terms($net) {
        if {[lindex $t 2] eq "g"} {set sum [expr {$sum + [lindex $t 0]}]; incr n}
    }
    set target [expr {$sum / $n}]
    set best ""; set best_d 1e9
    foreach ex $free_edges {
        set d [expr {abs($ex - $target)}]
        if {$d < $best_d} {set best $ex; set best_d $d}
    }
    if {$best eq ""} {error "no bridge edge left for $net"}
    set free_edges [lsearch -all -inline -not -exact $free_edges $best]
    set bridge($net) $best
}

# the shield rows tie to vssa at both ends of the cells
lappend terms(vssa) [list $shield_lo 0 tie] [list $shield_hi 0 tie] [list $bus_shield_hi 0 tie]

# interval of a net in one channel
proc span {net channel} {
    global terms bridge
    set xs {}
    foreach t $terms($net) {
        lassign $t x y side
        if {$channel eq "g" && $side eq "g"} {lappend xs $x}
        if {$channel eq "sd" && $side ne "g"} {
            if {$net eq "vssa" && $side eq "sd" && [under_shield $x]} continue
            lappend xs $x
        }
    }
    if {[info exists bridge($net)]} {lappend xs $bridge($net)}
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
proc under_shield {x} {
    global shield_lo shield_hi
    return [expr {$x > $shield_lo + 0.5 && $x < $shield_hi - 0.5}]
}

set sd_plain {}
foreach net $sd_nets {
    if {![string match xc*_s $net] && $net ne "bus"} {lappend sd_plain $net}
}

# The bus has row 3 to itself, between the shield rows 2 and 4, since a read
# line running beside it put 2 fF of that line's edge onto the bus.
array set sd_row {}
array set sd_span {}
set sd_row(bus) 3
set sd_span(bus) [span bus sd]
foreach {net r lo hi} [pack $sd_plain sd 5] {
    set sd_row($net) $r
    set sd_span($net) [list $lo $hi]
}
for {set k 0} {$k < 12} {incr k} {
    set sd_row(xc${k}_s) 1
    set sd_span(xc${k}_s) [span xc${k}_s sd]
}
array set g_row {}
array set g_span {}
foreach {net r lo hi} [pack $g_nets g 0] {
    set g_row($net) $r
    set g_span($net) [list $lo $hi]
}
set sd_rows 0
foreach net [array names sd_row] {if {$sd_row($net) >= $sd_rows} {set sd_rows [expr {$sd_row($net) + 1}]}}
set g_rows 0
foreach net [array names g_row] {if {$g_row($net) >= $g_rows} {set g_rows [expr {$g_row($net) + 1}]}}

# tracks
foreach net [array names sd_row] {
    lassign $sd_span($net) lo hi
    track [sd_row_y $sd_row($net)] $lo $hi
}
foreach net [array names g_row] {
    lassign $g_span($net) lo hi
    track [g_row_y $g_row($net)] $lo $hi
}
foreach r {0 2} {
    hline metal3 [sd_row_y $r] [expr {$shield_lo - 0.2}] [expr {$shield_hi + 0.2}] $track_width
}
hline metal3 [sd_row_y 4] [expr {$shield_lo - 0.2}] [expr {$bus_shield_hi + 0.2}] $track_width

# straps
foreach net [array names terms] {
    foreach t $terms($net) {
        lassign $t x y side
        if {$side eq "g"} {
            set ty [g_row_y $g_row($net)]
            vstrap metal2 $x [expr {$y - 0.16}] [expr {$ty + 0.185}] $strap_width
            via2_at $x $ty
        } elseif {$side eq "sd"} {
            if {$net eq "vssa" && [under_shield $x]} {
                set ty [sd_row_y 0]
            } else {
                set ty [sd_row_y $sd_row($net)]
            }
            vstrap metal2 $x [expr {$y + 0.16}] [expr {$ty - 0.185}] $strap_width
            via2_at $x $ty
        }
    }
}
foreach net [array names bridge] {
    set x $bridge($net)
    set y0 [sd_row_y $sd_row($net)]
    set y1 [g_row_y $g_row($net)]
    vstrap metal2 $x [expr {$y0 - 0.185}] [expr {$y1 + 0.185}] $strap_width
    via2_at $x $y0
    via2_at $x $y1
}
foreach x [list $shield_lo $shield_hi] {
    set y1 [sd_row_y 0]
    set y0 [sd_row_y $sd_row(vssa)]
    vstrap metal2 $x [expr {$y0 - 0.185}] [expr {$y1 + 0.185}] $strap_width
    foreach r [list 0 2 4 $sd_row(vssa)] {via2_at $x [sd_row_y $r]}
}
set y1 [sd_row_y 4]
set y0 [sd_row_y $sd_row(vssa)]
vstrap metal2 $bus_shield_hi [expr {$y0 - 0.185}] [expr {$y1 + 0.185}] $strap_width
via2_at $bus_shield_hi $y1
via2_at $bus_shield_hi $y0

# ---------------------------------------------------------------- join channel and array

set g_top [expr {[g_row_y [expr {$g_rows - 1}]] + 0.2}]
set join_bottom [grid [expr {$g_top + 2.5}]]
set join_top [grid [expr {$join_bottom + 16.2}]]
proc join_y {k} {global join_bottom; return [expr {$join_bottom + 1.5 + 1.2 * $k}]}

set y_array [grid [expr {$join_top + 8.0 + 3 * $row_pitch}]]
proc mim_x {c} {global x_array column_pitch; return [expr {$x_array + $c * $column_pitch}]}
proc mim_y {r} {global y_array row_pitch; return [expr {$y_array + $r * $row_pitch}]}

set plane_lo [expr {[mim_x -3] - 9.0}]
set plane_hi [expr {[mim_x 3] + 16.0}]
foreach xd $downlink {
    if {$xd - 3.0 < $plane_lo} {set plane_lo [expr {$xd - 3.0}]}
    if {$xd + 3.0 > $plane_hi} {set plane_hi [expr {$xd + 3.0}]}
}
set plane_top [expr {[mim_y 3] + 8.2}]

# ground plane over the join channel and the array, bottom plates included
rect metal3 $plane_lo $join_bottom $plane_hi $plane_top

# join tracks, with a grounded metal2 line between each pair
set join_lo [expr {$plane_lo + 1.2}]
set join_hi [expr {$plane_hi - 1.2}]
for {set k 0} {$k <= 12} {incr k} {
    set y [expr {[join_y $k] - 0.6}]
    hline metal2 $y [expr {$plane_lo + 0.4}] [expr {$plane_hi - 0.4}] 0.3
    via2_at [expr {$plane_lo + 0.6}] $y
    via2_at [expr {$plane_hi - 0.6}] $y
}
for {set k 0} {$k < 12} {incr k} {
    hline metal2 [join_y $k] $join_lo $join_hi 0.3
}

# metal4 down to a join track through a hole in the plane
proc join_stack {x k} {
    set y [join_y $k]
    unpaint metal3 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    square metal3 $x $y 0.5
    via2_at $x $y
    via3_at $x $y
}

# positions of the twelve cells: one half at (c, r), the other at (-c, -r)
set halves {}
for {set r 2} {$r >= 1} {incr r -1} {
    for {set c -2} {$c <= 2} {incr c} {lappend halves [list $c $r]}
}
lappend halves {1 0} {2 0}

# dummies round the 5 x 5 grid, top plates tied to their bottom plates
for {set r -3} {$r <= 3} {incr r} {
    for {set c -3} {$c <= 3} {incr c} {
        if {abs($r) < 3 && abs($c) < 3} continue
        set x [grid [mim_x $c]]; set y [grid [mim_y $r]]
        box ${x}um ${y}um ${x}um ${y}um
        getcell $half_mim h child 0 0 parent ${x}um ${y}um
        rect metal4 [expr {$x - 8.66}] [expr {$y - 1.0}] [expr {$x - 6.6}] [expr {$y + 1.0}]
    }
}

# grounded metal4 between the rows, so that no top plate faces another across a row gap
for {set r -3} {$r < 3} {incr r} {
    set y [expr {([mim_y $r] + [mim_y [expr {$r + 1}]]) / 2.0}]
    for {set c -3} {$c <= 3} {incr c} {
        set x [mim_x $c]
        if {abs($c) < 3} {
            set right [expr {[lane_x $c -1] + 0.85}]
        } else {
            set right [expr {$x + 8.5}]
        }
        hline metal4 $y [expr {$x - 8.66}] $right 0.6
        foreach dx {-7.0 0.0 7.0} {via3_at [expr {$x + $dx}] $y}
    }
}

# lanes and their shields, right of each real column
# Lane i carries the half in row i - 2.  Shield i is right of lane i and ends
# just under the stub of lane i + 1, so that every stub reaches its lane on
# clear metal4.  Shield -1, left of lane 0, continues up the column as a
# broken line between the plates and the lanes, so that every lane and every
# plate sees the same ground beside it.  A plate is wide metal4, which needs
# 0.4 um to other metal4, so lane_first keeps shield -1 just over 0.4 um off
# the plate edge and every shield ends 0.4 um short of the stub above it.
for {set c -2} {$c <= 2} {incr c} {
    for {set i -1} {$i < 5} {incr i} {
        set x [expr {[lane_x $c $i] + 0.7}]
        if {$i < 4} {
            set top [expr {[mim_y [expr {$i - 1}]] - 0.6}]
        } else {
            set top [expr {$plane_top - 0.3}]
        }
        vstrap metal4 $x [expr {$join_bottom + 0.2}] $top 0.3
        via3_at $x [expr {$join_bottom + 0.4}] 0.34
    }
    set x [expr {[lane_x $c -1] + 0.7}]
    for {set r -2} {$r <= 2} {incr r} {
        if {$r < 2} {
            set top [expr {[mim_y [expr {$r + 1}]] - 0.6}]
        } else {
            set top [expr {$plane_top - 0.3}]
        }
        vstrap metal4 $x [expr {[mim_y $r] + 0.6}] $top 0.3
    }
}

proc lane {c r bottom} {
    set x [lane_x $c [expr {$r + 2}]]
    set y [mim_y $r]
    vstrap metal4 $x $bottom [expr {$y + 0.2}] 0.4
    return $x
}

for {set k 0} {$k < 12} {incr k} {
    foreach {c r} [lindex $halves $k] break
    foreach {hc hr} [list $c $r [expr {-$c}] [expr {-$r}]] {
        set x [grid [mim_x $hc]]; set y [grid [mim_y $hr]]
        box ${x}um ${y}um ${x}um ${y}um
        getcell $half_mim h child 0 0 parent ${x}um ${y}um
        set lx [lane $hc $hr [expr {$join_bottom + 1.0}]]
        hline metal4 $y [expr {$x + 8.0}] [expr {$lx + 0.2}] 0.4
        join_stack $lx $k
    }

    # downlink with a shield each side
    set xd [lindex $downlink $k]
    set ys [sd_row_y 1]
    vstrap metal4 $xd [expr {$ys - 0.2}] [expr {$join_top - 0.4}] 0.4
    via3_at $xd $ys
    join_stack $xd $k
    foreach side {-0.8 0.8} {
        set xs [expr {$xd + $side}]
        vstrap metal4 $xs [expr {[sd_row_y 0] - 0.2}] [expr {$join_top - 0.4}] 0.3
        via3_at $xs [sd_row_y 0] 0.34
        via3_at $xs [expr {$join_bottom + 0.4}] 0.34
    }
    tag xc${k}_s metal3 $xd $ys
}

# bus capacitor in the centre, its lane down to the bus track
set x [grid [mim_x 0]]; set y [grid [mim_y 0]]
box ${x}um ${y}um ${x}um ${y}um
getcell $bus_mim h child 0 0 parent ${x}um ${y}um
set yb [sd_row_y $sd_row(bus)]
vstrap metal4 $bus_x [expr {$yb - 0.2}] [expr {$y + 0.2}] 0.4
hline metal4 $y [expr {$x + 4.8}] [expr {$bus_x + 0.2}] 0.4
via3_at $bus_x $yb

# input capacitors
set y_caps [expr {[sd_row_y [expr {$sd_rows - 1}]] - 6.5}]
foreach item $input_caps {
    lassign $item net x
    box ${x}um ${y_caps}um ${x}um ${y_caps}um
    getcell $bus_mim child 0 0 parent ${x}um [grid $y_caps]um
    set yt [sd_row_y $sd_row($net)]
    vstrap metal4 $x $y_caps [expr {$yt + 0.2}] 0.4
    via3_at $x $yt
    set xs [expr {$x + 5.17}]
    set yv [sd_row_y $sd_row(vssa)]
    vstrap metal4 $xs $y_caps [expr {$yv + 0.2}] 0.48
    via3_at $xs $yv
}

# ---------------------------------------------------------------- ports

set ports {vdda vssa bus vbuf ib pd wr_in pre_in vref_lo vref_hi}
for {set k 0} {$k < 10} {incr k} {lappend ports in$k}
for {set k 0} {$k < 12} {incr k} {lappend ports rd_in$k}
foreach net $ports {
    if {[info exists sd_row($net)]} {
        set x [lindex $sd_span($net) 0]
        tag $net metal3 $x [sd_row_y $sd_row($net)]
    } elseif {[info exists g_row($net)]} {
        set x [lindex $g_span($net) 0]
        tag $net metal3 $x [g_row_y $g_row($net)]
    } else {
        error "port $net has no track"
    }
}

# ---------------------------------------------------------------- output

select top cell
set bounds [box values]
puts "mr_core: [llength $placed] devices, pads $pads"
puts "mr_core: array at $x_array, join channel $join_bottom to $join_top, plane $plane_lo to $plane_hi"
puts "mr_core bounds (internal units): $bounds"
file mkdir $out_folder
gds write $out_folder/mr_core.gds
quit -noprompt
