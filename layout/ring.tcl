# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring.tcl
# run from the folder that takes ring.mag and ring.gds; coordinates are in um, origin at the lower left

proc um {value} {
    return [format %.3fum [expr $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc device {type name x y orient args} {
    set params [sky130::${type}_defaults]
    foreach {key value} $args {
        dict set params $key $value
    }
    box position 0 0
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
    select clear
}

# contact stacks centred on x y
proc via1 {x y} {
    set x [uplevel 1 [list expr $x]]
    set y [uplevel 1 [list expr $y]]
    rect m1 $x-0.145 $y-0.16 $x+0.145 $y+0.16
    rect m2 $x-0.145 $y-0.16 $x+0.145 $y+0.16
    rect via1 $x-0.13 $y-0.13 $x+0.13 $y+0.13
}

proc via2 {x y} {
    set x [uplevel 1 [list expr $x]]
    set y [uplevel 1 [list expr $y]]
    rect m2 $x-0.14 $y-0.185 $x+0.14 $y+0.185
    rect m3 $x-0.165 $y-0.165 $x+0.165 $y+0.165
    rect via2 $x-0.14 $y-0.14 $x+0.14 $y+0.14
}

proc via3 {x y} {
    set x [uplevel 1 [list expr $x]]
    set y [uplevel 1 [list expr $y]]
    rect m3 $x-0.16 $y-0.19 $x+0.16 $y+0.19
    rect m4 $x-0.165 $y-0.165 $x+0.165 $y+0.165
    rect via3 $x-0.16 $y-0.16 $x+0.16 $y+0.16
}

proc pin {name layer x y} {
    set x [uplevel 1 [list expr $x]]
    set y [uplevel 1 [list expr $y]]
    box values [um $x-0.1] [um $y-0.1] [um $x+0.1] [um $y+0.1]
    label $name c $layer
    port make
}

# a starving row of eight fingers: m2 from the rail over the sources, which take every other
# contact, and the drains gathered onto a strap that drops to two vias at the inverter's source
proc starving_straps {xc rail edge source drain landing} {
    set outer [expr {$rail > $edge ? $rail + 0.25 : $rail - 0.25}]
    rect m2 $xc-3.3 [expr {min($edge, $outer)}] $xc+3.3 [expr {max($edge, $outer)}]
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$xc - 3.16 + 0.79 * $k}]
        via1 $x [expr {$k % 2 == 0 ? $source : $drain}]
    }
    for {set x [expr {$xc - 3.0}]} {$x <= $xc + 3.0} {set x [expr {$x + 1.0}]} {
        via1 $x $rail
    }
    rect m2 $xc-2.52 $drain-0.16 $xc+2.52 $drain+0.16
    rect m2 $xc-0.63 [expr {min($drain, $landing) - 0.16}] $xc+0.63 [expr {max($drain, $landing) + 0.16}]
    via1 $xc-0.48 $landing
    via1 $xc+0.48 $landing
}

load ring
box 0 0 0 0

set width 62.2
set height 35.1

# rows, bottom to top
set lines {band3 0.45 band2 1.05 band1 1.65 band0 2.25 nbias 2.85}
set switch_y 3.7
set low_rail 4.75
set bank_rows {6.3 9.35 12.4 14.7}
set drain_bar 5.3
set bank_bar 16.2
set row_join_low 13.15
set row_join_high 13.95
set mid_rail 16.65
set bottom_y 18.5
set nsum_y 19.805
set n_y 21.6
set p_y 26.0
set psum_y 29.48
set top_y 31.8
set vdd_rail 34.65
set tracks {b 24.4 a 25.2 out 26.0}

# supply rails and taps
foreach {y} [list $low_rail $mid_rail] {
    rect m1 0 $y-0.25 $width $y+0.25
}
rect m1 0 $vdd_rail-0.25 $width $vdd_rail+0.25
rect nwell 9.4 29.2 $width $height
rect nwell 14.0 23.0 $width $height
rect nsubdiff 9.6 $vdd_rail-0.2 $width-0.2 $vdd_rail+0.2
rect li 9.6 $vdd_rail-0.15 $width-0.2 $vdd_rail+0.15
rect nsubdiffcont 9.75 $vdd_rail-0.085 $width-0.35 $vdd_rail+0.085
rect mcon 9.75 $vdd_rail-0.085 $width-0.35 $vdd_rail+0.085
foreach x0 {14 30 46} {
    foreach y [list $low_rail $mid_rail] {
        rect psubdiff $x0+0.3 $y-0.2 $x0+15.7 $y+0.2
        rect li $x0+0.3 $y-0.15 $x0+15.7 $y+0.15
        rect psubdiffcont $x0+0.45 $y-0.085 $x0+15.55 $y+0.085
        rect mcon $x0+0.45 $y-0.085 $x0+15.55 $y+0.085
    }
}
rect psubdiff 8.6 $mid_rail-0.2 13.6 $mid_rail+0.2
rect li 8.6 $mid_rail-0.15 13.6 $mid_rail+0.15
rect psubdiffcont 8.75 $mid_rail-0.085 13.45 $mid_rail+0.085
rect mcon 8.75 $mid_rail-0.085 13.45 $mid_rail+0.085
foreach x {14.0 30.0 46.0 61.95} {
    rect m1 $x-0.25 $low_rail $x+0.25 $mid_rail
}

# band and keeper lines
foreach {name y} $lines {
    rect m2 0 $y-0.16 $width $y+0.16
    set line($name) $y
}

# bias column
device sky130_fd_pr__res_high_po_0p69 xdeg 2.9 12.7 180 l 15.45 nx 4 snake 1 guard 0
device sky130_fd_pr__nfet_01v8_lvt xctl 8.4 26.45 0 w 3.7 l 1 nf 1 guard 0
device sky130_fd_pr__nfet_01v8 xfix 11.0 26.625 0 w 3.25 l 1 nf 1 guard 0
device sky130_fd_pr__pfet_01v8_lvt xpsum 11.2 30.8 0 w 2 l 0.5 nf 1 guard 0
device sky130_fd_pr__pfet_01v8_lvt xpcopy 12.9 30.8 0 w 2 l 0.5 nf 1 guard 0
device sky130_fd_pr__nfet_01v8 xnsum 13.0 19.0 0 w 1 l 0.5 nf 1 guard 0

# resistor heads: vss to the mid rail, deg to the control device
foreach x {1.145 4.655} {
    rect m1 $x-0.345 19.7 $x+0.345 21.67
    foreach y {19.9 20.3 20.7 21.1 21.5} {
        rect mcon $x-0.085 $y-0.085 $x+0.085 $y+0.085
    }
}
rect m1 0.8 $mid_rail 1.49 19.7
via1 4.655 21.45
rect m2 4.51 21.29 7.9 21.61
rect m2 7.625 21.29 7.885 25.0
via1 7.755 24.85

# vctrl from the left edge to the control gate
rect m1 6.0 24.21 8.88 24.44
rect m1 6.0 24.14 6.29 24.5
via1 6.145 24.32
rect m2 0 24.16 6.29 24.48
pin vctrl m2 0.2 24.32

# nbias up the column to the fixed leg's gate
rect m2 10.85 $line(nbias) 11.15 24.4
via1 11.0 24.4
rect m1 10.52 24.24 11.48 24.84

# psum: both drains, the diode and the mirror gates
set psum_left 8.7
rect m1 $psum_left $psum_y-0.145 57.4 $psum_y+0.145
foreach x {9.045 11.645} {
    via1 $x 28.0
    rect m2 $x-0.145 28.0 $x+0.145 $psum_y
    via1 $x $psum_y
}
via1 11.595 30.0
via1 11.595 $psum_y
rect m2 11.45 $psum_y 11.74 30.0

# fixed leg source to vss
via1 10.355 25.2
rect m2 10.21 $mid_rail 10.5 25.2
via1 10.355 $mid_rail

# bias pfet sources to vdd
foreach x {10.805 12.505} {
    via1 $x 31.5
    rect m2 $x-0.145 31.5 $x+0.145 $vdd_rail
    via1 $x $vdd_rail
}

# nsum: mirror copy to the diode and along the nfet row
rect m1 12.7 $nsum_y-0.145 57.4 $nsum_y+0.145
via1 13.295 30.0
via1 13.395 19.2
rect m2 13.15 19.2 13.44 30.0
via1 13.3 19.85
via1 12.605 18.8
rect m2 12.46 $mid_rail 12.75 18.8
via1 12.605 $mid_rail

# stage columns: stage 1, stage 3 and stage 2, so that a and b run 16 um each
set stages {1 b out 3 a b 2 out a}
set column 0
foreach {stage in out} $stages {
    set x0 [expr {14 + 16 * $column}]
    set xc [expr {$x0 + 8}]
    set centre($stage) $xc
    set input($in) [expr {$xc - 1.6}]
    device sky130_fd_pr__pfet_01v8_lvt xtop$stage $xc $top_y 0 w 4 l 0.5 nf 8 guard 0
    device sky130_fd_pr__pfet_01v8 xp$stage $xc $p_y 0 w 5 l 0.15 nf 2 guard 0
    device sky130_fd_pr__nfet_01v8_lvt xn$stage $xc $n_y 0 w 2 l 0.15 nf 2 guard 0
    device sky130_fd_pr__nfet_01v8 xbot$stage $xc $bottom_y 0 w 2 l 0.5 nf 8 guard 0

    # starving pfets: sources up to vdd, drains to the inverter's sources
    starving_straps $xc $vdd_rail 33.2 33.4 30.08 28.18

    # starving nfets: sources down to vss, drains to the inverter's sources
    starving_straps $xc $mid_rail 18.0 17.83 19.03 20.83

    # inverter gates joined in poly between the pair, the pads in li
    rect poly $xc-0.405 22.675 $xc+0.405 23.425
    rect li $xc-0.405 22.79 $xc+0.405 23.265

    # unused gate pads made up to the minimum area
    rect m1 $xc+0.095 28.705 $xc+0.5 28.935
    rect m1 $xc-0.5 20.21 $xc-0.095 20.44
    rect m1 $xc+0.095 22.76 $xc+0.5 22.99

    # output: both drains
    via1 $xc 22.33
    via1 $xc 23.78
    rect m2 $xc-0.13 22.17 $xc+0.13 23.94

    # input from the gate pad to its track
    rect m1 $xc-1.75 23.03 $xc-0.095 23.33
    via1 $xc-1.6 23.18

    set drain($out) $xc
    incr column
}

# tracks for out, a and b, with the rising stubs
set track_span(out) [list [expr {$centre(1) - 0.2}] [expr {$input(out) + 0.2}]]
set track_span(a) [list [expr {$input(a) - 0.2}] [expr {$centre(2) + 0.2}]]
set track_span(b) [list [expr {$input(b) - 0.2}] [expr {$centre(3) + 0.2}]]
foreach {name y} $tracks {
    set track($name) $y
    lassign $track_span($name) left right
    rect m3 $left $y-0.2 $right $y+0.2
    rect m2 $drain($name)-0.13 23.78 $drain($name)+0.13 $y
    via2 $drain($name) $y
    rect m2 $input($name)-0.13 23.18 $input($name)+0.13 $y
    via2 $input($name) $y
    pin $name m3 $left+0.3 $y
}

# injection switch across stage 3, between a and b
set xinj [expr {$centre(3) + 2.2}]
device sky130_fd_pr__nfet_01v8_lvt xinj $xinj $n_y 0 w 0.42 l 0.25 nf 1 guard 0
via1 $xinj-0.27 $n_y
rect m2 $centre(3)-0.13 $n_y-0.16 $xinj-0.27 $n_y+0.16
rect m2 $centre(3)-0.13 $n_y-0.16 $centre(3)+0.13 22.17
via1 $xinj+0.27 $n_y
rect m2 $xinj+0.14 $n_y $xinj+0.4 $track(a)
via2 $xinj+0.27 $track(a)
rect m1 $xinj-0.145 21.97 $xinj+0.145 22.85
rect m1 $xinj-0.26 21.0 $xinj+0.26 21.23
rect m1 $centre(3)+1.55 22.55 $xinj+0.145 22.85
via1 $centre(3)+1.7 22.7
via2 $centre(3)+1.7 22.7
via3 $centre(3)+1.7 22.7
rect m3 $centre(3)+1.475 22.4 $centre(3)+1.925 23.0
rect m4 $centre(3)+1.5 22.5 $centre(3)+1.9 $height
pin inj m4 $centre(3)+1.7 $height-0.3

# band banks: bit 1 twice and bit 0 in the lowest row, bit 2, then bit 3 in two rows
# plates of different bits keep 1.54 um between them (capm.2b and capm.11), so the lowest row
# leaves its third place to the turned fixed plate and only the two rows of bit 3 sit closer
set sides {0 1.36 1 1.30 2 1.29 3 1.30}
set rows {{1 1 - 0} {2 2 2 2} {3 3 3 3} {3 3 3 3}}
set banks [list $centre(1) out $centre(3) b $centre(2) a]
foreach {xc node} $banks {
    set x0 [expr {$xc - 8}]
    for {set row 0} {$row < 4} {incr row} {
        set y [lindex $bank_rows $row]
        set previous ""
        for {set place 0} {$place < 4} {incr place} {
            set bit [lindex $rows $row $place]
            if {$bit eq "-"} {
                set previous ""
                continue
            }
            set side [dict get $sides $bit]
            set x [expr {$x0 + 2.0 + 3.7 * $place}]
            device sky130_fd_pr__cap_mim_m3_1 xcap_${node}_${row}_$place $x $y 0 w $side l $side wmin 1.0 lmin 1.0
            rect m4 $x-1.08 $y $x-0.38 $bank_bar

            # bottom plates of one bit joined beside the plate, clear of the capm
            set half [expr {round($side * 100) / 200.0 + 0.2}]
            if {$previous eq $bit} {
                rect m3 $x-3.5 $y-$half $x-1.5 $y+$half
            }
            set previous $bit
        }
    }
    set half [expr {round([dict get $sides 3] * 100) / 200.0 + 0.93}]
    rect m3 $x0+2.0-$half $row_join_low $x0+13.1+$half $row_join_high
    rect m4 $x0+0.9 $bank_bar-0.3 $x0+13.0 $bank_bar+0.3
}

# fixed plate in the lowest row's third place, turned so that its bottom plate comes out downwards
# over the vss rail; upright, that bottom plate would reach within 1.34 um of bit 0's capm (capm.11).
# Its capm top is held at 7.095 um, which keeps its bottom plate 1.2 um from bit 2's
set fixed_side 1.39
foreach {xc node} $banks {
    set x [expr {$xc - 8 + 9.39}]
    set y [expr {7.095 - $fixed_side / 2 - 0.73}]
    device sky130_fd_pr__cap_mim_m3_1 xcap_${node}_fixed $x $y 90 w $fixed_side l $fixed_side wmin 1.0 lmin 1.0
    rect m4 $x-0.5 $y+0.23 $x $bank_bar
    via1 $x-0.59 $low_rail
    via2 $x-0.59 $low_rail
}

# node drops to the banks
foreach {name x} [list out [expr {$centre(1) + 0.8}] b [expr {$centre(3) - 0.9}] a [expr {$centre(2) - 0.9}]] {
    via3 $x $track($name)
    rect m4 $x-0.2 $bank_bar $x+0.2 $track($name)
}

# switch row: each bit's switches and its keeper; the drains meet above the rail and rise to
# a via beside one of the bit's plates
set groups {3 0.8 1 6.4 2 9.3 0 12.8}
set fingers {0 1 1 1 2 2 3 4}
set lengths {0 0.3 1 0.15 2 0.15 3 0.15}
set landing {0 {3 0} 1 {1 0} 2 {2 1} 3 {0 2}}
foreach {xc node} $banks {
    set x0 [expr {$xc - 8}]
    foreach {bit start} $groups {
        set x [expr {$x0 + $start}]
        set count [dict get $fingers $bit]
        set length [dict get $lengths $bit]
        set contact [expr {$length / 2 + 0.145}]
        set drains {}
        for {set finger 0} {$finger < $count} {incr finger} {
            device sky130_fd_pr__nfet_01v8 xsw_${node}_${bit}_$finger $x $switch_y 0 w 0.42 l $length nf 1 guard 0 topc 0 botc 1
            rect m1 $x-$contact-0.115 $switch_y+0.3 $x-$contact+0.115 $low_rail
            rect m1 $x+$contact-0.145 $switch_y-0.055 $x+$contact+0.145 $switch_y+0.365
            via1 $x+$contact $switch_y+0.155
            lappend drains [expr {$x + $contact}]
            rect m1 $x-0.145 $line(band$bit) $x+0.145 $switch_y-0.3
            via1 $x $line(band$bit)
            set x [expr {$x + 1.0}]
        }

        # the keeper moves out with a longer switch to keep the diffusion spacing
        set x [expr {$x + 0.2 + $length / 2 - 0.075}]
        device sky130_fd_pr__nfet_01v8 xkeep_${node}_$bit $x $switch_y 0 w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1
        rect m1 $x+0.28 $switch_y+0.3 $x+0.51 $low_rail
        rect m1 $x-0.54 $switch_y-0.055 $x-0.25 $switch_y+0.365
        via1 $x-0.395 $switch_y+0.155
        lappend drains [expr {$x - 0.395}]
        rect m1 $x-0.23 $line(nbias) $x+0.23 $switch_y-0.3
        via1 $x $line(nbias)

        lassign [dict get $landing $bit] place row
        set xd [expr {$x0 + 2.5 + 3.7 * $place}]
        set yd [lindex $bank_rows $row]
        set left [expr {min([lindex $drains 0], $xd)}]
        set right [expr {max([lindex $drains end], $xd)}]
        foreach x $drains {
            rect m2 $x-0.145 $switch_y+0.155 $x+0.145 $drain_bar+0.15
        }
        rect m2 $left-0.145 $drain_bar-0.15 $right+0.145 $drain_bar+0.15
        rect m2 $xd-0.14 $drain_bar $xd+0.14 $yd
        via2 $xd $yd
    }
}

# ports on the rails and lines
pin vdd m1 0.3 $vdd_rail
pin vss m1 0.3 $mid_rail
foreach {name y} $lines {
    pin $name m2 0.3 $y
}

save ring
gds write ring
quit -noprompt
