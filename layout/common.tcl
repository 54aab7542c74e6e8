# Drawing procedures shared by the layout scripts: rectangles on a 5 nm grid,
# labels, vias and one generated cell for each distinct kit device.
# Sourced by layout/mr_*.tcl; draws nothing by itself.

proc grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    set x0 [grid $x0]; set y0 [grid $y0]; set x1 [grid $x1]; set y1 [grid $y1]
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc unpaint {layer x0 y0 x1 y1} {
    set x0 [grid $x0]; set y0 [grid $y0]; set x1 [grid $x1]; set y1 [grid $y1]
    box ${x0}um ${y0}um ${x1}um ${y1}um
    erase $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc tag {text layer x y} {
    set x [grid $x]; set y [grid $y]
    box ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
}

# via1 with its metal1 landing stretched along y
proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

# via1 on a horizontal metal1 bar: the landing is stretched along x
proc via1_bar {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.26
}

proc via2_at {x y} {
    square via2 $x $y 0.28
}

proc via3_at {x y {pad 0}} {
    if {$pad > 0} {square metal4 $x $y $pad}
    square via3 $x $y 0.32
}

proc vstrap {layer x y0 y1 width} {
    set h [expr {$width / 2.0}]
    if {$y0 > $y1} {set t $y0; set y0 $y1; set y1 $t}
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

proc hline {layer y x0 x1 width} {
    set h [expr {$width / 2.0}]
    if {$x0 > $x1} {set t $x0; set x0 $x1; set x1 $t}
    rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

# One generated cell for each distinct device.  The generator can give two
# parameter sets one cell name (nfet_01v8 w 4.0 l 0.5 nf 1 and w 8.0 l 0.5
# nf 2 did), and the second then replaces the first, so a name that comes back
# for another device stops the script.
array set made {}
array set made_for {}
proc device_cell {model w l nf} {
    global made made_for
    set w [format %g $w]
    set l [format %g $l]
    set key "$model $w $l $nf"
    if {![info exists made($key)]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf m 1 guard 1 viagb 100]
        if {[info exists made_for($cell)]} {
            error "generated cell $cell stands for both $made_for($cell) and $key"
        }
        set made($key) $cell
        set made_for($cell) $key
    }
    return $made($key)
}

# A drawn device table must follow its block's netlist, so stop on any
# difference.  Table rows: name model W L fingers drain gate source body.
proc check_devices {path table} {
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    array set drawn {}
    foreach {name model w l nf d g s b} $table {
        set drawn(X$name) [list sky130_fd_pr__$model $w $l $d $g $s $b]
    }
    set found {}
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s.*\yL=(\S+).*\yW=(\S+)} $line -> name d g s b model l w]} continue
        set name [string toupper $name]
        lappend found $name
        if {![info exists drawn($name)]} {error "$path: $name is not in the device table"}
        lassign $drawn($name) tmodel tw tl td tg ts tb
        foreach key {m mult} {
            if {[regexp -nocase "\\y$key=(\\S+)" $line -> count] && $count != 1} {
                error "$path: $name has $key=$count, the table draws one device"
            }
        }
        if {$tmodel ne $model || $tw != $w || $tl != $l || "$td $tg $ts $tb" ne "$d $g $s $b"} {
            error "$path: $name is $model W=$w L=$l ($d $g $s $b), the table has $tmodel W=$tw L=$tl ($td $tg $ts $tb)"
        }
    }
    foreach name [array names drawn] {
        if {[lsearch $found $name] < 0} {error "$path: the device table has $name, the netlist has not"}
    }
}

# ---------------------------------------------------------------- device rows
#
# Each layout is a row of generated devices standing on y = 0 (diffusion from
# 0 to W), with metal2 straps from their strips and gates to metal3 tracks.

proc polarity {model} {
    if {[string match pfet* $model]} {return p}
    return n
}

proc pitch_of {l} {return [expr {$l + 0.29}]}

# alternate source and drain along the fingers
proc fingers {nf d s} {
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$i % 2 ? $d : $s}]
    }
    return $strips
}

# terminals: net -> list of {x y side}; side is sd (down), g (up), landing or tie
array set terms {}
proc term {net x y side} {
    global terms
    lappend terms($net) [list $x $y $side]
}

# vertical offsets from the diffusion bottom, n and p generators
proc gate_via_y {model w} {
    if {[polarity $model] eq "p"} {return [expr {$w + 0.205 + 0.13}]}
    return [expr {$w + 0.16 + 0.13}]
}
proc ring_bar_y {model} {
    if {[polarity $model] eq "p"} {return -0.83}
    return -0.785
}

# One generated device at xc: a via on every strip, one gate bar with its via,
# and the terminals.  Returns its guard ring's bar.  The generator's bottom
# gate contact of a gate shorter than pad_below is under the metal1 minimum
# area, so its pad is lengthened downwards.
proc draw_device {model w l nf strips gate xc {pad_below 0.3}} {
    set yc [grid [expr {$w / 2.0}]]
    box ${xc}um ${yc}um ${xc}um ${yc}um
    getcell [device_cell $model $w $l $nf] child 0 0 parent ${xc}um ${yc}um
    set pitch [pitch_of $l]

    for {set i 0} {$i <= $nf} {incr i} {
        set sx [grid [expr {$xc + ($i - $nf / 2.0) * $pitch}]]
        via1_at $sx 0.16
        term [lindex $strips $i] $sx 0.16 sd
    }

    if {$l < $pad_below} {
        if {[polarity $model] eq "p"} {set pb -0.505; set pt -0.205} else {set pb -0.46; set pt -0.16}
        for {set j 0} {$j < $nf} {incr j} {
            set gx [expr {$xc + ($j + 0.5 - $nf / 2.0) * $pitch}]
            rect metal1 [expr {$gx - 0.145}] $pb [expr {$gx + 0.145}] $pt
        }
    }

    set gy [gate_via_y $model $w]
    set g0 [grid [expr {$xc + (0.5 - $nf / 2.0) * $pitch}]]
    if {$nf > 1} {
        set g1 [grid [expr {$xc + ($nf - 0.5 - $nf / 2.0) * $pitch}]]
        rect metal1 [expr {$g0 - 0.16}] [expr {$gy - 0.13}] [expr {$g1 + 0.16}] [expr {$gy + 0.1}]
    }
    via1_bar $g0 $gy
    term $gate $g0 $gy g

    set half [expr {$nf * $pitch / 2.0 + 0.57}]
    return [list [expr {$xc - $half + 0.03}] [expr {$xc + $half - 0.03}] [ring_bar_y $model] [polarity $model]]
}

# Guard rings: the ring bars of neighbours of one kind are joined, and each
# group gets one via at its left end, clear of the strips.  A bar is
# {x0 x1 y body polarity}.
proc join_rings {bars} {
    set previous ""
    foreach bar $bars {
        lassign $bar x0 x1 y body pol
        set joined 0
        if {$previous ne ""} {
            lassign $previous px0 px1 py pbody ppol
            if {$pbody eq $body && $ppol eq $pol && $x0 - $px1 < 0.6} {
                rect metal1 [expr {$px1 - 0.1}] [expr {$y - 0.115}] [expr {$x0 + 0.1}] [expr {$y + 0.115}]
                set joined 1
            }
        }
        if {!$joined} {
            set bx [grid [expr {$x0 + 0.07}]]
            via1_bar $bx $y
            term $body $bx $y sd
        }
        set previous $bar
    }
}

# ---------------------------------------------------------------- channels

proc sd_row_y {r} {global sd_top track_pitch; return [expr {$sd_top - $r * $track_pitch}]}

# a track is at least 0.8 um long, for the metal3 minimum area
proc track {y lo hi} {
    global track_width
    if {$hi - $lo < 0.4} {set lo [expr {($lo + $hi) / 2.0 - 0.2}]; set hi [expr {$lo + 0.4}]}
    hline metal3 $y [expr {$lo - 0.2}] [expr {$hi + 0.2}] $track_width
}

# Left-edge packing of one channel's nets into rows, from row first up, with
# the block's own span (net channel) giving each net's interval.
proc pack {nets channel {first 0}} {
    set items {}
    foreach net $nets {
        lassign [span $net $channel] lo hi
        lappend items [list $net $lo $hi]
    }
    set items [lsort -real -index 1 $items]
    set ends {}
    set result {}
    foreach item $items {
        lassign $item net lo hi
        set r 0
        while {$r < [llength $ends] && [lindex $ends $r] > $lo - 1.2} {incr r}
        if {$r == [llength $ends]} {lappend ends $hi} else {lset ends $r $hi}
        lappend result $net [expr {$r + $first}] $lo $hi
    }
    return $result
}
