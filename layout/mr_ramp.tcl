# mr_ramp layout from the PDK's device generators; run by make from the project root

source [file join [file dirname [info script]] common.tcl]

set out_folder build/layout
set netlist build/xschem/mr_ramp.spice
file delete $out_folder/mr_ramp.gds

# ---------------------------------------------------------------- device table

# name model W L fingers drain gate source body
set devices {
    MPI1   pfet_01v8      1     0.5  1  pdb    pd     vdda   vdda
    MNI1   nfet_01v8      0.5   0.5  1  pdb    pd     vssa   vssa
    MPI2   pfet_01v8      2     0.15 1  gob    go     vdda   vdda
    MNI2   nfet_01v8      1     0.15 1  gob    go     vssa   vssa
    MPI3   pfet_01v8      0.5   1    1  gobb   gob    vdda   vdda
    MNI3   nfet_01v8      0.5   0.5  1  gobb   gob    vssa   vssa
    MPB    pfet_01v8      8     1    1  ib     ib     vdda   vdda
    MPBU   pfet_01v8      0.5   0.15 1  ib     pdb    vdda   vdda
    MPT    pfet_01v8      3.2   1    1  vnb    ib     vdda   vdda
    MNB    nfet_01v8      2     1    1  vnb    vnb    vssa   vssa
    MNBD   nfet_01v8      0.5   0.15 1  vnb    pd     vssa   vssa
    MNT1   nfet_01v8      1     1    1  vs1    vnb    vssa   vssa
    MNT2   nfet_01v8      1     1    1  vs2    vnb    vssa   vssa
    MN1    nfet_01v8      4     1    1  x1     vr     vs1    vssa
    MN2    nfet_01v8      4     1    1  vi_o   vref_hi vs2   vssa
    MP3    pfet_01v8      2     1    1  x1     x1     vdda   vdda
    MP4    pfet_01v8      2     1    1  vi_o   x1     vdda   vdda
    MPOU   pfet_01v8      0.5   0.15 1  vi_o   pdb    vdda   vdda
    MP     pfet_01v8_lvt  4     4    1  vr     vi_g   sp     vdda
    MC     pfet_01v8_lvt  4     4    1  vn     vi_g   sc     vdda
    MCK    pfet_01v8_lvt  2     4    1  vcn    vi_g   sck    vdda
    MNVD   nfet_01v8      0.5   0.15 1  vn     pd     vssa   vssa
    MPD    pfet_01v8_lvt  350   4    14 vp     vp     vdda   vdda
    MPVU   pfet_01v8      0.5   0.15 1  vp     pdb    vdda   vdda
    MPO    pfet_01v8_lvt  14    4    2  vk0    vp     vdda   vdda
    MPC    pfet_01v8_lvt  2     2    1  vk     vc     vk0    vdda
    MPCB   pfet_01v8      4     1    1  vc     vc     vdda   vdda
    MNCB   nfet_01v8      8     1    1  vc     vn     vssa   vssa
    MPCU   pfet_01v8      0.5   0.15 1  vc     pdb    vdda   vdda
    MPSO   pfet_01v8      1     0.15 1  ramp   gob    vk     vdda
    MPSD   pfet_01v8      1     0.15 1  vssa   dump   vk     vdda
    MRS    nfet_01v8      4     0.15 1  ramp   spin   vref_lo vssa
    MRSD   nfet_01v8      2     0.15 1  ramp   gobb   ramp   vssa
    MKH    nfet_01v8      1     0.15 1  vref_lo spin  kb     vssa
    MKL    nfet_01v8      1     0.15 1  kb     gobb   vssa   vssa
    MRC    nfet_01v8      4     0.15 1  ramp   scopy  copy   vssa
    MKC    nfet_01v8      1     0.15 1  kb     scopy  copy   vssa
    MS0    nfet_01v8_lvt  1     0.15 1  vq     t0     d0     vssa
    MS1    nfet_01v8_lvt  1     0.15 1  vq     t1     d1     vssa
    MS2    nfet_01v8_lvt  1     0.15 1  vq     t2     d2     vssa
    MS3    nfet_01v8_lvt  1     0.15 1  vq     t3     d3     vssa
    MS4    nfet_01v8_lvt  1     0.15 1  vq     t4     d4     vssa
    MS5    nfet_01v8_lvt  1     0.15 1  vq     t5     d5     vssa
    MS6    nfet_01v8_lvt  2     0.15 1  vq     t6     d6     vssa
    MS7    nfet_01v8_lvt  4     0.15 1  vq     t7     d7     vssa
    MU2    nfet_01v8      4     1    1  d2     vn     vssa   vssa
    MU1    nfet_01v8      2     1    1  d1     vn     vssa   vssa
    MU0    nfet_01v8      1     1    1  d0     vn     vssa   vssa
    MNK    nfet_01v8_lvt  40    2    5  vp     vcn    vq     vssa
    MNKB   nfet_01v8_lvt  3.4   2    1  vcn    vcn    vkb    vssa
    MNKD   nfet_01v8      0.5   0.15 1  vcn    pd     vssa   vssa
    MPN1   pfet_01v8      1     0.15 1  dump   gob    vdda   vdda
    MPN2   pfet_01v8      1     0.15 1  dump   pdb    vdda   vdda
    MNN1   nfet_01v8      1     0.15 1  dump   gob    dn     vssa
    MNN2   nfet_01v8      1     0.15 1  dn     pdb    vssa   vssa
    MCT    pfet_01v8      4     1    1  ct     ib     vdda   vdda
    MCA    pfet_01v8      8     1    1  n1     vref_lo ct    ct
    MCB    pfet_01v8      8     1    1  ca     cfb    ct     ct
    MCM1   nfet_01v8      4     0.5  1  ca     ca     vssa   vssa
    MCM2   nfet_01v8      4     0.5  1  n1     ca     vssa   vssa
    MCO    nfet_01v8      16    0.5  2  copy   n1     vssa   vssa
    MCL    pfet_01v8      8     1    1  copy   ib     vdda   vdda
    MCD1   nfet_01v8      0.5   0.5  1  n1     pd     vssa   vssa
    MCD2   nfet_01v8      0.5   0.5  1  copy   pd     vssa   vssa
    MLA1   pfet_01v8      0.5   0.5  1  xc     pre    vdda   vdda
    MLA2   pfet_01v8      0.5   0.5  1  xc     pdb    vdda   vdda
    MLA3   nfet_01v8      1     0.5  1  xc     pre    xn     vssa
    MLA4   nfet_01v8      1     0.5  1  xn     pdb    vssa   vssa
    MLI1   pfet_01v8      1     0.5  1  yc     xc     vdda   vdda
    MLI2   nfet_01v8      0.5   0.5  1  yc     xc     vssa   vssa
    MLI3   pfet_01v8      1     0.5  1  xd     yc     vdda   vdda
    MLI4   nfet_01v8      0.5   0.5  1  xd     yc     vssa   vssa
    MLC1   pfet_01v8      0.42  1    1  sc1    go     vdda   vdda
    MLC2   pfet_01v8      0.42  1    1  scopy  xd     sc1    vdda
    MLC3   nfet_01v8      0.5   0.15 1  scopy  go     vssa   vssa
    MLC4   nfet_01v8      0.5   0.5  1  scopy  xd     vssa   vssa
    MLP1   pfet_01v8      0.42  1    1  sp1    go     vdda   vdda
    MLP2   pfet_01v8      0.42  1    1  spin   yc     sp1    vdda
    MLP3   nfet_01v8      1     0.15 1  spin   go     vssa   vssa
    MLP4   nfet_01v8      1     0.15 1  spin   yc     vssa   vssa
}

# trim DAC and mirror units of 8/1 on vn, and the cascode bias diodes
set unit_groups {MND 15 vn MNF 28 vq MU7_ 16 d7 MU6_ 8 d6 MU5_ 4 d5 MU4_ 2 d4 MU3_ 1 d3}
foreach {prefix count drain} $unit_groups {
    for {set k 1} {$k <= $count} {incr k} {
        lappend devices $prefix$k nfet_01v8 8 1 1 $drain vn vssa vssa
    }
}
for {set k 1} {$k <= 4} {incr k} {
    lappend devices MNKB$k nfet_01v8 8 1 1 vkb vkb vssa vssa
}

check_devices $netlist $devices

array set device {}
foreach {name model w l nf d g s b} $devices {
    set device($name) [list $model $w $l $nf $d $g $s $b]
}

# ---------------------------------------------------------------- passive table

# Long resistors are series segments in the schematic too (XR1 to XR8 from
# vssa to vr), one generator cell each, with its segments side by side.
# name  first second  W     L      segments
set resistors {
    XR    vssa  vr    0.69  58.01  8
    XRD   vs2   vs1   0.35  58.01  9
    XRSP  sp    vdda  0.69  52     1
    XRSC  sc    vdda  0.69  52     1
    XRSK  sck   vdda  0.69  51.15  4
    XRCZ  copy  cz    0.69  41     1
}

# MIM capacitors: name top bottom W L
set unit_cap 7.43
set capacitors {
    XCC   vi_o  vdda  15.8  15.8
    XCCC  n1    cz    17    17
}
for {set k 1} {$k <= 31} {incr k} {lappend capacitors XCR$k ramp vssa $unit_cap $unit_cap}
for {set k 1} {$k <= 4} {incr k} {lappend capacitors XCK$k ramp kb $unit_cap $unit_cap}

# metal1 strap between the copy and its feedback gate
set strap {RCF cfb copy 0.5 1}

# The netlist's resistors and capacitors must be the drawn ones.
proc check_passives {path resistors capacitors strap} {
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    array set drawn {}
    array set chain {}
    foreach {name a b w l n} $resistors {
        if {$n == 1} {
            set drawn($name) [list res_high_po $a $b $w $l]
            continue
        }
        for {set k 1} {$k <= $n} {incr k} {
            set first [expr {$k == 1 ? $a : "$name:$k"}]
            set second [expr {$k == $n ? $b : "$name:[expr {$k + 1}]"}]
            set drawn($name$k) [list res_high_po $first $second $w $l]
        }
    }
    foreach {name a b w l} $capacitors {set drawn($name) [list cap_mim_m3_1 $a $b $w $l]}
    lassign $strap name a b w l
    set drawn($name) [list res_generic_m1 $a $b $w $l]
    set found {}
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^([xr]\S+)\s+(\S+)\s+(\S+)\s.*sky130_fd_pr__(res_high_po|cap_mim_m3_1|res_generic_m1)\s.*\yW=(\S+)\s+L=(\S+)} $line -> name a b model w l]} continue
        set name [string toupper $name]
        lappend found $name
        if {![info exists drawn($name)]} {error "$path: $name is not drawn"}
        lassign $drawn($name) tmodel ta tb tw tl

        # inner nets of a chain: the net after segment k is the one before k + 1
        foreach end {a b} {
            set t [set t$end]
            if {[string match *:* $t]} {
                if {[info exists chain($t)] && $chain($t) ne [set $end]} {
                    error "$path: $name breaks the chain of [lindex [split $t :] 0] at $t"
                }
                set chain($t) [set $end]
                set t$end [set $end]
            }
        }
        if {$tmodel ne $model || $tw != $w || $tl != $l || "$ta $tb" ne "$a $b"} {
            error "$path: $name is $model W=$w L=$l ($a $b), the layout has $tmodel W=$tw L=$tl ($ta $tb)"
        }
        if {[regexp -nocase {\y(m|mult|MF)=(\S+)} $line -> key count] && $count != 1} {
            error "$path: $name has $key=$count"
        }
    }
    foreach name [array names drawn] {
        if {[lsearch $found $name] < 0} {error "$path: the layout draws $name, the netlist has not"}
    }
}
check_passives $netlist $resistors $capacitors $strap

# ---------------------------------------------------------------- device row
#
# One row of generated devices on y = 0, a source/drain channel of metal3
# tracks below it and a gate channel above, as in mr_core.  Resistors and
# capacitors stand in a band under the source/drain channel and reach their
# tracks on metal4.

set track_pitch 0.8
set track_width 0.4
set strap_width 0.28

set row {}
proc add {name model w l nf strips gate body} {
    global row
    lappend row [list $name $model $w $l $nf $strips $gate $body]
}

# whole numbers without a decimal point, as the table writes them
proc number {value} {
    if {$value == round($value)} {return [expr {int(round($value))}]}
    return [expr {round($value * 1000.0) / 1000.0}]
}

# a table device, whole or as one of its equal parts
array set drawn_width {}
proc place {name {part ""} {parts 1}} {
    global device drawn_width
    lassign $device($name) model w l nf d g s b
    set fw [number [expr {$w / double($nf * $parts)}]]
    add $name$part $model $fw $l $nf [fingers $nf $d $s] $g $b
    if {![info exists drawn_width($name)]} {set drawn_width($name) 0}
    set drawn_width($name) [expr {$drawn_width($name) + $fw * $nf}]
}
proc dummy {name model w l net body} {
    add $name $model $w $l 1 [list $net $net] $net $body
}
proc gap {name} {add $name - 0 0 0 {} {} {}}

# logic
foreach name {MPI1 MPI2 MPI3 MLA1 MLA2 MLI1 MLI3 MLC1 MLC2 MLP1 MLP2 MPN1 MPN2} {place $name}
foreach name {MNI1 MNI2 MNI3 MLA3 MLA4 MLI2 MLI4 MLC3 MLC4 MLP3 MLP4 MNN1 MNN2} {place $name}

# copy of vref_lo, its pair as A B B A between dummies in its own well
foreach name {MCD1 MCD2 MCM1 MCM2 MCO} {place $name}
foreach name {MCT MCL} {place $name}
dummy copy_dummy_left pfet_01v8 4 1 ct ct
place MCA _a 2
place MCB _a 2
place MCB _b 2
place MCA _b 2
dummy copy_dummy_right pfet_01v8 4 1 ct ct
gap gap_copy

# ramp switches and the output of the current source
foreach name {MKC MRC MRSD MRS MKH MKL} {place $name}
foreach name {MPSO MPSD MPC MPO MPVU MPD MPCB MPCU} {place $name}

# trim switches, narrow bits, the cascode and the unit array
foreach name {MNCB MS7 MS6 MS5 MS4 MS3 MS2 MS1 MS0 MU2 MU1 MU0 MNK} {place $name}

# Common-centroid order of the 74 units: every group but the odd ones fills
# mirrored pairs, spread along the half array by error diffusion.  The odd
# unit of the diode and the single unit of bit 3 flank the centre.
set pair_groups {MND 7 MNF 14 MU7_ 8 MU6_ 4 MU5_ 2 MU4_ 1}
set slots 0
foreach {prefix pairs} $pair_groups {incr slots $pairs}
array set used {}
foreach {prefix pairs} $pair_groups {set used($prefix) 0}
set half_order {}
for {set k 0} {$k < $slots} {incr k} {
    set best ""; set best_lag -1e9
    foreach {prefix pairs} $pair_groups {
        set lag [expr {$pairs * ($k + 1.0) / $slots - $used($prefix)}]
        if {$used($prefix) < $pairs && $lag > $best_lag} {set best $prefix; set best_lag $lag}
    }
    incr used($best)
    lappend half_order $best
}
array set next {MND 1 MNF 1 MU7_ 1 MU6_ 1 MU5_ 1 MU4_ 1 MU3_ 1}
proc take {prefix} {
    global next
    set name $prefix$next($prefix)
    incr next($prefix)
    return $name
}
set left {}
set right {}
foreach prefix $half_order {
    lappend left [take $prefix]
    set right [linsert $right 0 [take $prefix]]
}
set unit_order [concat $left [list [take MND] [take MU3_]] $right]
dummy unit_dummy_left nfet_01v8 8 1 vssa vssa
foreach name $unit_order {place $name}
dummy unit_dummy_right nfet_01v8 8 1 vssa vssa

# cascode bias
foreach name {MNKB1 MNKB2 MNKB3 MNKB4 MNKB MNKD MNVD} {place $name}
gap gap_copies

# pmos copies of the loop current, interleaved between dummies
dummy copies_dummy_left pfet_01v8_lvt 2 4 vdda vdda
place MP _a 2
place MC _a 2
place MCK
place MC _b 2
place MP _b 2
dummy copies_dummy_right pfet_01v8_lvt 2 4 vdda vdda
gap gap_loop

# V-to-I loop: bias, mirror, tails side by side, pair as A B B A
foreach name {MPB MPBU MPT MP3 MP4 MPOU} {place $name}
foreach name {MNB MNBD MNT1 MNT2} {place $name}
dummy pair_dummy_left nfet_01v8 2 1 vssa vssa
place MN1 _a 2
place MN2 _a 2
place MN2 _b 2
place MN1 _b 2
dummy pair_dummy_right nfet_01v8 2 1 vssa vssa

# every table device drawn once, at its full width
foreach {name model w l nf d g s b} $devices {
    if {![info exists drawn_width($name)] || abs($drawn_width($name) - $w) > 1e-6} {
        error "$name is not drawn at W=$w"
    }
}

# ---------------------------------------------------------------- placement

set gap_same 0.45
set gap_np 1.0
set gap_wells 2.2
set gap_free 3.0


set x 0.0
set last_kind ""
set placed {}
set edges {}
set max_w 0
array set section_x {}
foreach entry $row {
    lassign $entry name model w l nf strips gate body
    if {$model eq "-"} {
        if {$last_kind ne ""} {set x [expr {$x + $gap_free}]}
        lappend edges [list [expr {$x - $gap_free / 2.0}] $name]
        set section_x($name) $x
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
set row_end $x

proc device_x {name} {
    global placed
    foreach entry $placed {
        if {[lindex $entry 0] eq $name} {return [lindex $entry end]}
    }
    error "no placed device $name"
}

# every device cell is made before the top cell is edited
foreach entry $placed {
    lassign $entry name model w l nf
    device_cell $model $w $l $nf
}
array set resistor_cell {}
foreach {name a b w l n} $resistors {
    set size [expr {$w < 0.5 ? "0p35" : "0p69"}]
    set resistor_cell($name) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$size \
        w $w l $l nx $n guard 1]
}
array set cap_cell {}
foreach {name a b w l} $capacitors {
    set key "$w $l"
    if {![info exists cap_cell($key)]} {
        set cap_cell($key) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny 1]
    }
}
set strap_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_m1 w [lindex $strap 3] l [lindex $strap 4]]

load mr_ramp -silent
box 0 0 0 0

# ---------------------------------------------------------------- draw devices

set group_bars {}
foreach entry $placed {
    lassign $entry name model w l nf strips gate body xc
    lassign [draw_device $model $w $l $nf $strips $gate $xc] x0 x1 y pol
    lappend group_bars [list $x0 $x1 $y $body $pol]
}
join_rings $group_bars

# ---------------------------------------------------------------- passive band
#
# Each passive is placed under its part of the row, left to right, and each
# of its terminals is lifted to metal4 and taken up to its net's track.

set sd_top -2.4

# segment pitch and cell width of the resistor generator
proc segment_pitch {w} {return [expr {$w + 0.48}]}
proc resistor_width {w n} {return [expr {[segment_pitch $w] * ($n - 1) + $w + 1.3}]}
proc cap_width {w} {return [expr {$w + 1.86}]}

# Cr and CK: 7 x 5 units, CK at four places symmetric about the centre
set cap_pitch_x 10.5
set cap_pitch_y 10.0
set cap_columns 7
set cap_rows 5
set ck_places {{2 1} {4 1} {2 3} {4 3}}
set array_width [expr {($cap_columns - 1) * $cap_pitch_x + [cap_width $unit_cap] + 3.0}]

# band order, each with the device its centre should fall under
set band {
    XRCZ   resistor  MCO
    XCCC   cap       MCB_a
    RCF    strap     MCB_b
    ramp   array     MPD
    XRSP   resistor  MP_a
    XR     resistor  MC_a
    XRSK   resistor  MCK
    XRSC   resistor  MP_b
    XCC    cap       MP4
    XRD    resistor  MN2_a
}
array set band_kind {}
foreach {name kind anchor} $band {set band_kind($name) $kind}
array set res_of {}
foreach {name a b w l n} $resistors {set res_of($name) [list $a $b $w $l $n]}
array set cap_of {}
foreach {name a b w l} $capacitors {set cap_of($name) [list $a $b $w $l]}

set band_x {}
set cursor -1e9
foreach {name kind anchor} $band {
    switch $kind {
        resistor {set width [resistor_width [lindex $res_of($name) 2] [lindex $res_of($name) 4]]}
        cap {set width [cap_width [lindex $cap_of($name) 2]]}
        strap {set width 1.5}
        array {set width $array_width}
    }
    set left [expr {max([device_x $anchor] - $width / 2.0, $cursor + 2.5)}]
    lappend band_x $name [grid $left] $width
    set cursor [expr {$left + $width}]
}


# ---------------------------------------------------------------- channels

# passive terminals land on the source/drain channel at their riser's x
proc band_terminals {} {
    global band_kind band_x res_of cap_of strap unit_cap cap_columns cap_pitch_x
    set result {}
    foreach {name left width} $band_x {
        set kind $band_kind($name)
        switch $kind {
            resistor {
                lassign $res_of($name) a b w l n
                set pitch [segment_pitch $w]
                set x0 [expr {$left + $width / 2.0 - $pitch * ($n - 1) / 2.0}]
                set x1 [expr {$x0 + $pitch * ($n - 1)}]
                # an odd count ends at the bottom: its riser runs up left of the cell
                if {$n % 2} {set x1 [expr {$left - 0.9}]}
                lappend result $a $x0 $b $x1
            }
            cap {
                lassign $cap_of($name) a b w l
                set xc [expr {$left + $width / 2.0}]
                lappend result $a [expr {$xc - 0.73}] $b [expr {$xc + $w / 2.0 + 0.67}]
            }
            strap {
                lassign $strap rname a b
                lappend result $a [expr {$left + 0.1}] $b [expr {$left + 1.4}]
            }
            array {
                set x0 [expr {$left + 1.5 + [cap_width $unit_cap] / 2.0}]
                set x6 [expr {$x0 + ($cap_columns - 1) * $cap_pitch_x}]
                lappend result ramp [expr {$x0 - 5.6}] vssa [expr {$x0 + 3 * $cap_pitch_x + 0.5}] kb [expr {$x6 + 5.4}]
            }
        }
    }
    return $result
}
foreach {net x} [band_terminals] {term $net [grid $x] 0 landing}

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

# bridges: nets on both channels, at a free device edge near their gates
set free_edges {}
foreach e $edges {lappend free_edges [grid [lindex $e 0]]}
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

proc span {net channel} {
    global terms bridge
    set xs {}
    foreach t $terms($net) {
        lassign $t x y side
        if {$channel eq "g" && $side eq "g"} {lappend xs $x}
        if {$channel eq "sd" && $side ne "g"} {lappend xs $x}
    }
    if {[info exists bridge($net)]} {lappend xs $bridge($net)}
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

array set sd_row {}
array set sd_span {}
foreach {net r lo hi} [pack $sd_nets sd 0] {
    set sd_row($net) $r
    set sd_span($net) [list $lo $hi]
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

set g_bottom [expr {$max_w + 2.4}]
proc g_row_y {r} {global g_bottom track_pitch; return [expr {$g_bottom + $r * $track_pitch}]}

foreach net [array names sd_row] {
    lassign $sd_span($net) lo hi
    track [sd_row_y $sd_row($net)] $lo $hi
}
foreach net [array names g_row] {
    lassign $g_span($net) lo hi
    track [g_row_y $g_row($net)] $lo $hi
}

# straps
foreach net [array names terms] {
    foreach t $terms($net) {
        lassign $t x y side
        if {$side eq "g"} {
            set ty [g_row_y $g_row($net)]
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
    set y1 [g_row_y $g_row($net)]
    vstrap metal2 $x [expr {$y0 - 0.185}] [expr {$y1 + 0.185}] $strap_width
    via2_at $x $y0
    via2_at $x $y1
}

# ---------------------------------------------------------------- draw the band

set band_top [grid [expr {[sd_row_y [expr {$sd_rows - 1}]] - 3.0}]]

# metal1 up to metal4, with pads for the minimum areas
proc lift {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.3}] [expr {$x + 0.16}] [expr {$y + 0.3}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    square via1 $x $y 0.26
    square via2 $x $y 0.28
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via3_at $x $y 0.5
}

# metal4 riser from a band terminal to its track
proc riser {net x y} {
    global sd_row
    set ty [sd_row_y $sd_row($net)]
    vstrap metal4 $x [expr {$y - 0.2}] [expr {$ty + 0.25}] 0.4
    via3_at $x $ty
}

proc place_cell {cell x y} {
    set x [grid $x]; set y [grid $y]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

set band_bottom $band_top
foreach {name left width} $band_x {
    set kind $band_kind($name)
    switch $kind {
        resistor {
            lassign $res_of($name) a b w l n
            set sl $l
            set xc [expr {$left + $width / 2.0}]
            set yc [expr {$band_top - $sl / 2.0 - 2.8}]
            place_cell $resistor_cell($name) $xc $yc

            # heads: metal1 over each contact, 2.16 long at each end of the body
            set top_head [expr {$yc + ($sl - 0.16) / 2.0 + 1.08}]
            set bottom_head [expr {$yc - ($sl - 0.16) / 2.0 - 1.08}]
            set pitch [segment_pitch $w]
            set hw [expr {$w / 2.0 - 0.05}]
            set x0 [expr {$xc - $pitch * ($n - 1) / 2.0}]

            # series links: bottom heads of segments 0-1, top heads of 1-2, ...
            for {set i 0} {$i < $n - 1} {incr i} {
                set xa [expr {$x0 + $pitch * $i}]
                set y [expr {$i % 2 ? $top_head : $bottom_head}]
                rect metal1 [expr {$xa - $hw}] [expr {$y - 0.6}] [expr {$xa + $pitch + $hw}] [expr {$y + 0.6}]
            }
            lift $x0 $top_head
            riser $a $x0 $top_head
            set xn [expr {$x0 + $pitch * ($n - 1)}]
            if {$n % 2} {
                # bottom end: across to the left of the cell, then up
                set xr [expr {$left - 0.9}]
                lift $xn $bottom_head
                hline metal4 $bottom_head [expr {$xr - 0.2}] $xn 0.4
                riser $b $xr $bottom_head
            } else {
                lift $xn $top_head
                riser $b $xn $top_head
            }
            set bottom [expr {$yc - $sl / 2.0 - 3.0}]
        }
        cap {
            lassign $cap_of($name) a b w l
            set xc [expr {$left + $width / 2.0}]
            set yc [expr {$band_top - $l / 2.0 - 0.6}]
            set key "$w $l"
            place_cell $cap_cell($key) $xc $yc
            set ytop [expr {$yc + $l / 2.0 - 0.2}]
            riser $a [expr {$xc - 0.73}] $ytop
            riser $b [expr {$xc + $w / 2.0 + 0.67}] [expr {$yc + $l / 2.0 + 0.14}]
            set bottom [expr {$yc - $l / 2.0 - 0.4}]
        }
        strap {
            lassign $strap rname a b w l
            set xc [expr {$left + 0.75}]
            set yc [expr {$band_top - 1.5}]
            place_cell $strap_cell $xc $yc

            # metal1 ends out to the lifts, one each side
            set ya [expr {$yc + $l / 2.0 + 0.15}]
            set yb [expr {$yc - $l / 2.0 - 0.15}]
            rect metal1 [expr {$left - 0.1}] [expr {$ya - 0.15}] [expr {$xc + 0.25}] [expr {$ya + 0.2}]
            rect metal1 [expr {$xc - 0.25}] [expr {$yb - 0.2}] [expr {$left + 1.6}] [expr {$yb + 0.15}]
            lift [expr {$left + 0.1}] $ya
            riser $a [expr {$left + 0.1}] $ya
            lift [expr {$left + 1.4}] $yb
            riser $b [expr {$left + 1.4}] $yb
            set bottom [expr {$yb - 1.0}]
        }
        array {
            set x0 [expr {$left + 1.5 + [cap_width $unit_cap] / 2.0}]
            set x6 [expr {$x0 + ($cap_columns - 1) * $cap_pitch_x}]
            set ytop [expr {$band_top - 8.0}]
            proc unit_y {r} {global ytop cap_pitch_y cap_rows; return [expr {$ytop - ($cap_rows - 1 - $r) * $cap_pitch_y}]}
            set h [expr {$unit_cap / 2.0}]
            set unit_key "$unit_cap $unit_cap"
            set y_low [expr {[unit_y 0] - $h - 1.5}]
            set y_high [expr {[unit_y [expr {$cap_rows - 1}]] + $h + 2.5}]

            # vssa plane under the units, with a hole round each CK unit
            rect metal3 [expr {$x0 - $h - 1.2}] $y_low [expr {$x6 + $h + 1.2}] $y_high
            foreach place $ck_places {
                lassign $place c r
                set xc [expr {$x0 + $c * $cap_pitch_x}]; set yc [unit_y $r]
                unpaint metal3 [expr {$xc - $h - 2.2}] [expr {$yc - $h - 1.4}] [expr {$xc + $h + 1.4}] [expr {$yc + $h + 1.4}]
            }
            # The plane is cut between the rows, where the ramp and kb bars run,
            # and kept in links between columns 0 and 1, 5 and 6, and under column 3.
            set x3 [expr {$x0 + 3 * $cap_pitch_x}]
            for {set r 0} {$r < $cap_rows} {incr r} {
                set y0 [expr {[unit_y $r] + $h + 0.2}]
                if {$r < $cap_rows - 1} {set y1 [expr {[unit_y [expr {$r + 1}]] - $h - 0.2}]} else {set y1 $y_high}
                unpaint metal3 [expr {$x0 - $h - 1.2}] $y0 [expr {$x6 + $h + 1.2}] $y1
                if {$r < $cap_rows - 1} {
                    foreach xl [list [expr {$x0 + 0.5 * $cap_pitch_x}] [expr {$x0 + 5.5 * $cap_pitch_x}]] {
                        rect metal3 [expr {$xl - 0.4}] $y0 [expr {$xl + 0.4}] $y1
                    }
                    rect metal3 [expr {$x3 - 0.4}] $y0 [expr {$x3 + 0.4}] $y1
                } else {
                    rect metal3 [expr {$x3 - 0.4}] $y0 [expr {$x3 + 0.9}] $y1
                }
            }

            for {set r 0} {$r < $cap_rows} {incr r} {
                set yc [unit_y $r]
                # ramp bar over the row, from the left trunk
                hline metal4 [expr {$yc + $h + 0.8}] [expr {$x0 - 5.85}] [expr {$x6 - 1.5}] 0.5
                for {set c 0} {$c < $cap_columns} {incr c} {
                    set xc [expr {$x0 + $c * $cap_pitch_x}]
                    place_cell $cap_cell($unit_key) $xc $yc
                    vstrap metal4 [expr {$xc - 1.73}] [expr {$yc + $h - 0.3}] [expr {$yc + $h + 0.8}] 0.5
                }
            }

            # kb bars under the CK rows, out to the right trunk
            foreach r {1 3} {
                set yc [unit_y $r]
                hline metal4 [expr {$yc - $h - 0.8}] [expr {$x0 + 2 * $cap_pitch_x + $h + 0.43}] [expr {$x6 + 5.65}] 0.5
            }
            foreach place $ck_places {
                lassign $place c r
                set xc [expr {$x0 + $c * $cap_pitch_x}]; set yc [unit_y $r]
                vstrap metal4 [expr {$xc + $h + 0.67}] [expr {$yc - $h}] [expr {$yc - $h - 0.8}] 0.48
            }

            # trunks: ramp on the left, kb on the right, vssa from the plane's top
            set xr [expr {$x0 - 5.6}]
            vstrap metal4 $xr [expr {[unit_y 0] + $h + 0.55}] $y_high 0.5
            riser ramp $xr $y_high
            set xk [expr {$x6 + 5.4}]
            vstrap metal4 $xk [expr {[unit_y 1] - $h - 1.05}] $y_high 0.5
            riser kb $xk $y_high
            set xv [expr {$x0 + 3 * $cap_pitch_x + 0.5}]
            via3_at $xv [expr {$y_high - 0.4}] 0.5
            riser vssa $xv [expr {$y_high - 0.4}]
            set bottom [expr {$y_low - 1.0}]
        }
    }
    if {$bottom < $band_bottom} {set band_bottom $bottom}
}

# ---------------------------------------------------------------- labels

# every track carries its net's name, so that the extraction keeps the
# schematic's names for the nets that benches probe
foreach net [array names sd_row] {
    tag $net metal3 [lindex $sd_span($net) 0] [sd_row_y $sd_row($net)]
}
foreach net [array names g_row] {
    if {[info exists sd_row($net)]} continue
    tag $net metal3 [lindex $g_span($net) 0] [g_row_y $g_row($net)]
}
set ports {vref_lo vref_hi go pre t0 t1 t2 t3 t4 t5 t6 t7 vi_o vi_g ramp ib pd vdda vssa}
foreach net $ports {
    if {![info exists sd_row($net)] && ![info exists g_row($net)]} {error "port $net has no track"}
}

# ---------------------------------------------------------------- output

select top cell
set bounds [box values]
puts "mr_ramp: [llength $placed] devices, row to $row_end, $sd_rows + $g_rows tracks, band to $band_bottom"
puts "mr_ramp bounds (internal units): $bounds"
file mkdir $out_folder
gds write $out_folder/mr_ramp.gds
quit -noprompt
