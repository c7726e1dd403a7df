# Rectifier core layout

# Run from build/layout with the kit's magicrc; every length is in um.
set cells {}

# paint a rectangle
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# grow a rectangle by d on every side
proc grow {area d} {
    lassign $area x1 y1 x2 y2
    list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]
}

# vias from metal lower to metal upper over one area
# TopVia1 needs 0.42 um of TopMetal1 around its cuts, so TopMetal1 is grown around via5.
proc stack {lower upper area} {
    for {set n $lower} {$n < $upper} {incr n} {
        rect via$n {*}$area
        if {$n == 5} {rect m6 {*}[grow $area 0.32]}
    }
}

# small via stack at a point, with pads big enough for the minimum metal area
proc post {lower upper x y} {
    set pad [list [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
    for {set n $lower} {$n <= $upper} {incr n} {rect m$n {*}$pad}
    stack $lower $upper [grow [list $x $y $x $y] 0.1]
}

# label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# one kit device in a cell of its own
proc device {name type params} {
    load $name
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] $params]
    save $name
}

# place a device or block cell with its origin at x y
proc place {cell x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
}

# wire from x1 y1 to x2 y2, horizontal or vertical, of width w
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# vertical strap in parallel stripes, each a list {x1 x2}, with its geometry printed for the
# top-level resistance (sheet values from the kit's metal resistors)
array set sheet [list m6 [dict get [sg13g2::rm6_defaults] rho] m7 [dict get [sg13g2::rm7_defaults] rho]]
proc strap {name layer stripes y1 y2} {
    global sheet
    set width 0.0
    foreach stripe $stripes {
        lassign $stripe x1 x2
        rect $layer $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
        set width [expr {$width + $x2 - $x1}]
    }
    set length [expr {abs($y2 - $y1)}]
    set squares [expr {$length / $width}]
    puts [format "strap %s: %s %.1f um long, %.1f um wide in %d stripes, %.2f sq, %.4f ohm" \
        $name [dict get {m6 TopMetal1 m7 TopMetal2} $layer] $length $width [llength $stripes] $squares \
        [expr {$squares * $sheet($layer)}]]
}

# x of source/drain strip k of a multi-finger device centred at x
proc strip {x k nf l} {
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}

# ---------------------------------------------------------------- bridge

# switch devices and decoupling array
device mp_sw sg13_hv_pmos {w 20 l 0.4 nf 120 guard 1 conn_gates 1 viasrc 90 viadrn 90 doports 0}
device mn_sw sg13_hv_nmos {w 10 l 0.45 nf 120 guard 1 conn_gates 1 viasrc 90 viadrn 90 doports 0}
device cd_array cap_cmim {w 75 l 72 nx 3 ny 4 doports 0}

# leg centre, nMOS row and the four pMOS rows
set leg 60.0
set yn 0.0
set yp {23.0 45.72 68.44 91.16}
set ytop [lindex $yp end]

load rect_bridge
foreach side {-1 1} {
    set x [expr {$side * $leg}]
    place mn_sw $x $yn
    foreach y $yp {place mp_sw $x $y}
}

# connect the strips of one row: drains or sources (parity) in one half (+1 upper, -1 lower)
proc band {x y nf l half parity top} {
    set reach [expr {$half * 0.4}]
    set y1 [expr {$y + $half * 0.4}]
    set y2 [expr {$y + $half * $top}]
    set ylo [expr {min($y1, $y2)}]
    set yhi [expr {max($y1, $y2)}]
    rect m3 [expr {[strip $x 0 $nf $l] - 0.15}] [expr {$ylo - 0.1}] [expr {[strip $x $nf $nf $l] + 0.15}] [expr {$yhi + 0.1}]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set xs [strip $x $k $nf $l]
        rect via2 [expr {$xs - 0.1}] $ylo [expr {$xs + 0.1}] $yhi
    }
    list [strip $x 0 $nf $l] $ylo [strip $x $nf $nf $l] $yhi
}

# take a band up to TopMetal1, and on to TopMetal2 where asked
proc riser {area upper} {
    lassign $area x1 y1 x2 y2
    stack 3 5 $area
    set inner [list $x1 [expr {$y1 + 0.9}] $x2 [expr {$y2 - 0.9}]]
    rect m5 {*}$area
    stack 5 6 $inner
    if {$upper == 7} {
        stack 6 7 [list $x1 [expr {$y1 + 0.9}] $x2 [expr {$y2 - 0.9}]]
    }
    list $x1 [expr {$y1 + 0.58}] $x2 [expr {$y2 - 0.58}]
}

set sp_bands {}
foreach side {-1 1} {
    set x [expr {$side * $leg}]

    # nMOS drains up to the AC plate, sources to the VSS strap on TopMetal1
    riser [band $x $yn 120 0.45 1 0 4.3] 7
    set s_band [riser [band $x $yn 120 0.45 -1 1 4.3] 6]
    set s_band_$side $s_band

    # pMOS drains and sources; the top row has its sources in the upper half
    foreach y $yp {
        set dhalf [expr {$y == $ytop ? -1 : 1}]
        riser [band $x $y 120 0.4 $dhalf 0 8.7] 7
        lappend sp_bands [riser [band $x $y 120 0.4 [expr {-$dhalf}] 1 8.7] 6]
    }
}

# guard ring on a centre line; the tap is widened to 0.5 um for the thick-oxide marker width
proc guard {kind x1 y1 x2 y2} {
    set diff [dict get {n hvnsd p hvpsd} $kind]
    tech unlock *
    if {$kind eq "n"} {
        foreach area [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
            rect nwell {*}[grow $area 0.92]
        }
    }
    foreach area [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
        rect $diff {*}[grow $area 0.25]
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::guard_ring_draw [dict get {n hvnsc p hvpsc} $kind] $diff
    tech revert
}

# body ties: each pMOS ring to its source band, through the left ring segment
proc ring_tie {xr y1 y2} {
    rect m1 [expr {$xr - 0.15}] $y1 [expr {$xr + 0.15}] $y2
    rect via1 [expr {$xr - 0.1}] $y1 [expr {$xr + 0.1}] $y2
    rect via2 [expr {$xr - 0.1}] $y1 [expr {$xr + 0.1}] $y2
    rect m3 [expr {$xr - 0.15}] [expr {$y1 - 0.1}] [expr {$xr + 0.15}] [expr {$y2 + 0.1}]
}

foreach side {-1 1} {
    set x [expr {$side * $leg}]
    set x0 [strip $x 0 120 0.4]
    set xn [strip $x 120 120 0.4]
    foreach y $yp {
        set shalf [expr {$y == $ytop ? 1 : -1}]
        set ya [expr {$y + $shalf * 0.4}]
        set yb [expr {$y + $shalf * 8.7}]
        set ylo [expr {min($ya, $yb)}]
        set yhi [expr {max($ya, $yb)}]
        foreach xr [list [expr {$x0 - 0.51}] [expr {$xn + 0.51}]] {
            ring_tie $xr $ylo $yhi
            rect m3 [expr {min($xr, $x0) - 0.15}] [expr {$ylo - 0.1}] [expr {max($xr, $xn) + 0.15}] [expr {$yhi + 0.1}]
        }
    }

    # guard rings: n-well ring around the nMOS switch, p+ ring around the pMOS well
    guard n [expr {$x - 52.81}] [expr {$yn - 8.09}] [expr {$x + 52.81}] [expr {$yn + 8.09}]
    guard p [expr {$x - 49.28}] [expr {[lindex $yp 0] - 12.56}] [expr {$x + 49.28}] [expr {$ytop + 12.56}]
}

# gate lines: nMOS from the lower bar, pMOS from the upper bar to the cross-coupling spines
# MP1 takes AC2 from the top drain band of MP2 and MP2 takes AC1 from the bottom one of MP1,
# so the two feeds cross the centre at different heights.
foreach side {-1 1} {
    set x [expr {$side * $leg}]
    set x0 [strip $x 0 120 0.45]
    set xn [strip $x 120 120 0.45]
    rect via2 [expr {$x0 + 0.3}] [expr {$yn - 5.32}] [expr {$xn - 0.3}] [expr {$yn - 5.12}]
    rect m3 $x0 [expr {$yn - 5.37}] $xn [expr {$yn - 5.07}]
    set gate_$side [list $x0 [expr {$yn - 5.37}] $xn [expr {$yn - 5.07}]]

    set x0 [strip $x 0 120 0.4]
    set xn [strip $x 120 120 0.4]
    set inner [expr {$side < 0 ? $xn : $x0}]
    foreach y $yp {
        rect via2 [expr {$x0 + 0.3}] [expr {$y + 10.12}] [expr {$xn - 0.3}] [expr {$y + 10.32}]
        rect m3 $x0 [expr {$y + 10.07}] $xn [expr {$y + 10.37}]
        wire m3 0.3 $inner [expr {$y + 10.22}] [expr {$side * 4.0}] [expr {$y + 10.22}]
        post 3 4 [expr {$side * 4.0}] [expr {$y + 10.22}]
    }
}
set y0 [lindex $yp 0]
rect m3 -4.3 [expr {$ytop - 2.3}] 13.2 [expr {$ytop - 0.5}]
post 3 4 -4.0 [expr {$ytop - 1.4}]
wire m4 0.4 -4.0 [expr {$y0 + 10.22}] -4.0 [expr {$ytop + 10.22}]
rect m3 -13.2 [expr {$y0 + 0.5}] 4.3 [expr {$y0 + 2.3}]
post 3 4 4.0 [expr {$y0 + 1.4}]
wire m4 0.4 4.0 [expr {$y0 + 1.4}] 4.0 [expr {$ytop + 10.22}]

# decoupling arrays beside the legs, bottom plates joined on Metal5, top plates up to TopMetal2
set mim_x 264.9
set mim_y -43.3
set mim_half {114.9 147.3}
foreach side {-1 1} {
    set xc [expr {$side * $mim_x}]
    place cd_array $xc $mim_y
    foreach dx {-38.4 38.4} {
        rect m5 [expr {$xc + $dx - 1.0}] [expr {$mim_y - 140.0}] [expr {$xc + $dx + 1.0}] [expr {$mim_y + 140.0}]
    }
    foreach dy {-73.8 0.0 73.8} {
        rect m5 [expr {$xc - 110.0}] [expr {$mim_y + $dy - 1.0}] [expr {$xc + 110.0}] [expr {$mim_y + $dy + 1.0}]
    }
}
set mim_top [expr {$mim_y + [lindex $mim_half 1]}]
set mim_bottom [expr {$mim_y - [lindex $mim_half 1]}]
set mim_outer [expr {$mim_x + [lindex $mim_half 0]}]

# bottom plates to the p+ ring of the pMOS well
foreach side {-1 1} {
    set xr [expr {$side * ($leg + 49.28)}]
    post 1 5 $xr 102.0
    wire m5 1.0 $xr 102.0 [expr {$side * ($mim_x - 110.0)}] 102.0
}

# pMOS sources on TopMetal1, joined across the centre and taken up to the SP plates
foreach area $sp_bands {
    lassign $area x1 y1 x2 y2
    if {$x1 < 0} {
        rect m6 -124.0 $y1 $x2 $y2
        rect m6 $x2 $y1 [expr {-$x2}] $y2
        stack 6 7 [list -123.5 [expr {$y1 + 0.5}] -114.5 [expr {$y2 - 0.5}]]
    } else {
        rect m6 $x1 $y1 124.0 $y2
        stack 6 7 [list 114.5 [expr {$y1 + 0.5}] 123.5 [expr {$y2 - 0.5}]]
    }
}
# TopMetal2 wider than 30 um needs slits, so the plates are 25.9 um stripes. TopMetal2 beside a
# line wider than 5 um over a run of more than 50 um keeps 5 um of space, so the stripes are
# 5.2 um apart, the first 5.2 um from the AC plates, and the bar 5.2 um above the AC plates.
set bar_y1 [expr {$ytop + 4.2}]
set bar_y2 [expr {$ytop + 11.8}]
foreach side {-1 1} {
    set xc [expr {$side * $mim_x}]
    for {set i 0} {112.5 + 31.1 * $i < $mim_outer} {incr i} {
        set xa [expr {$side * (112.5 + 31.1 * $i)}]
        set xb [expr {$side * (138.4 + 31.1 * $i)}]
        set sx1 [expr {min($xa, $xb)}]
        set sx2 [expr {max($xa, $xb)}]
        rect m7 $sx1 $mim_bottom $sx2 $bar_y1
        foreach dx {-76.8 0.0 76.8} {
            set ux1 [expr {max($sx1, $xc + $dx - 35.0)}]
            set ux2 [expr {min($sx2, $xc + $dx + 35.0)}]
            if {$ux2 - $ux1 < 2.0} continue
            foreach dy {-110.7 -36.9 36.9 110.7} {
                stack 6 7 [list $ux1 [expr {$mim_y + $dy - 33.0}] $ux2 [expr {$mim_y + $dy + 33.0}]]
            }
        }
    }
}
rect m7 [expr {-$mim_outer - 3.0}] $bar_y1 [expr {$mim_outer + 3.0}] $bar_y2

# AC plates over the drain risers
foreach side {-1 1} {
    set x [expr {$side * $leg}]
    foreach dx {-47.3 -14.0 19.3} {
        set xa [expr {$x + $side * $dx}]
        set xb [expr {$x + $side * ($dx + 28.0)}]
        rect m7 [expr {min($xa, $xb)}] [expr {$yn + 1.2}] [expr {max($xa, $xb)}] [expr {$ytop - 1.0}]
    }
}

# bridge pins at the inner ends of the straps
pin SP m7 -14.0 [expr {$bar_y2 - 2.0}] 14.0 $bar_y2
foreach side {-1 1} n {1 2} {
    set x [expr {$side * $leg}]
    pin AC$n m7 [expr {$x - 10.0}] [expr {$yn + 1.2}] [expr {$x + 10.0}] [expr {$yn + 3.2}]
    lassign [set s_band_$side] x1 y1 x2 y2
    pin S$n m6 [expr {$side * 86.0 - 14.0}] $y1 [expr {$side * 86.0 + 14.0}] $y2
    pin G$n m3 {*}[set gate_$side]
}
pin VSS m1 [expr {-$leg - 49.36}] [expr {$y0}] [expr {-$leg - 49.2}] [expr {$y0 + 2.0}]
save rect_bridge

# ---------------------------------------------------------------- rows of small devices
#
# Each device has its gate contact on top only. Its source, drain and ring drop on Metal2 to
# Metal3 tracks in the channel below its row, its gate rises on Metal2 to a track in the channel
# above, and the tracks of one net are joined by a Metal4 spine to the right of the rows.

set pitch 0.6
array set geometry {}

# a transistor cell for rows
proc mos {name type w l {nf 1}} {
    global geometry
    device $name $type [list w $w l $l nf $nf guard 1 conn_gates 1 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 100 doports 0 set_y_to_guard 0.62]
    set geometry($name) [list $type $w $l $nf [expr {$nf / 2.0 * ($l + 0.38) + 0.51}] [expr {$w / 2.0 + 0.895}]]
}

# Metal2 line from y to a track at yt, with its via2 inside the track
proc drop {x y yt} {
    rect m2 [expr {$x - 0.1}] [expr {min($y, $yt) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $yt) + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
}

# source or drain contact down to a track
proc contact_drop {x y yt} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.29}] [expr {$x + 0.13}] [expr {$y + 0.01}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.24}] [expr {$x + 0.1}] [expr {$y - 0.04}]
    drop $x [expr {$y - 0.14}] $yt
}

# place rows bottom-up; each row is a list of {cell D G S B}
# Nets in local get short spines among the devices. A net in down keeps its column clear to the
# bottom of the cell, and a net in up gets a spine even in one channel, because both leave the
# cell by it. The other nets get spines right of the rows, the nets of order first. In every
# channel TRB takes the track nearest the row, the nets of apart come next, and TRA takes the
# outermost track, away from TRB. The track beside TRB, D and OUT stays empty, because the wire
# on these weakly driven nodes of the first stage sets both delays.
proc rows {name rowlist {order {}} {local {}} {down {}} {apart {}} {up {}}} {
    set gap 1.0
    set spaced {TRB D OUT}
    global geometry pitch tracks
    array unset tracks
    load $name

    # channel nets of every row, source/drain below and gate above, in order of preference
    set below {}
    set above {}
    foreach row $rowlist {
        set sd {}
        set g {}
        foreach dev $row {
            lassign $dev cell d gate s b
            foreach n [list $d $s $b] {if {$n ni $sd} {lappend sd $n}}
            if {$gate ni $g} {lappend g $gate}
        }
        foreach chan {sd g} {
            set nets [set $chan]
            set first {}
            foreach net $apart {
                if {$net in $nets && $net ne "TRB"} {lappend first $net}
            }
            set nets [concat $first [lmap net $nets {expr {$net in $first ? [continue] : $net}}]]
            if {"TRA" in $nets && "TRB" in $nets} {
                set nets [lsearch -all -inline -not -regexp $nets {^TR[AB]$}]
                set nets [concat TRB $nets TRA]
            }
            set $chan $nets
        }
        lappend below $sd
        lappend above $g
    }

    # device places along each row and the uses of every net, channel 2i below row i, 2i+1 above
    set xmax 0.0
    set index 0
    foreach row $rowlist {
        set x 0.0
        foreach dev $row {
            lassign $dev cell d gate s b
            lassign $geometry($cell) type w l nf hx hy
            set x [expr {$x + $hx}]
            for {set k 0} {$k <= $nf} {incr k} {
                set net [expr {$k % 2 ? $s : $d}]
                lappend uses($net) [list [expr {2 * $index}] [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]]
            }
            lappend uses($b) [list [expr {2 * $index}] [expr {$x - $hx}]]
            lappend uses($gate) [list [expr {2 * $index + 1}] $x]
            set x [expr {$x + $hx + $gap}]
        }
        set xmax [expr {max($xmax, $x)}]
        incr index
    }

    # local spines near the middle of their uses, each in the first column free over its channels
    # Spines of the nets in apart keep twice the pitch from their neighbours, to halve the coupling.
    set columns {}
    foreach net $local {
        if {![info exists uses($net)]} continue
        set chans [lsort -integer -unique [lmap use $uses($net) {lindex $use 0}]]
        if {[llength $chans] == 1 && $net ni $down && $net ni $up} continue
        set xs [lsort -real [lmap use $uses($net) {lindex $use 1}]]
        set xd [lindex $xs [expr {[llength $xs] / 2}]]
        set c1 [expr {$net in $down ? -1 : [lindex $chans 0]}]
        set c2 [expr {$net in $up ? 1000 : [lindex $chans end]}]
        for {set k 0} {$k < 4000} {incr k} {
            set xc [expr {round(($xd + ($k % 2 ? -1 : 1) * (($k + 1) / 2) * 0.1) * 100.0) / 100.0}]
            if {$xc < 0.5 || $xc > $xmax - 0.5} continue
            set free 1
            foreach column $columns {
                lassign $column cx cc1 cc2 other
                set space [expr {$net in $apart || $other in $apart ? 1.6 : 0.8}]
                if {abs($cx - $xc) < $space && $cc1 <= $c2 && $cc2 >= $c1} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        lappend columns [list $xc $c1 $c2 $net]
        set spine_at($net) $xc
    }

    # tracks shared along a channel by nets whose spans do not meet, in order of preference
    # TRB, D and OUT have the track beside them left empty, and TRA takes a track of its own
    # outside the rest.
    set channels {}
    foreach sd $below g $above {lappend channels $sd $g}
    set chan 0
    foreach nets $channels {
        set taken {}
        set count 0
        foreach net $nets {
            set xs [lmap use $uses($net) {expr {[lindex $use 0] == $chan ? [lindex $use 1] : [continue]}}]
            if {[info exists spine_at($net)]} {lappend xs $spine_at($net)}
            set lo [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
            set hi [expr {$net in $local ? [tcl::mathfunc::max {*}$xs] + 1.0 : 1e9}]
            set t 0
            if {$net eq "TRA"} {
                set t $count
            } else {
                while {1} {
                    set free 1
                    foreach span $taken {
                        lassign $span ts tlo thi
                        if {$ts == $t && $tlo < $hi && $thi > $lo} {set free 0}
                        if {$net in $spaced && $ts == $t + 1 && $tlo < $hi && $thi > $lo} {set free 0}
                    }
                    if {$free} break
                    incr t
                }
            }
            lappend taken [list $t $lo $hi]
            if {$net in $spaced} {lappend taken [list [expr {$t + 1}] $lo $hi]}
            set track($chan,$net) $t
            set count [expr {max($count, $t + ($net in $spaced ? 2 : 1))}]
        }
        set size($chan) $count
        incr chan
    }

    set y [expr {1.0 + $size(0) * $pitch}]
    set index 0
    foreach row $rowlist {
        set height 0.0
        foreach dev $row {
            set height [expr {max($height, 2.0 * [lindex $geometry([lindex $dev 0]) 5])}]
        }
        set cs [expr {2 * $index}]
        set cg [expr {2 * $index + 1}]
        set x 0.0
        set is_p 0
        foreach dev $row {
            lassign $dev cell d gate s b
            lassign $geometry($cell) type w l nf hx hy
            if {$type eq "sg13_hv_pmos"} {set is_p 1}
            set x [expr {$x + $hx}]
            set yc [expr {$y + $hy}]
            place $cell $x $yc

            # source and drain strips, ring tie at the lower left corner
            for {set k 0} {$k <= $nf} {incr k} {
                set xs [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
                set net [expr {$k % 2 ? $s : $d}]
                set yt [expr {$y - 1.0 - $track($cs,$net) * $pitch}]
                contact_drop $xs [expr {$yc - 0.095}] $yt
                lappend tracks($net) [list $yt $xs]
            }
            set xr [expr {$x - $hx}]
            set yt [expr {$y - 1.0 - $track($cs,$b) * $pitch}]
            rect m1 [expr {$xr - 0.15}] [expr {$y - 0.15}] [expr {$xr + 0.15}] [expr {$y + 0.15}]
            rect via1 [expr {$xr - 0.1}] [expr {$y - 0.1}] [expr {$xr + 0.1}] [expr {$y + 0.1}]
            drop $xr $y $yt
            lappend tracks($b) [list $yt $xr]

            # gate up to the channel above the row; a solid bar over the gate vias of several fingers
            set yg [expr {$yc + $w / 2.0 + 0.125}]
            if {$nf > 1} {
                set half [expr {$nf / 2.0 * ($l + 0.38)}]
                rect m2 [expr {$x - $half}] [expr {$yg - 0.2}] [expr {$x + $half}] [expr {$yg + 0.2}]
            }
            set yt [expr {$y + $height + 1.0 + $track($cg,$gate) * $pitch}]
            drop $x $yg $yt
            lappend tracks($gate) [list $yt $x]

            set x [expr {$x + $hx + $gap}]
        }
        if {$is_p} {rect nwell -0.8 [expr {$y - 0.8}] [expr {$x - $gap + 0.8}] [expr {$y + $height + 0.8}]}

        # next row above the gate channel and the next source/drain channel
        incr index
        set next [expr {[info exists size([expr {$cg + 1}])] ? $size([expr {$cg + 1}]) : 0}]
        set y [expr {$y + $height + 2.0 + ($size($cg) + $next) * $pitch + 0.6}]
    }

    # local nets: tracks to their spines, or a track alone for a net in one channel
    set spines {}
    foreach net $local {
        if {![info exists tracks($net)]} continue
        set ys {}
        foreach use $tracks($net) {
            lassign $use yt x
            if {$yt ni $ys} {lappend ys $yt}
            dict lappend start $net,$yt $x
        }
        set ys [lsort -real $ys]
        set y1 [lindex $ys 0]
        set y2 [lindex $ys end]
        if {![info exists spine_at($net)]} {
            set xs [dict get $start $net,$y1]
            wire m3 0.3 [tcl::mathfunc::min {*}$xs] $y1 [tcl::mathfunc::max {*}$xs] $y1
            continue
        }
        set xc $spine_at($net)
        foreach yt $ys {
            set ends [concat [dict get $start $net,$yt] $xc]
            wire m3 0.3 [tcl::mathfunc::min {*}$ends] $yt [tcl::mathfunc::max {*}$ends] $yt
            post 3 4 $xc $yt
        }
        if {$net in $up} {set y2 [expr {$y2 + 1.0}]}
        wire m4 0.4 $xc $y1 $xc $y2
        dict set spines $net [list $xc $y1 $y2]
    }

    # the other nets on tracks to spines right of the rows, joined over every track of their net
    set xs [expr {$xmax + 1.0}]
    set names [lsort [array names tracks]]
    foreach net $local {
        set names [lsearch -all -inline -not -exact $names $net]
    }
    foreach net [lreverse $order] {
        if {$net in $names} {set names [concat $net [lsearch -all -inline -not -exact $names $net]]}
    }
    foreach net $names {
        set ys {}
        foreach use $tracks($net) {
            lassign $use yt x
            if {$yt ni $ys} {lappend ys $yt}
            dict lappend start $net,$yt $x
        }
        foreach yt $ys {
            set x0 [tcl::mathfunc::min {*}[dict get $start $net,$yt]]
            wire m3 0.3 $x0 $yt $xs $yt
            post 3 4 $xs $yt
        }
        set ys [lsort -real $ys]
        wire m4 0.4 $xs [lindex $ys 0] $xs [lindex $ys end]
        dict set spines $net [list $xs [lindex $ys 0] [lindex $ys end]]
        set xs [expr {$xs + 0.8}]
    }
    return $spines
}

# ---------------------------------------------------------------- trim DAC

mos u_dac sg13_hv_pmos 1 10
mos p_sw sg13_hv_pmos 0.3 0.4
mos p_inv sg13_hv_pmos 1 0.4
mos n_inv sg13_hv_nmos 0.5 0.45

# Unit sources in a common-centroid array: R the reference diode (8 units), 4 to 0 the bits,
# C the rounding unit, D a dummy, with a dummy column at each end. The lower three rows turned
# by 180 degrees give the upper three, so every bit except the two single units shares one
# centroid.
set plan {
    {D 4 R 3 4 R 4 D}
    {4 3 R 2 R 4 1 4}
    {D 4 3 0 2 4 3 D}
}
foreach line [lreverse $plan] {
    lappend plan [string map {0 C} [lreverse $line]]
}
set rowlist {}

# unit rows
foreach line $plan {
    set row [list {u_dac VRECT VRECT VRECT VRECT}]
    foreach unit $line {
        if {$unit eq "D"} {
            lappend row {u_dac VRECT VRECT VRECT VRECT}
            continue
        }
        set drain [dict get {R ID 4 N4 3 N3 2 N2 1 N1 0 N0 C NC} $unit]
        lappend row [list u_dac $drain ID VRECT VRECT]
    }
    lappend row {u_dac VRECT VRECT VRECT VRECT}
    lappend rowlist $row
}

# inverters for the bit complements, then the switches at the top, where TRA and TRB leave
# for the comparator
set row {}
foreach bit {0 1 2 3 4} {lappend row [list n_inv TB$bit T$bit VSS VSS]}
lappend row [list n_inv CALB CAL VSS VSS]
lappend rowlist $row
# The TRB switches end the row, and TRB rises on a spine of its own among them, towards the
# comparator input above, because the wire on TRB sets the turn-off delay of the comparator.
set row {}
foreach bit {0 1 2 3 4} {lappend row [list p_inv TB$bit T$bit VRECT VRECT]}
lappend row [list p_inv CALB CAL VRECT VRECT]
foreach bit {0 1 2 3 4} {lappend row [list p_sw N$bit TB$bit TRA VRECT]}
foreach bit {0 1 2 3 4} {lappend row [list p_sw N$bit T$bit TRB VRECT]}
lappend row [list p_sw NC CALB TRB VRECT]
lappend rowlist $row
set dac_spines [rows trim_dac $rowlist {TRA VSS VRECT} TRB {} {} TRB]
foreach net {VRECT VSS ID TRA TRB CAL T0 T1 T2 T3 T4} {
    lassign [dict get $dac_spines $net] x y1 y2
    pin $net m4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}
save trim_dac

# ---------------------------------------------------------------- comparator

mos n_in sg13_hv_nmos 5 0.45
mos n_sw sg13_hv_nmos 8 0.45
mos n_4 sg13_hv_nmos 4 0.45
mos n_1 sg13_hv_nmos 1 0.45
mos n_1l sg13_hv_nmos 1 1
mos n_2 sg13_hv_nmos 2 0.45
mos n_3 sg13_hv_nmos 3 0.45
mos n_6 sg13_hv_nmos 6 0.45
mos n_8x4 sg13_hv_nmos 8 0.45 4
mos n_8x2 sg13_hv_nmos 8 0.45 2
mos n_12x2 sg13_hv_nmos 12 0.45 2
mos n_10x2 sg13_hv_nmos 10 0.45 2
mos n_10x10 sg13_hv_nmos 10 0.45 10
mos p_4l sg13_hv_pmos 4 2
mos p_43l sg13_hv_pmos 4.3 2
mos p_04l sg13_hv_pmos 0.4 2
mos p_12l sg13_hv_pmos 1.2 2
mos p_05 sg13_hv_pmos 0.5 0.4
mos p_1l sg13_hv_pmos 1 1
mos p_2 sg13_hv_pmos 2 0.4
mos p_4 sg13_hv_pmos 4 0.4
mos p_6 sg13_hv_pmos 6 0.4
mos p_8 sg13_hv_pmos 8 0.4
mos p_6x2 sg13_hv_pmos 6 0.4 2
mos p_8x2 sg13_hv_pmos 8 0.4 2
mos p_12x4 sg13_hv_pmos 12 0.4 4
mos p_8x16 sg13_hv_pmos 8 0.4 16
device c_hold cap_cmim {w 16 l 16 doports 0}

# Input devices MA (A), MB (B) and MB2 (C) finger by finger in the order A B C C B A A B C C B A,
# with a grounded dummy at each end.
set inputs [list {n_in VSS VSS VSS VSS}]
foreach unit {A B C C B A A B C C B A} {
    lappend inputs [dict get {A {n_in TRA TRA REF VSS} B {n_in TRB TRA SI VSS} C {n_in D TRA SI VSS}} $unit]
}
lappend inputs {n_in VSS VSS VSS VSS}

set cmp_rows [list \
    {{p_inv CD CMP VDD VDD} {p_2 C CD VDD VDD}} \
    {{n_8x4 PG CMP N25 VSS} {n_8x4 N25 UP VSS VSS} {n_12x2 NGI CMPBO N27 VSS} {n_12x2 N27 DN VSS VSS}
     {n_sw NG NGI VSS VSS} {n_10x10 GATE NG VSS VSS} {n_10x2 GATE ENB VSS VSS} {n_sw GATE CMPB VSS VSS}
     {n_inv CD CMP VSS VSS} {n_1 C CD VSS VSS}} \
    {{n_1l GL GATE VSS VSS} {n_2 GHI GL VSS VSS} {n_2 GLO GATE VSS VSS} {n_1l PGL PG VSS VSS}
     {n_1 UP ENB VSS VSS} {n_1 UP NG VSS VSS} {n_sw UP GHI VSS VSS} {n_2 DN GLO VSS VSS}
     {n_1 DN PGL VSS VSS}} \
    {{n_sw SI CAL VSS VSS} {n_8x2 SM CALB SI VSS} {n_8x2 SM CAL VSS VSS} {n_8x2 SENSE CALB SM VSS}
     {n_8x2 REF VRECT RM VSS} {n_8x2 RM VSS VSS VSS} {n_8x2 RM VRECT VSS VSS} {n_sw REF VSS VSS VSS}} \
    {{n_inv CALB CAL VSS VSS} {n_1 ENB EN NACT VSS} {n_1 ENB CMPB NACT VSS} {n_1 NACT ACT VSS VSS}
     {n_inv EN ENB VSS VSS} {n_2 CMP CMPB VSS VSS} {n_4 CLG CLG TRA VSS} {n_4 VRECT CLG TRB VSS}
     {n_inv TRB TRB VSS VSS} {n_2 D TRA VSS VSS} {n_6 OUT TRB VSS VSS} {n_3 CMPB OUT VSS VSS}
     {n_1 CMPBO OUT VSS VSS}} \
    $inputs \
    {{p_inv CALB CAL VRECT VRECT} {p_inv ENB ACT VRECT VRECT} {p_inv PEN EN VRECT VRECT}
     {p_inv ENB CMPB PEN VRECT} {p_inv EN ENB VRECT VRECT} {p_6x2 CMP CMPB VRECT VRECT}
     {p_4l IB IB VRECT VRECT} {p_4l TRA IB VRECT VRECT} {p_43l TRB IB VRECT VRECT} {p_04l CLG IB VRECT VRECT}
     {p_12l LD IB VRECT VRECT} {p_05 TRB GL LD VRECT} {p_4 D D VRECT VRECT} {p_2 OUT D VRECT VRECT}
     {p_inv CMPB OUT VRECT VRECT} {p_6 CMPBO OUT VRECT VRECT}} \
    {{p_2 GL GATE VRECT VRECT} {p_4 GHI GL VRECT VRECT} {p_1l GLO GATE VRECT VRECT} {p_2 PGL PG VRECT VRECT}
     {p_4 P24A ENB VRECT VRECT} {p_4 P24B NG P24A VRECT} {p_4 UP GHI P24B VRECT} {p_4 PG CMP VRECT VRECT}
     {p_8x2 PG UP VRECT VRECT} {p_6 P26 GLO VRECT VRECT} {p_6 DN PGL P26 VRECT} {p_2 NGI CMPBO VRECT VRECT}
     {p_4 NGI DN VRECT VRECT} {p_8 GATE CMPBO PK VRECT} {p_8 PK ENB VRECT VRECT}} \
    {{p_12x4 NG NGI VRECT VRECT} {p_8x16 GATE PG VRECT VRECT}}]
# Rows in signal order, from the input switches to the output stage, so that each stage of the
# driver chain lies next to the one it drives. The level shifter sits among the rows that CMP
# spans anyway, and the gate level sense on top. Inner nets get short spines among the devices,
# the driver chain first, and the ports keep spines right of the rows. TRB leaves at the bottom,
# to the DAC.
set cmp_rows [lmap index {3 5 4 6 0 7 1 8 2} {lindex $cmp_rows $index}]
set cmp_ports {SENSE VRECT VSS VDD IB TRA CAL ACT GATE C}
set inner {OUT D CMPB CMPBO CMP PG NGI NG N25 N27 TRB}
foreach row $cmp_rows {
    foreach dev $row {
        foreach net [lrange $dev 1 end] {
            if {$net ni $cmp_ports && $net ni $inner} {lappend inner $net}
        }
    }
}
set cmp_spines [rows cmp_cg $cmp_rows {TRA VSS VRECT} $inner TRB [lrange $inner 0 10]]

# port spines extended to the top of the cell, where the core reaches them
proc spine_span {spines top nets} {
    foreach net $nets {
        lassign [dict get $spines $net] x y1 y2
        wire m4 0.4 $x $y2 $x $top
    }
}

# hold capacitor on TRA right of the spines; its top plate reaches Metal5 above it through TopMetal2
box values 0 0 0 0
select top cell
set cmp_box [box values]
set cmp_top [expr {[lindex $cmp_box 3] + 2.0}]
lassign [dict get $cmp_spines TRA] x_tra
lassign [dict get $cmp_spines VSS] x_vss
set cap_x 0.0
dict for {net span} $cmp_spines {set cap_x [expr {max($cap_x, [lindex $span 0] + 12.0)}]}
set cap_y [expr {$cmp_top + 10.0}]
place c_hold $cap_x $cap_y
stack 6 7 [list [expr {$cap_x - 2.0}] [expr {$cap_y - 2.0}] [expr {$cap_x + 2.0}] [expr {$cap_y + 2.0}]]
set pad_y [expr {$cap_y + 12.0}]
rect m7 [expr {$cap_x - 1.2}] $cap_y [expr {$cap_x + 1.2}] [expr {$pad_y + 1.2}]
rect m6 [expr {$cap_x - 1.2}] [expr {$pad_y - 1.2}] [expr {$cap_x + 1.2}] [expr {$pad_y + 1.2}]
stack 6 7 [list [expr {$cap_x - 1.0}] [expr {$pad_y - 1.0}] [expr {$cap_x + 1.0}] [expr {$pad_y + 1.0}]]
stack 5 6 [list [expr {$cap_x - 0.4}] [expr {$pad_y - 0.4}] [expr {$cap_x + 0.4}] [expr {$pad_y + 0.4}]]
wire m5 1.0 $x_tra $pad_y $cap_x $pad_y
stack 4 5 [list [expr {$x_tra - 0.1}] [expr {$pad_y - 0.4}] [expr {$x_tra + 0.1}] [expr {$pad_y + 0.4}]]
wire m5 1.0 [expr {$cap_x - 8.0}] [expr {$cap_y - 8.0}] $x_vss [expr {$cap_y - 8.0}]
post 4 5 $x_vss [expr {$cap_y - 8.0}]
set cmp_top [expr {$cap_y + 15.0}]
# TRB leaves the cell at the bottom, to the DAC below, so its spine is not extended; a port
# spine of the first stage output loaded it with 200 fF and doubled the delay.
spine_span $cmp_spines $cmp_top $cmp_ports
foreach net $cmp_ports {
    lassign [dict get $cmp_spines $net] x y1 y2
    pin $net m4 [expr {$x - 0.2}] [expr {$cmp_top - 1.0}] [expr {$x + 0.2}] $cmp_top
}
lassign [dict get $cmp_spines TRB] x y1 y2
pin TRB m4 [expr {$x - 0.2}] [expr {$y2 - 1.0}] [expr {$x + 0.2}] $y2
save cmp_cg

# ---------------------------------------------------------------- core

# The comparators and DACs lie below the bridge, leg 2 mirrored, with their spines towards the
# centre; the DAC spines pass beside the comparator up to the channel of Metal5 bars under the
# bridge, where the cells are joined.
foreach cell {cmp_cg trim_dac} {
    load $cell
    select top cell
    set size($cell) [box values]
}
spine_span $dac_spines [lindex $size(trim_dac) 3] {VRECT VSS ID TRA TRB CAL T0 T1 T2 T3 T4}
lassign $size(cmp_cg) cx1 cy1 cx2 cy2
lassign $size(trim_dac) dx1 dy1 dx2 dy2
set cmp_y [expr {-30.0 - $cy2}]
set cmp_x [expr {-21.0 - $cx2}]
set dac_y [expr {$cmp_y + $cy1 - 2.0 - $dy2}]
set dac_x [expr {-2.0 - $dx2}]
set core_bottom [expr {$dac_y + $dy1 - 2.0}]
set core_top [expr {$ytop + 30.0}]

load rect_core
place rect_bridge 0 0
place cmp_cg $cmp_x $cmp_y
place trim_dac $dac_x $dac_y
place cmp_cg [expr {-$cmp_x}] $cmp_y h
place trim_dac [expr {-$dac_x}] $dac_y h

# spine positions in the core, leg 1 at negative x
proc spine_x {side cell net} {
    global cmp_x dac_x cmp_spines dac_spines
    if {$cell eq "cmp_cg"} {
        set x [expr {$cmp_x + [lindex [dict get $cmp_spines $net] 0]}]
    } else {
        set x [expr {$dac_x + [lindex [dict get $dac_spines $net] 0]}]
    }
    expr {$side * -$x}
}
set cell_top(cmp_cg) [expr {$cmp_y + $cy2}]
set cell_top(trim_dac) [expr {$dac_y + $dy2}]

# a bar joins the spines of one net; each spine rises from its cell to the bar
set bar_y -12.0
proc bar {net ends} {
    global bar_y cell_top
    set xs {}
    foreach end $ends {
        if {[llength $end] == 1} {
            lappend xs $end
            continue
        }
        lassign $end side cell name
        set x [spine_x $side $cell $name]
        wire m4 0.4 $x $cell_top($cell) $x $bar_y
        post 4 5 $x $bar_y
        lappend xs $x
    }
    wire m5 0.4 [tcl::mathfunc::min {*}$xs] $bar_y [tcl::mathfunc::max {*}$xs] $bar_y
    set y $bar_y
    set bar_y [expr {$bar_y - 1.0}]
    return $y
}

# first stage nodes straight down to the DAC, through the gap between the cells
foreach side {-1 1} {
    foreach net {TRA TRB} dy {0.45 1.35} {
        set y [expr {$cmp_y + $cy1 - $dy}]
        set xc [spine_x $side cmp_cg $net]
        set xd [spine_x $side trim_dac $net]
        wire m4 0.4 $xc [expr {$cmp_y + [lindex [dict get $cmp_spines $net] 1]}] $xc $y
        wire m4 0.4 $xd $cell_top(trim_dac) $xd $y
        post 4 5 $xc $y
        post 4 5 $xd $y
        wire m5 0.4 $xc $y $xd $y
    }
}

# nets between the cells
foreach net {VRECT VSS CAL VDD ACT} {
    if {$net in {VDD ACT}} {
        set bar_at($net) [bar $net [list "-1 cmp_cg $net" "1 cmp_cg $net"]]
    } else {
        set bar_at($net) [bar $net [list "-1 cmp_cg $net" "1 cmp_cg $net" "-1 trim_dac $net" "1 trim_dac $net"]]
    }
}
foreach side {-1 1} n {1 2} {

    # switch gate from the lower gate bar of the nMOS switch
    set xg [expr {$side * 100.0}]
    set yg [bar G$n [list $xg "$side cmp_cg GATE"]]
    post 3 4 $xg [expr {$yn - 5.22}]
    wire m4 0.4 $xg [expr {$yn - 5.22}] $xg $yg
    post 4 5 $xg $yg
    box values [expr {$xg - 0.2}]um [expr {$yg - 0.2}]um [expr {$xg + 0.2}]um [expr {$yg + 0.2}]um
    label G$n c metal5

    # comparator input bar, tapped from the coil strap below
    set sense_y($side) [bar SENSE$n [list [expr {$side * $leg}] "$side cmp_cg SENSE"]]
}

# ground bar on to the bottom plates of both arrays
wire m5 0.4 [expr {-$mim_x + 110.0}] $bar_at(VSS) [expr {$mim_x - 110.0}] $bar_at(VSS)

# straps from the bridge to the core edge
# The coil strap continues the two outer AC plates on TopMetal2, and the VSS strap lies under it
# on TopMetal1 in three stripes, as wide as the space beside the hold capacitor allows. Stripes
# stay under 35 um so that no plate needs slits.
strap VRECT m7 {{-14.0 14.0}} $bar_y2 $core_top
foreach side {-1 1} n {1 2} {
    set ac {}
    foreach dx {-47.3 -14.0} {
        set xa [expr {$side * ($leg - $dx)}]
        set xb [expr {$side * ($leg - $dx - 28.0)}]
        lappend ac [list [expr {min($xa, $xb)}] [expr {max($xa, $xb)}]]
    }
    strap AC$n m7 $ac [expr {$yn + 1.2}] $core_bottom
    set s {}
    foreach x {40.0 64.2 88.5} {
        set xa [expr {$side * $x}]
        set xb [expr {$side * ($x + 21.3)}]
        lappend s [list [expr {min($xa, $xb)}] [expr {max($xa, $xb)}]]
    }
    lassign [set s_band_$side] x1 y1 x2 y2
    strap S$n m6 $s $y2 $core_bottom
    set strap_ac($side) $ac
    set strap_s($side) $s

    # sense tap down from TopMetal2 through a notch in the VSS strap
    # Erasing TopMetal1 takes the vias above and below it too, so the tap is drawn after the notch.
    set xs [expr {$side * $leg}]
    set ys $sense_y($side)
    box values [expr {$xs - 3.4}]um [expr {$ys - 3.4}]um [expr {$xs + 3.4}]um [expr {$ys + 3.4}]um
    erase m6
    rect m6 [expr {$xs - 1.2}] [expr {$ys - 1.2}] [expr {$xs + 1.2}] [expr {$ys + 1.2}]
    stack 6 7 [list [expr {$xs - 1.0}] [expr {$ys - 1.0}] [expr {$xs + 1.0}] [expr {$ys + 1.0}]]
    stack 5 6 [list [expr {$xs - 0.4}] [expr {$ys - 0.4}] [expr {$xs + 0.4}] [expr {$ys + 0.4}]]
}

# core pins: supplies and shared controls on their bars, the rest on spine tops
pin SP m7 -14.0 [expr {$core_top - 2.0}] 14.0 $core_top
foreach side {-1 1} n {1 2} {
    foreach {net layer} {AC m7 S m6} {
        set xs [concat {*}[set strap_[string tolower $net]($side)]]
        pin $net$n $layer [tcl::mathfunc::min {*}$xs] $core_bottom [tcl::mathfunc::max {*}$xs] [expr {$core_bottom + 3.0}]
    }
}
foreach net {VRECT VSS CAL VDD ACT} {
    set x [spine_x -1 cmp_cg $net]
    pin $net m5 [expr {$x - 0.2}] [expr {$bar_at($net) - 0.2}] [expr {$x + 0.2}] [expr {$bar_at($net) + 0.2}]
}
foreach side {-1 1} n {1 2} {
    foreach {net cell name} [list IB$n cmp_cg IB C$n cmp_cg C ID$n trim_dac ID] {
        set x [spine_x $side $cell $name]
        pin $net m4 [expr {$x - 0.2}] [expr {$cell_top($cell) - 2.0}] [expr {$x + 0.2}] $cell_top($cell)
    }
    foreach bit {0 1 2 3 4} {
        set x [spine_x $side trim_dac T$bit]
        pin T${n}_$bit m4 [expr {$x - 0.2}] [expr {$cell_top(trim_dac) - 2.0}] [expr {$x + 0.2}] $cell_top(trim_dac)
    }
}
save rect_core

# write each block with its pins, then the core with the pins of the blocks removed
foreach cell {rect_bridge trim_dac cmp_cg} {
    load $cell
    gds write ../gds/$cell.gds
}
foreach cell {rect_bridge trim_dac cmp_cg} {
    load $cell
    box values -1000um -1000um 1000um 1000um
    erase labels
}
load rect_core
gds write ../gds/rect_core.gds
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "rect_core: %.1f x %.1f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
quit -noprompt
