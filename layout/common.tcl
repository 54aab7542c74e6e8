# Drawing helpers shared by the layout scripts: rectangles on a 5 nm grid,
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

# one generated cell for each distinct device
array set made {}
proc device_cell {model w l nf} {
    global made
    set key "$model $w $l $nf"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf m 1 guard 1 viagb 100]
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
