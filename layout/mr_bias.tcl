# mr_bias layout from the PDK's device generators; run by make from the project root

source [file join [file dirname [info script]] common.tcl]

set out_folder build/layout
set netlist build/xschem/mr_bias.spice
file delete $out_folder/mr_bias.gds

# device list, as in the netlist
# name model W L fingers drain gate source body
set devices {
    M1    nfet_01v8  2     2     1  vn       vn    vssa  vssa
    M2_1  nfet_01v8  2     2     1  vbp      vn    vr    vssa
    M2_2  nfet_01v8  2     2     1  vbp      vn    vr    vssa
    M2_3  nfet_01v8  2     2     1  vbp      vn    vr    vssa
    M2_4  nfet_01v8  2     2     1  vbp      vn    vr    vssa
    M3_1  pfet_01v8  2     2     1  vn       vbp   vdda  vdda
    M3_2  pfet_01v8  2     2     1  vn       vbp   vdda  vdda
    M4_1  pfet_01v8  2     2     1  vbp      vbp   vdda  vdda
    M4_2  pfet_01v8  2     2     1  vbp      vbp   vdda  vdda
    M5_1  nfet_01v8  2     2     1  ib_buf   vn    vssa  vssa
    M5_2  nfet_01v8  2     2     1  ib_buf   vn    vssa  vssa
    M6_1  nfet_01v8  2     2     1  ib_comp  vn    vssa  vssa
    M6_2  nfet_01v8  2     2     1  ib_comp  vn    vssa  vssa
    M7_1  nfet_01v8  2     2     1  ib_ramp  vn    vssa  vssa
    M7_2  nfet_01v8  2     2     1  ib_ramp  vn    vssa  vssa
    M8    nfet_01v8  0.42  1     1  vbp      kick  vssa  vssa
    M9    pfet_01v8  0.42  6     1  kick     pd    vdda  vdda
    M10   nfet_01v8  2     1     1  kick     vn    vssa  vssa
    M11   nfet_01v8  0.42  0.15  1  kick     pd    vssa  vssa
    M12   pfet_01v8  0.84  0.15  1  pd_b     pd    vdda  vdda
    M13   nfet_01v8  0.42  0.15  1  pd_b     pd    vssa  vssa
    M14   pfet_01v8  1     0.15  1  vbp      pd_b  vdda  vdda
    M15   nfet_01v8  1     0.15  1  vn       pd    vssa  vssa
}
check_devices $netlist $devices

# the resistor: res_high_po_0p69 between vr and vssa, body on vssa
set res_l 36.5
set file [open $netlist]
set text [string map {"\n+" " "} [read $file]]
close $file
set resistors [regexp -all -inline -line -nocase {^xr\S*\s.*$} $text]
if {[llength $resistors] != 1} {error "$netlist: [llength $resistors] resistors, the layout draws one"}
set line [lindex $resistors 0]
if {![regexp -nocase {^XR1\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_high_po_0p69\s.*\yL=(\S+)} $line -> r0 r1 rb rl]
        || [lsort "$r0 $r1"] ne {vr vssa} || $rb ne "vssa" || $rl != $res_l} {
    error "$netlist: R1 is '$line', the layout draws res_high_po_0p69 L=$res_l from vr to vssa"
}
foreach key {m mult} {
    if {[regexp -nocase "\\y$key=(\\S+)" $line -> count] && $count != 1} {
        error "$netlist: R1 has $key=$count, the layout draws one"
    }
}

array set device {}
foreach {name model w l nf d g s b} $devices {
    set device($name) [list $model $w $l $d $g $s $b]
}

# ---------------------------------------------------------------- device row

# Each entry is one generated cell standing on y = 0:
#   name model w l strips gate body
# with the net of each diffusion strip, left to right.
set row {}
proc add {name model w l strips gate body} {
    global row
    lappend row [list $name $model $w $l $strips $gate $body]
}

# one device in one cell
proc add_device {name} {
    global device
    lassign $device($name) model w l d g s b
    add $name $model $w $l [list $s $d] $g $b
}

# Matched devices are unit devices of one size, laid out in a common-centroid
# order with a dummy at each end (D) tied to the body.
proc add_array {order model unit_w l rail} {
    global device
    foreach item $order {
        if {$item eq "D"} {
            add dummy_[llength $::row] $model $unit_w $l [list $rail $rail] $rail $rail
            continue
        }
        lassign $device($item) dmodel w dl d g s b
        if {$dmodel ne $model || $w != $unit_w || $dl != $l} {
            error "$item is not a $model unit of W=$unit_w L=$l"
        }
        add $item $model $unit_w $l [list $s $d] $g $b
    }
}

# start-up and power-down switches
foreach name {M15 M10 M8 M11 M13} {add_device $name}

# pair and output sinks: M1 in the centre, M2 round it, the sinks outside
add_array {D M5_1 M6_1 M7_1 M2_1 M2_2 M1 M2_3 M2_4 M7_2 M6_2 M5_2 D} nfet_01v8 2 2 vssa

# pmos mirror, A B B A
add_array {D M3_1 M4_1 M4_2 M3_2 D} pfet_01v8 2 2 vdda

foreach name {M14 M12 M9} {add_device $name}

# every device of the table drawn exactly once
foreach name [array names device] {
    set count [llength [lsearch -all -index 0 $row $name]]
    if {$count != 1} {error "$name is drawn $count times"}
}

# ---------------------------------------------------------------- placement

set gap_same 0.45
set gap_np 1.0

# Edges are the free x positions between cells, for the channel bridges.
set x 0.0
set last_kind ""
set placed {}
set edges {}
set max_w 0
foreach entry $row {
    lassign $entry name model w l strips gate body
    set kind "[polarity $model]:$body"
    if {$last_kind ne ""} {
        if {$kind ne $last_kind} {
            set x [expr {$x + $gap_np}]
            lappend edges [expr {$x - 0.5}]
        } else {
            set x [expr {$x + $gap_same}]
            lappend edges [expr {$x - $gap_same / 2.0}]
        }
    }
    set half [expr {[pitch_of $l] / 2.0 + 0.57}]
    set xc [grid [expr {$x + $half}]]
    lappend placed [list $name $model $w $l $strips $gate $body $xc]
    set x [expr {$xc + $half}]
    set last_kind $kind
    if {$w > $max_w} {set max_w $w}
}

# every device cell is made before the top cell is edited
foreach entry $placed {
    lassign $entry name model w l
    device_cell $model $w $l 1
}
set res_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
    w 0.69 l $res_l m 1 nx 1 snake 0 guard 1]

load mr_bias -silent
box 0 0 0 0

# ---------------------------------------------------------------- draw devices

set group_bars {}
foreach entry $placed {
    lassign $entry name model w l strips gate body xc
    set yc [grid [expr {$w / 2.0}]]
    box ${xc}um ${yc}um ${xc}um ${yc}um
    getcell [device_cell $model $w $l 1] child 0 0 parent ${xc}um ${yc}um
    set pitch [pitch_of $l]
    set gy [gate_via_y $model $w]

    # The generator's bottom gate contact of a short gate is under the metal1
    # minimum area, so its pad is lengthened downwards.
    if {$l < 0.3} {
        if {[polarity $model] eq "p"} {set pb -0.505; set pt -0.205} else {set pb -0.46; set pt -0.16}
        rect metal1 [expr {$xc - 0.145}] $pb [expr {$xc + 0.145}] $pt
    }

    if {[string match dummy_* $name]} {
        # dummy: the top gate pad joined to the right strip
        set sx [expr {$xc + $pitch / 2.0}]
        rect metal1 [expr {$xc + $l / 2.0 - 0.1}] [expr {$gy - 0.13}] [expr {$sx + 0.115}] [expr {$gy + 0.1}]
        rect metal1 [expr {$sx - 0.115}] [expr {$w - 0.1}] [expr {$sx + 0.115}] [expr {$gy + 0.1}]
    } else {
        via1_bar $xc $gy
        term $gate $xc $gy g
    }

    # diffusion strips, each with a via near its bottom
    foreach i {0 1} {
        set sx [grid [expr {$xc + ($i - 0.5) * $pitch}]]
        via1_at $sx 0.16
        term [lindex $strips $i] $sx 0.16 sd
    }

    set half [expr {$pitch / 2.0 + 0.57}]
    lappend group_bars [list [expr {$xc - $half + 0.03}] [expr {$xc + $half - 0.03}] [ring_bar_y $model] $body [polarity $model]]
}

join_rings $group_bars

# ---------------------------------------------------------------- channels

# Source and drain nets run on metal3 tracks below the row, gates on tracks
# above it, each reached by metal2 straps.  A net on both channels is bridged
# by one strap at a free edge between cells.
set track_pitch 0.8
set track_width 0.4
set strap_width 0.28
set sd_top -2.4
set g_bottom [expr {$max_w + 2.4}]
proc g_row_y {r} {global g_bottom track_pitch; return [expr {$g_bottom + $r * $track_pitch}]}

set sd_nets {}
set g_nets {}
foreach net [array names terms] {
    foreach t $terms($net) {
        if {[lindex $t 2] eq "g"} {
            if {[lsearch $g_nets $net] < 0} {lappend g_nets $net}
        } elseif {[lsearch $sd_nets $net] < 0} {
            lappend sd_nets $net
        }
    }
}

# bridge at the free edge nearest the mean of the net's gates
array set bridge {}
foreach net [lsort $g_nets] {
    if {[lsearch $sd_nets $net] < 0} continue
    set sum 0.0; set n 0
    foreach t $terms($net) {
        if {[lindex $t 2] eq "g"} {set sum [expr {$sum + [lindex $t 0]}]; incr n}
    }
    set target [expr {$sum / $n}]
    set best ""; set best_d 1e9
    foreach ex $edges {
        set d [expr {abs($ex - $target)}]
        if {$d < $best_d} {set best $ex; set best_d $d}
    }
    if {$best eq ""} {error "no bridge edge left for $net"}
    set edges [lsearch -all -inline -not -exact $edges $best]
    set bridge($net) [grid $best]
}

# interval of a net in one channel
proc span {net channel} {
    global terms bridge
    set xs {}
    foreach t $terms($net) {
        if {($channel eq "g") == ([lindex $t 2] eq "g")} {lappend xs [lindex $t 0]}
    }
    if {[info exists bridge($net)]} {lappend xs $bridge($net)}
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

array set sd_row {}
array set g_row {}
set sd_rows 0
foreach {net r lo hi} [pack $sd_nets sd] {
    set sd_row($net) $r
    track [sd_row_y $r] $lo $hi
    tag $net metal3 $lo [sd_row_y $r]
    if {$r >= $sd_rows} {set sd_rows [expr {$r + 1}]}
}
foreach {net r lo hi} [pack $g_nets g] {
    set g_row($net) $r
    track [g_row_y $r] $lo $hi
    if {![info exists sd_row($net)]} {tag $net metal3 $lo [g_row_y $r]}
}

# straps
foreach net [array names terms] {
    foreach t $terms($net) {
        lassign $t x y side
        if {$side eq "g"} {
            set ty [g_row_y $g_row($net)]
            vstrap metal2 $x [expr {$y - 0.16}] [expr {$ty + 0.185}] $strap_width
        } else {
            set ty [sd_row_y $sd_row($net)]
            vstrap metal2 $x [expr {$y + 0.16}] [expr {$ty - 0.185}] $strap_width
        }
        via2_at $x $ty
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

# ---------------------------------------------------------------- resistor

# R1 lies on its side under the tracks, its vr end under the innermost source
# strip of M2.  Each end reaches its net by extending a strip's strap down.
set x_vr ""
foreach entry $placed {
    lassign $entry name model w l strips gate body xc
    if {$name eq "M1"} {set x_m1 $xc}
}
foreach t $terms(vr) {
    set x [lindex $t 0]
    if {$x_vr eq "" || abs($x - $x_m1) < abs($x_vr - $x_m1)} {set x_vr $x}
}
# the generated end contacts are centred 1 um past each end of the body
set res_end [expr {$res_l / 2.0 + 1.0}]
set y_res [grid [expr {[sd_row_y [expr {$sd_rows - 1}]] - 2.0}]]
set x_row_mid [expr {[lindex [lindex $placed 0] 7] / 2.0 + [lindex [lindex $placed end] 7] / 2.0}]
if {$x_vr < $x_row_mid} {set x_ss [expr {$x_vr + 2 * $res_end}]} else {set x_ss [expr {$x_vr - 2 * $res_end}]}
set x_res [grid [expr {($x_vr + $x_ss) / 2.0}]]
box ${x_res}um ${y_res}um ${x_res}um ${y_res}um
getcell $res_cell 90 child 0 0 parent ${x_res}um ${y_res}um

proc res_tie {net x_end} {
    global terms sd_row y_res strap_width
    set best ""
    foreach t $terms($net) {
        set x [lindex $t 0]
        if {[lindex $t 2] ne "g" && ($best eq "" || abs($x - $x_end) < abs($best - $x_end))} {set best $x}
    }
    via1_bar $x_end $y_res
    square metal2 $x_end $y_res 0.46
    vstrap metal2 $best [expr {$y_res - 0.14}] [sd_row_y $sd_row($net)] $strap_width
    if {abs($best - $x_end) > 0.01} {hline metal2 $y_res $x_end $best $strap_width}
}
res_tie vr $x_vr
res_tie vssa $x_ss

# ---------------------------------------------------------------- output

foreach port {pd ib_buf ib_comp ib_ramp vdda vssa} {
    if {![info exists sd_row($port)] && ![info exists g_row($port)]} {error "port $port has no track"}
}

select top cell
set bounds [box values]
puts "mr_bias: [llength $placed] cells, bounds (internal units) $bounds"
file mkdir $out_folder
gds write $out_folder/mr_bias.gds
quit -noprompt
