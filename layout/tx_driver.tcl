# tx_driver layout: Magic batch script, devices from the kit's generators (make gds runs it through
# layout/batch.tcl); writes build/layout/tx_driver.gds and build/layout/tx_driver.report

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
load tx_driver -silent
snap internal
drc off

# electromigration limits: the technology LEF's DC figures at 90 C, derated by 1.8 to 105 C
# (Black's law, n = 2, 0.9 eV)
set DERATE 1.8
array set LIMIT [list via1 [expr {0.29 / $DERATE}] via2 [expr {0.48 / $DERATE}] via3 [expr {0.48 / $DERATE}] \
    metal2 [expr {2.8 / $DERATE}] metal3 [expr {6.8 / $DERATE}] metal4 [expr {6.8 / $DERATE}]]

# units and primitives (um in, 5 nm internal units out)

proc iu {x} { return [expr {round($x * 200.0)}] }

# via positions on a 10 nm grid, so that every cut lands whole
proc grid {x} { return [expr {round($x * 100.0) / 100.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [iu $x1]i [iu $y1]i [iu $x2]i [iu $y2]i
    paint $layer
}

proc mcon {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# via1, metal1 and metal2 stretched along x (h) or y (v), with a column of cuts when
# asked (Magic tiles a via area into cuts at a 0.32 um pitch)
proc via1 {x y {dir v} {cuts 1}} {
    set hy [expr {0.13 + 0.16 * ($cuts - 1)}]
    if {$dir eq "v"} { set ex 0.13; set ey [expr {$hy + 0.03}] } else { set ex 0.16; set ey $hy }
    rect metal1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    rect metal2 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $hy}] [expr {$x + 0.13}] [expr {$y + $hy}]
}

# via2 with a column of cuts at a 0.4 um pitch
proc via2 {x y {cuts 1}} {
    set hy [expr {0.14 + 0.2 * ($cuts - 1)}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - $hy - 0.045}] [expr {$x + 0.14}] [expr {$y + $hy + 0.045}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - $hy - 0.025}] [expr {$x + 0.165}] [expr {$y + $hy + 0.025}]
    rect via2 [expr {$x - 0.14}] [expr {$y - $hy}] [expr {$x + 0.14}] [expr {$y + $hy}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal1 to metal3 on one spot
proc stack13 {x y {dir h}} {
    via1 $x $y $dir
    via2 $x $y
}

# a device is wired for its current (wide straps, via columns, many drops) when it has a pad
# terminal or carries more than a via2 cut takes; only the pad devices lose half their metal1
proc heavy {current nets} {
    set pad [expr {"OUTP" in $nets || "OUTN" in $nets}]
    return [expr {$current > 0 && ($pad || $current > 0.2)}]
}

proc pad_device {current nets} {
    return [expr {$current > 0 && ("OUTP" in $nets || "OUTN" in $nets)}]
}

# source and drain stripe pitch of the kit's MOS generator
proc stripe_pitch {l} {
    if {$l < 0.19} { return 0.48 }
    return [expr {$l + 0.29}]
}

# the generator's own cell names come from a short hash that can repeat for other sizes, so
# each size gets a cell named after its parameters
proc device_cell {gencell params} {
    set name $gencell
    foreach {key value} $params { append name _$key[string map {. p - m} $value] }
    if {[cellname list exists $name] eq 0} {
        set parameters [sky130::${gencell}_check [dict merge [sky130::${gencell}_defaults] $params]]
        cellname create $name
        pushstack $name
        sky130::${gencell}_draw $parameters
        property library sky130
        property gencell $gencell
        property parameters $parameters
        popstack
    }
    return $name
}

# a generator device with its lower left corner at (left, bottom); returns its size
proc place {name gencell left bottom params} {
    set cell [device_cell $gencell $params]
    box values 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    set b [box values]
    set dx [expr {[iu $left] - [lindex $b 0]}]
    set dy [expr {[iu $bottom] - [lindex $b 1]}]
    if {$dx >= 0} { move e ${dx}i } else { move w [expr {-$dx}]i }
    if {$dy >= 0} { move n ${dy}i } else { move s [expr {-$dy}]i }
    select clear
    set width [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}]
    set height [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]
    return [list $width $height]
}

# sizes: total width W in fingers of at most wmax
proc fingers {W wmax} {
    set nf [expr {max(1, int(ceil(double($W) / $wmax - 1e-9)))}]
    set w [expr {round(double($W) / $nf * 100.0) / 100.0}]
    return [list $w $nf]
}

# stripes of one terminal to their nearest drops: the largest drop current and the largest
# current along the strap on either side of a drop
proc terminal_currents {current stripes drops} {
    if {$drops eq "" || $stripes eq ""} { return {0.0 0.0 0.0} }
    set each [expr {double($current) / [llength $stripes]}]
    foreach d $drops { set left($d) 0.0; set right($d) 0.0 }
    foreach x $stripes {
        set best [lindex $drops 0]
        foreach d $drops { if {abs($x - $d) < abs($x - $best)} { set best $d } }
        if {$x < $best} { set left($best) [expr {$left($best) + $each}] } else { set right($best) [expr {$right($best) + $each}] }
    }
    set drop 0.0
    set strap 0.0
    foreach d $drops {
        set drop [expr {max($drop, $left($d) + $right($d))}]
        set strap [expr {max($strap, $left($d), $right($d))}]
    }
    return [list $each $drop $strap]
}

# terminals of a placed transistor: metal2 straps on the stripes, metal1 gate bars,
# a body rail on the guard ring's lower side, and a drop position for every terminal;
# a device that carries a pad current (current in mA) gets straps as wide as its fingers
# allow, up to five via1 cuts a stripe and drops of up to five via2 cuts
proc mos_terminals {row inst sl sr cx cy w l nf h nets pad {current 0}} {
    global EM
    lassign $nets a g b body
    set p [stripe_pitch $l]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [grid [expr {$cx + ($k - $nf / 2.0) * $p}]] }
    set top [expr {ceil(($cy + $w / 2.0 + $pad) * 100.0) / 100.0}]
    set bottom [expr {floor(($cy - $w / 2.0 - $pad) * 100.0) / 100.0}]
    set rail [grid [expr {$cy - $h / 2.0 + 0.265}]]
    rect metal1 [expr {$sl + 0.25}] [expr {$top - 0.13}] [expr {$sr - 0.25}] [expr {$top + 0.13}]
    rect metal1 [expr {$sl + 0.25}] [expr {$bottom - 0.13}] [expr {$sr - 0.25}] [expr {$bottom + 0.13}]
    rect metal1 [expr {$sl + 0.25}] [expr {$rail - 0.115}] [expr {$sr - 0.25}] [expr {$rail + 0.115}]
    set heavy [heavy $current $nets]
    if {$nf == 1} {
        set half 0.15
        set cuts [expr {$heavy && $w >= 1.0 ? 2 : 1}]
        set v2 1
        set cy [grid $cy]
        set cx [grid $cx]
        via1 [lindex $xs 0] $cy v $cuts
        via1 [lindex $xs 1] $cy v $cuts
        rect metal2 [expr {$sl + 0.25}] [expr {$cy - 0.15}] [expr {[lindex $xs 0] + 0.13}] [expr {$cy + 0.15}]
        rect metal2 [expr {[lindex $xs 1] - 0.13}] [expr {$cy - 0.15}] [expr {$sr - 0.25}] [expr {$cy + 0.15}]
        set reach [expr {$p / 2.0 + 0.6}]
        set spots [list [list a [expr {$cx - $reach}]] [list g $cx] [list b [expr {$cx + $reach}]] \
            [list body [expr {$cx + $reach + 0.75}]]]
        set ya $cy
        set yb $cy
    } else {
        set ya [grid [expr {$cy + $w / 4.0}]]
        set yb [grid [expr {$cy - $w / 4.0}]]
        set half [expr {$heavy ? min(1.05, $w / 4.0 - 0.1) : 0.2}]
        set cuts [expr {$heavy ? min(5, int((2 * $half - 0.32) / 0.32) + 1) : 1}]
        set v2 [expr {$heavy ? min(5, int((2 * $half - 0.37) / 0.4) + 1) : 1}]
        for {set k 0} {$k <= $nf} {incr k} {
            via1 [lindex $xs $k] [expr {$k % 2 ? $yb : $ya}] v $cuts
        }
        rect metal2 [expr {$sl + 0.25}] [expr {$ya - $half}] [expr {$sr - 0.25}] [expr {$ya + $half}]
        rect metal2 [expr {$sl + 0.25}] [expr {$yb - $half}] [expr {$sr - 0.25}] [expr {$yb + $half}]
        # a via2 on a strap keeps clear of that strap's via1s: a-drops away from the even
        # stripes, b-drops away from the odd ones
        # on a heavy device source and drain drops alternate 0.7 um apart over the stripes,
        # and the gate and body drop at the ends of its wider slot
        set spots {}
        set roles [expr {$heavy ? {b a} : {a g b body}}]
        set pitch [expr {$heavy ? 0.7 : 0.75}]
        set start [expr {$heavy ? $sl + 1.25 : $sl + 0.55}]
        set stop [expr {$heavy ? $sr - 1.25 : $sr - 0.55}]
        if {$heavy} { lappend spots [list g [grid [expr {$sl + 0.55}]]] }
        set k 0
        set last -1e9
        for {set x $start} {$x <= $stop} {set x [expr {$x + 0.05}]} {
            if {$x - $last < $pitch} { continue }
            set role [lindex $roles [expr {$k % [llength $roles]}]]
            set clear 1
            if {$role eq "a" || $role eq "b"} {
                for {set j [expr {$role eq "a" ? 0 : 1}]} {$j <= $nf} {incr j 2} {
                    if {abs($x - [lindex $xs $j]) < 0.3} { set clear 0 }
                }
            }
            if {!$clear} { continue }
            lappend spots [list $role [grid $x]]
            set last $x
            incr k
        }
        if {$heavy} { lappend spots [list body [grid [expr {$sr - 0.55}]]] }
        if {$k < 4 - 2 * $heavy} { error "device at $cx has room for $k of its four drops" }
    }
    set da {}
    set db {}
    foreach spot $spots {
        lassign $spot role x
        if {$role eq "a"} { lappend da $x }
        if {$role eq "b"} { lappend db $x }
    }
    set stripes_a {}
    set stripes_b {}
    for {set k 0} {$k < [llength $xs]} {incr k} { lappend stripes_[expr {$k % 2 ? "b" : "a"}] [lindex $xs $k] }
    set peak_a [lindex [terminal_currents $current $stripes_a $da] 1]
    set peak_b [lindex [terminal_currents $current $stripes_b $db] 1]
    foreach spot $spots {
        lassign $spot role x
        switch $role {
            a { via2 $x $ya $v2; drop $row $a $x $ya $heavy $peak_a }
            b { via2 $x $yb $v2; drop $row $b $x $yb $heavy $peak_b }
            g { stack13 $x $top; stack13 $x $bottom; drop $row $g $x $top }
            body { stack13 $x $rail; drop $row $body $x $rail }
        }
    }
    if {$current > 0} {
        set EM($inst) [list $row $current $nets $xs $da $db [expr {2 * $half}] $cuts $v2]
    }
}

# a drop is a metal3 line from a terminal down to its net's track in the row's channel
proc drop {row net x y {heavy 0} {current 0}} {
    global DROPS PAD_DROPS
    if {$net in {OUTP OUTN}} {
        lappend PAD_DROPS($row) [list $net $x $y $heavy]
        return
    }
    lappend DROPS($row) [list $net $x $y $heavy $current]
}

# pad buses: a metal4 bus a pad over its own devices, below their lowest pad strap, fed from
# each pad drop by a metal3 jog and a column of via3 cuts; pad_spines runs each bus to its
# spine in the middle of the cluster
proc via3_column {x y cuts} {
    set hy [expr {0.16 + 0.2 * ($cuts - 1)}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - $hy - 0.06}] [expr {$x + 0.2}] [expr {$y + $hy + 0.06}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - $hy - 0.065}] [expr {$x + 0.2}] [expr {$y + $hy + 0.065}]
    rect via3 [expr {$x - 0.16}] [expr {$y - $hy}] [expr {$x + 0.16}] [expr {$y + $hy}]
}

proc buses {row width} {
    global PAD_DROPS BUS
    if {![info exists PAD_DROPS($row)]} { return }
    set low 1e9
    foreach d $PAD_DROPS($row) { set low [expr {min($low, [lindex $d 2])}] }
    set y [grid [expr {$low - 2.3}]]
    set cuts [expr {min(5, int(($width - 0.45) / 0.4) + 1)}]
    foreach net {OUTP OUTN} {
        set xs {}
        foreach d $PAD_DROPS($row) {
            lassign $d n x yt heavy
            if {$n ne $net} { continue }
            rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $yt
            via3_column $x $y $cuts
            lappend xs $x
        }
        if {$xs eq ""} { continue }
        set BUS($row,$net) [list $y $width [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] \
            [llength $xs] $cuts]
    }
}

# one row of devices, left to right, bottoms aligned; returns the row's right end and height
#   mos NAME MODEL W L WMAX {source gate drain body}
#   res NAME MODEL L {top bottom body} ?legs?
#   cap NAME W L {top bottom}
#   gap WIDTH
# direction -1 places the devices leftwards from left, which is then the row's right end
proc row {name left bottom specs {spacing 0.6} {direction 1}} {
    global ROWS
    set x $left
    set tallest 0
    foreach spec $specs {
        set kind [lindex $spec 0]
        if {$kind eq "gap"} { set x [expr {$x + $direction * [lindex $spec 1]}]; continue }
        if {$kind eq "mos"} {
            lassign $spec kind inst model W l wmax nets current
            if {$current eq ""} { set current 0 }
            lassign [fingers $W $wmax] w nf
            set params [list w $w l $l nf $nf viagb 100]
            # a pad switch, sink or cascode keeps metal1 on each stripe's strap half only, so
            # that the source and drain stripes do not face each other on metal1
            if {[pad_device $current $nets] && $nf > 1 && ![string match *lvt $model]} {
                lappend params viadrn -50 viasrc +50
            }
            lassign [place $inst sky130_fd_pr__$model $x $bottom $params] width height
            set minslot [expr {$nf == 1 ? 4.0 + $l : 4.4}]
            set slot [expr {max($width + ([heavy $current $nets] && $nf > 1 ? 1.6 : 0.0), $minslot)}]
            set shift [expr {($slot - $width) / 2.0}]
            if {$direction < 0} {
                select cell $inst; move w [iu [expr {$slot - $shift}]]i; select clear
                set x [expr {$x - $slot}]
            } elseif {$shift > 0} {
                select cell $inst; move e [iu $shift]i; select clear
            }
            set cx [expr {$x + $slot / 2.0}]
            set cy [expr {$bottom + $height / 2.0}]
            # gate contacts sit 45 nm further out on the p-channel devices
            set pad [expr {[string match pfet* $model] ? 0.32 : 0.275}]
            mos_terminals $name $inst $x [expr {$x + $slot}] $cx $cy $w $l $nf $height $nets $pad $current
            set x [expr {$direction < 0 ? $x - $spacing : $x + $slot + $spacing}]
            set tallest [expr {max($tallest, $height)}]
        }
        if {$kind eq "res"} {
            lassign $spec kind inst model l nets nx
            if {$nx eq ""} { set nx 1 }
            set w [expr {$model eq "res_high_po_5p73" ? 5.73 : 0.35}]
            set params [list w $w l $l nx $nx viagb 100]
            if {$nx > 1} { lappend params snake 1 }
            lassign [place $inst sky130_fd_pr__$model [expr {$x + 1.3}] $bottom $params] width height
            set slot [expr {$width + 2.6}]
            set cx [expr {$x + $slot / 2.0}]
            set cy [expr {$bottom + $height / 2.0}]
            res_terminals $name $x [expr {$x + $slot}] $cx $cy $l $height $model $nets [expr {$nx > 1}]
            set x [expr {$x + $slot + $spacing}]
            set tallest [expr {max($tallest, $height)}]
        }
        if {$kind eq "cap"} {
            lassign $spec kind inst w l nets
            lassign [place $inst sky130_fd_pr__cap_mim_m3_1 [expr {$x + 3.0}] [expr {$bottom + 0.6}] [list w $w l $l]] width height
            set cx [expr {$x + 3.0 + $width / 2.0}]
            set cy [expr {$bottom + 0.6 + $height / 2.0}]
            cap_terminals $name $x $cx $cy $w $l $nets
            set x [expr {$x + 3.0 + $width + 1.5 + $spacing}]
            set tallest [expr {max($tallest, $height + 0.6)}]
        }
    }
    set x1 [expr {min($left, $x)}]
    set x2 [expr {max($left, $x)}]
    if {[info exists ROWS($name)]} {
        lassign $ROWS($name) l0 b0 r0 t0
        set x1 [expr {min($x1, $l0)}]
        set x2 [expr {max($x2, $r0)}]
        set tallest [expr {max($tallest, $t0 - $bottom)}]
    }
    set ROWS($name) [list $x1 $bottom $x2 [expr {$bottom + $tallest}]]
    return [list $x $tallest]
}

# resistor: top and bottom heads on metal1, each taken sideways to its own drop
proc res_terminals {row sl sr cx cy l h model nets snake} {
    lassign $nets a b body
    set cx [grid $cx]
    set rail [grid [expr {$cy - $h / 2.0 + 0.265}]]
    rect metal1 [expr {$sl + 0.25}] [expr {$rail - 0.115}] [expr {$sr - 0.25}] [expr {$rail + 0.115}]
    if {$snake} {
        set ya [grid [expr {$cy + $h / 2.0 - 1.91}]]
        set yb [grid [expr {$cy - $h / 2.0 + 1.91}]]
        set xa [expr {$cx + 0.83}]
        set xb [expr {$cx - 0.83}]
        foreach {x y} [list $xa $ya $xb $yb] {
            foreach dy {-0.6 0 0.6} { mcon $x [expr {$y + $dy}] }
            rect metal1 [expr {$x - 0.115}] [expr {$y - 0.9}] [expr {$x + 0.115}] [expr {$y + 0.9}]
        }
        set ta [expr {$cx + 1.6}]
        set tb [expr {$cx - 1.6}]
        rect metal1 $xa [expr {$ya - 0.115}] $ta [expr {$ya + 0.115}]
        rect metal1 $tb [expr {$yb - 0.115}] $xb [expr {$yb + 0.115}]
        set tbody [expr {$cx + 0.4}]
    } else {
        set ya [grid [expr {$cy + $l / 2.0 + 1.0}]]
        set yb [grid [expr {$cy - $l / 2.0 - 1.0}]]
        set ta [expr {$cx - 0.85}]
        set tb [expr {$cx + 0.85}]
        if {$model eq "res_high_po_0p35"} {
            rect metal1 $ta [expr {$ya - 0.115}] $cx [expr {$ya + 0.115}]
            rect metal1 $cx [expr {$yb - 0.115}] $tb [expr {$yb + 0.115}]
        }
        set tbody [expr {$cx + 1.6}]
    }
    stack13 $ta $ya
    drop $row $a $ta $ya
    stack13 $tb $yb
    drop $row $b $tb $yb
    stack13 $tbody $rail
    drop $row $body $tbody $rail
}

# MIM capacitor: the bottom plate drops straight down on metal3, the top plate leaves
# on metal4 to the left and comes down through via3
proc cap_terminals {row sl cx cy w l nets} {
    lassign $nets top bottom
    set cx [grid $cx]
    set cy [grid $cy]
    set plate_left [expr {$cx - $w / 2.0 - 0.93}]
    set xt [grid [expr {$plate_left - 1.8}]]
    rect metal4 [expr {$xt - 0.3}] [expr {$cy - 0.5}] [expr {$cx - $w / 2.0}] [expr {$cy + 0.5}]
    via3 $xt $cy
    drop $row $top $xt $cy
    set yb [expr {$cy - $l / 2.0 - 0.2}]
    drop $row $bottom $cx [expr {$yb + 0.3}]
}

# channels: one metal2 track a net under each row; tracks of a net in several channels
# meet on a metal4 spine at the left edge

# the fast nets' spines sit next to the rows, so that their tracks stay short
set NEAR {GP GN MP MN PP PN}
foreach group {main p0 p1 p2 p3} {
    lappend NEAR dm_$group db_$group
    if {$group ne "main"} { lappend NEAR dq_$group }
}

proc nets_of {specs} {
    set nets {}
    foreach spec $specs {
        switch [lindex $spec 0] {
            mos { lappend nets {*}[lindex $spec 6] }
            res { lappend nets {*}[lindex $spec 4] }
            cap { lappend nets {*}[lindex $spec 4] }
        }
    }
    return [lsearch -all -inline -not -regexp [lsort -unique $nets] {^OUT[NP]$}]
}

# track widths of a row's channel for the DC currents of its devices: each net gets the sum of its
# devices' source and drain currents, but no more than CAP, the most a group or tail node carries
# (its switches and selects take turns), and room for a column of via2 cuts under its drops
proc track_widths {specs} {
    global CAP LIMIT
    set sums {}
    set peaks {}
    foreach spec $specs {
        if {[lindex $spec 0] ne "mos"} { continue }
        set current [lindex $spec 7]
        if {$current eq "" || $current <= 0} { continue }
        lassign $spec kind inst model W l wmax nets
        lassign $nets a g b body
        # a heavy device has a drop of each terminal every 1.4 um; half as much again for the
        # uneven share of its stripes
        set drop $current
        if {[heavy $current $nets]} {
            set nf [lindex [fingers $W $wmax] 1]
            set drops [expr {max(1.0, ($nf * [stripe_pitch $l] - 0.9) / 1.4)}]
            set drop [expr {min($current, 1.5 * $current / $drops)}]
        }
        foreach net [list $a $b] {
            if {$net in {OUTP OUTN}} { continue }
            set sum [expr {[dict exists $sums $net] ? [dict get $sums $net] : 0.0}]
            set peak [expr {[dict exists $peaks $net] ? [dict get $peaks $net] : 0.0}]
            dict set sums $net [expr {$sum + $current}]
            dict set peaks $net [expr {max($peak, $drop)}]
        }
    }
    set widths {}
    foreach net [dict keys $sums] {
        set amps [dict get $sums $net]
        if {[info exists CAP($net)]} { set amps [expr {min($amps, $CAP($net))}] }
        set cuts [expr {max(1, int(ceil([dict get $peaks $net] / $LIMIT(via2) / 0.98)))}]
        set w [expr {max(0.4, ceil($amps / $LIMIT(metal2) / 0.98 * 10.0) / 10.0, 0.4 * $cuts)}]
        dict set widths $net [list $w $amps]
    }
    return $widths
}

proc channel_depth {nets {widths {}}} {
    set depth 1.2
    foreach net $nets {
        set w [expr {[dict exists $widths $net] ? [lindex [dict get $widths $net] 0] : 0.4}]
        set depth [expr {$depth + $w + 0.35}]
    }
    return $depth
}

proc channel {name {clearance 0}} {
    global DROPS ROWS TRACKS WIDTHS LIMIT DROP_EM DROP_MAX
    lassign $ROWS($name) left bottom right top
    if {![info exists DROPS($name)]} { return [expr {$bottom - 0.7 - $clearance}] }
    set widths [expr {[info exists WIDTHS($name)] ? $WIDTHS($name) : {}}]
    set nets [lsort -unique [lmap d $DROPS($name) {lindex $d 0}]]
    set cursor [expr {$bottom - 0.7 - $clearance}]
    foreach net $nets {
        set tw($net) 0.4
        set amps($net) 0.0
        if {[dict exists $widths $net]} { lassign [dict get $widths $net] tw($net) amps($net) }
        set ty($net) [grid [expr {$cursor - $tw($net) / 2.0}]]
        set cursor [expr {$cursor - $tw($net) - 0.35}]
        set xmin($net) 1e9
        set xmax($net) -1e9
    }
    foreach d $DROPS($name) {
        lassign $d net x yt heavy current
        set cuts [expr {max(1, int(ceil($current / $LIMIT(via2) / 0.98)))}]
        set room [expr {int(floor(($tw($net) - 0.37) / 0.4 + 1e-9)) + 1}]
        if {$cuts > $room} { error "a drop of $net in $name needs $cuts via2 cuts, its track has room for $room" }
        rect metal3 [expr {$x - 0.15}] [expr {$ty($net) - 0.15}] [expr {$x + 0.15}] $yt
        via2 $x $ty($net) $cuts
        if {$current > 0} {
            set worst [expr {$current / $cuts}]
            if {![info exists DROP_EM($net)] || $worst > [lindex $DROP_EM($net) 0]} {
                set DROP_EM($net) [list $worst $cuts $name]
            }
            if {![info exists DROP_MAX($net)] || $current > $DROP_MAX($net)} { set DROP_MAX($net) $current }
        }
        set xmin($net) [expr {min($xmin($net), $x)}]
        set xmax($net) [expr {max($xmax($net), $x)}]
    }
    foreach net $nets {
        lappend TRACKS($net) [list $ty($net) $xmin($net) $xmax($net) $tw($net) $amps($net) $name]
    }
    return $cursor
}

# cuts of a track's junction with its spine: rows across the track, columns across the spine
proc junction_rows {w} { return [expr {int(floor(($w / 2.0 - 0.185) / 0.2 + 1e-9)) + 1}] }
proc junction_columns {ws} { return [expr {int(floor(($ws / 2.0 - 0.165) / 0.2 + 1e-9)) + 1}] }

# spine width: the net's current (CAP or the sum of its tracks), widened until every track's
# junction has the via2 and via3 cuts for that track's current
proc spine_width {net} {
    global TRACKS CAP LIMIT SPINE_AMPS
    set total 0.0
    foreach t $TRACKS($net) { set total [expr {$total + [lindex $t 4]}] }
    set amps [expr {[info exists CAP($net)] ? min($total, $CAP($net)) : $total}]
    set SPINE_AMPS($net) $amps
    set ws [expr {max(0.4, ceil($amps / $LIMIT(metal4) / 0.98 * 10.0) / 10.0)}]
    foreach t $TRACKS($net) {
        set need [expr {max(1, int(ceil([lindex $t 4] / $LIMIT(via2) / 0.98)))}]
        while {[junction_columns $ws] * [junction_rows [lindex $t 3]] < $need} { set ws [expr {$ws + 0.4}] }
    }
    return $ws
}

proc spines {left right ports} {
    global TRACKS SPINE SPINE_WIDTH_OF SPINE_EM LIMIT
    set edge [expr {$left - 0.2}]
    set wide 0
    foreach net [lsort [array names TRACKS]] {
        if {$net in $::NEAR} { continue }
        if {[llength $TRACKS($net)] < 2 && [lsearch -exact $ports $net] < 0} { continue }
        set ws [spine_width $net]
        if {$edge > $left} { set edge [expr {$edge + ($wide || $ws > 0.4 ? 0.6 : 0.4)}] }
        set SPINE($net) [grid [expr {$edge + $ws / 2.0}]]
        set SPINE_WIDTH_OF($net) $ws
        set edge [expr {$edge + $ws}]
        set wide [expr {$ws > 0.4}]
    }
    set near_edge [expr {$right - 3.8}]
    set wide 0
    set first 1
    foreach net $::NEAR {
        if {![info exists TRACKS($net)]} { continue }
        set ws [spine_width $net]
        if {!$first} { set near_edge [expr {$near_edge - ($wide || $ws > 0.4 ? 0.6 : 0.4)}] }
        set SPINE($net) [grid [expr {$near_edge - $ws / 2.0}]]
        set SPINE_WIDTH_OF($net) $ws
        set near_edge [expr {$near_edge - $ws}]
        set wide [expr {$ws > 0.4}]
        set first 0
    }
    if {$edge > $near_edge - 0.6} { error "spines reach x = $edge, into the spines next to the rows (from $near_edge)" }
    foreach net [array names TRACKS] {
        if {![info exists SPINE($net)]} {
            lassign [lindex $TRACKS($net) 0] y x1 x2 w
            rect metal2 [expr {$x1 - 0.2}] [expr {$y - $w / 2.0}] [expr {$x2 + 0.2}] [expr {$y + $w / 2.0}]
            continue
        }
        set xs $SPINE($net)
        set ws $SPINE_WIDTH_OF($net)
        set ys {}
        foreach t $TRACKS($net) {
            lassign $t y x1 x2 w amps
            set need [expr {max(1, int(ceil($amps / $LIMIT(via2) / 0.98)))}]
            set ny [expr {min([junction_rows $w], $need)}]
            set nx [expr {int(ceil(double($need) / $ny))}]
            set hx [expr {0.2 * ($nx - 1)}]
            set hy [expr {0.2 * ($ny - 1)}]
            rect metal2 [expr {$xs - $ws / 2.0 - 0.05}] [expr {$y - $w / 2.0}] [expr {$x2 + 0.2}] [expr {$y + $w / 2.0}]
            set mx [expr {max(0.25, 0.22 + $hx)}]
            set my [expr {max(0.25, 0.22 + $hy)}]
            rect metal3 [expr {$xs - $mx}] [expr {$y - $my}] [expr {$xs + $mx}] [expr {$y + $my}]
            rect via2 [expr {$xs - 0.14 - $hx}] [expr {$y - 0.14 - $hy}] [expr {$xs + 0.14 + $hx}] [expr {$y + 0.14 + $hy}]
            rect metal4 [expr {$xs - 0.165 - $hx}] [expr {$y - 0.165 - $hy}] [expr {$xs + 0.165 + $hx}] [expr {$y + 0.165 + $hy}]
            rect via3 [expr {$xs - 0.16 - $hx}] [expr {$y - 0.16 - $hy}] [expr {$xs + 0.16 + $hx}] [expr {$y + 0.16 + $hy}]
            if {$amps > 0} {
                set worst [expr {$amps / ($nx * $ny)}]
                if {![info exists SPINE_EM($net)] || $worst > [lindex $SPINE_EM($net) 0]} {
                    set SPINE_EM($net) [list $worst [expr {$nx * $ny}] [lindex $t 5]]
                }
            }
            lappend ys $y
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.4}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
        rect metal4 [expr {$xs - $ws / 2.0}] $y1 [expr {$xs + $ws / 2.0}] $y2
    }
    return $edge
}

# pad spines: both in the middle of the cluster, OUTP's devices to their left and OUTN's to
# their right, so that neither pad wire passes the other pad's devices
proc pad_spines {width} {
    global BUS PAD_SPINE MIDDLE
    foreach net {OUTP OUTN} x [list [expr {$MIDDLE - 2.2}] [expr {$MIDDLE + 2.2}]] {
        set ys {}
        foreach key [array names BUS *,$net] {
            lassign $BUS($key) y w x1 x2
            if {$net eq "OUTP"} {
                rect metal4 [expr {$x1 - 0.2}] [expr {$y - $w / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $w / 2.0}]
            } else {
                rect metal4 [expr {$x - $width / 2.0}] [expr {$y - $w / 2.0}] [expr {$x2 + 0.2}] [expr {$y + $w / 2.0}]
            }
            lappend ys [expr {$y - $w / 2.0}] [expr {$y + $w / 2.0}]
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        rect metal4 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
        set PAD_SPINE($net) [list $x $y1 $y2 $width]
    }
}

# kit standard cells in one row, a tap cell after each; every pin drops to the channel below
#   spec: INST CELL {PIN NET ...}
array set PINS {
    and2_1 {A {0.2325 1.505} B {1.165 1.2} X {2.09 1.2}}
    inv_1 {A {0.485 1.195} Y {0.935 1.2}}
}
array set CELL_WIDTH {and2_1 2.3 inv_1 1.38 tapvpwrvgnd_1 0.46}

proc kit_cell {cell x y} {
    box values [iu $x]i [iu $y]i [iu $x]i [iu $y]i
    getcell sky130_fd_sc_hd__$cell child 0 0
}

proc stdcells {name left bottom specs power ground} {
    global PINS CELL_WIDTH ROWS
    set x $left
    foreach k {1 2 3} { kit_cell tapvpwrvgnd_1 $x $bottom; set x [expr {$x + 0.46}] }
    stack13 [expr {$left + 0.3}] $bottom
    drop $name $ground [expr {$left + 0.3}] $bottom
    stack13 [expr {$left + 1.1}] [expr {$bottom + 2.72}]
    drop $name $power [expr {$left + 1.1}] [expr {$bottom + 2.72}]
    foreach spec $specs {
        lassign $spec inst cell pins
        kit_cell $cell $x $bottom
        foreach {pin net} $pins {
            lassign [dict get $PINS($cell) $pin] px py
            set px [grid [expr {$x + $px}]]
            set py [grid [expr {$bottom + $py}]]
            mcon $px $py
            via1 $px $py
            if {$cell eq "inv_1" && $pin eq "Y"} {
                set jog [expr {$x + 1.75}]
                rect metal2 $px [expr {$py - 0.2}] $jog [expr {$py + 0.2}]
                set px $jog
            }
            via2 $px $py
            drop $name $net $px $py
        }
        set x [expr {$x + $CELL_WIDTH($cell)}]
        set fill [expr {$cell eq "inv_1" ? 2 : 1}]
        for {set k 0} {$k < $fill} {incr k} { kit_cell tapvpwrvgnd_1 $x $bottom; set x [expr {$x + 0.46}] }
    }
    set ROWS($name) [list $left $bottom $x [expr {$bottom + 2.72}]]
    return $x
}

# deep n-well under a device: an n-well ring with its tap on metal1, the deep n-well edge
# inside the ring
proc isolate {x1 y1 x2 y2 net row} {
    set gap 0.6
    set ring 2.0
    set a1 [expr {$x1 - $gap}]; set b1 [expr {$y1 - $gap}]
    set a2 [expr {$x2 + $gap}]; set b2 [expr {$y2 + $gap}]
    set o1 [expr {$a1 - $ring}]; set p1 [expr {$b1 - $ring}]
    set o2 [expr {$a2 + $ring}]; set p2 [expr {$b2 + $ring}]
    rect dnwell [expr {$o1 + 0.4}] [expr {$p1 + 0.4}] [expr {$o2 - 0.4}] [expr {$p2 - 0.4}]
    rect pwell $a1 $b1 $a2 $b2
    global PWELL
    set PWELL [list [expr {($a2 - $a1) * ($b2 - $b1)}] [expr {2 * ($a2 - $a1 + $b2 - $b1)}]]
    rect nwell $o1 $p1 $o2 $b1
    rect nwell $o1 $b2 $o2 $p2
    rect nwell $o1 $b1 $a1 $b2
    rect nwell $a2 $b1 $o2 $b2
    set c [expr {$ring / 2.0}]
    foreach {u1 v1 u2 v2} [list [expr {$o1 + $c}] [expr {$p1 + $c}] [expr {$o2 - $c}] [expr {$p1 + $c}] \
                               [expr {$o1 + $c}] [expr {$p2 - $c}] [expr {$o2 - $c}] [expr {$p2 - $c}] \
                               [expr {$o1 + $c}] [expr {$p1 + $c}] [expr {$o1 + $c}] [expr {$p2 - $c}] \
                               [expr {$o2 - $c}] [expr {$p1 + $c}] [expr {$o2 - $c}] [expr {$p2 - $c}]] {
        rect nsubdiff [expr {$u1 - 0.25}] [expr {$v1 - 0.25}] [expr {$u2 + 0.25}] [expr {$v2 + 0.25}]
        rect locali [expr {$u1 - 0.1}] [expr {$v1 - 0.1}] [expr {$u2 + 0.1}] [expr {$v2 + 0.1}]
        rect metal1 [expr {$u1 - 0.15}] [expr {$v1 - 0.15}] [expr {$u2 + 0.15}] [expr {$v2 + 0.15}]
    }
    for {set x [expr {$o1 + $c + 0.4}]} {$x < $o2 - $c - 0.4} {set x [expr {$x + 0.5}]} {
        foreach y [list [expr {$p1 + $c}] [expr {$p2 - $c}]] {
            rect nsc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
    set x [grid [expr {$x1 - 1.3}]]
    set y [grid [expr {$p1 + $c}]]
    stack13 $x $y
    drop $row $net $x $y
}

# ---------------------------------------------------------------------------------------------
# slice groups: main (25 slices), p0, p1, p2 and p3 (1, 2, 4 and 8 slices on post bits 0 to 3);
# each slice's tail is split in units of 7, 3, 6 and 12
set UNITS {7 3 6 12}

proc select_gate {group bit unit kind} {
    if {$kind eq "SB"} { return [expr {$unit == 7 ? "idle" : "dis$unit"}] }
    if {$bit < 0} { return en$unit }
    return [expr {$kind eq "SM" ? "emp${bit}_$unit" : "eqp${bit}_$unit"}]
}

# DC worst cases for the wiring (mA): a slice is 28 units of 6.25 uA (1.25 uA in the gate drive);
# a data switch carries its group's whole current at amp 7, a bypass device half of it in idle
# (every unit on the bypass, split between the outputs), a unit select its unit of every slice.
# CAP is the most a group or tail node carries, since its switches and selects take turns
set SLICES {main 25 p0 1 p1 2 p2 4 p3 8}
proc unit_current {prefix} { return [expr {$prefix eq "g" ? 0.00125 : 0.00625}] }
foreach {group slices} $SLICES {
    foreach prefix {"" g} {
        set slice [expr {$slices * 28 * [unit_current $prefix]}]
        foreach node {dm dq db} { set CAP(${node}_$prefix$group) $slice }
        foreach unit $UNITS { set CAP(t${unit}_$prefix$group) [expr {$slices * $unit * [unit_current $prefix]}] }
    }
}

# switches of one group: the data and bypass pairs on the pads (or the gate nodes), and the unit
# selects; the pairs come back as the devices of each output, apart from the selects
proc switch_specs {group bit selects data bypass outp outn {prefix ""}} {
    set g $prefix$group
    set slices [dict get $::SLICES $group]
    set unit_amps [unit_current $prefix]
    set on [expr {$slices * 28 * $unit_amps}]
    set by [expr {$on / 2.0}]
    # a single-finger switch would take 175 uA through one stripe: two fingers at least
    set wmax [expr {$outp ne "OUTP" ? 5 : $data < 10 ? $data / 2.0 : $data < 50 ? 4 : 5}]
    set left {}
    set right {}
    lappend right [list mos XWP$g nfet_01v8 $data 0.15 $wmax [list dm_$g MP $outn VSS] $on]
    lappend left [list mos XWN$g nfet_01v8 $data 0.15 $wmax [list dm_$g MN $outp VSS] $on]
    if {$bit >= 0} {
        lappend right [list mos XXP$g nfet_01v8 $data 0.15 $wmax [list dq_$g PP $outn VSS] $on]
        lappend left [list mos XXN$g nfet_01v8 $data 0.15 $wmax [list dq_$g PN $outp VSS] $on]
    }
    lappend left [list mos XYP$g nfet_01v8 $bypass 0.5 5 [list db_$g VBY $outp VSS] $by]
    lappend right [list mos XYN$g nfet_01v8 $bypass 0.5 5 [list db_$g VBY $outn VSS] $by]
    set units {}
    foreach unit $::UNITS width $selects {
        foreach kind {SM SQ SB} {
            if {$kind eq "SQ" && $bit < 0} { continue }
            set drain [dict get {SM dm SQ dq SB db} $kind]_$g
            lappend units [list mos X$kind$unit$g nfet_01v8 $width 0.15 5 \
                [list t${unit}_$g [select_gate $g $bit $unit $kind] $drain VSS] [expr {$slices * $unit * $unit_amps}]]
        }
    }
    return [list $left $right $units]
}

proc tail_specs {group prefix widths} {
    set specs {}
    foreach unit $::UNITS width $widths {
        lappend specs [list mos XT$unit$prefix$group nfet_01v8 $width 0.5 21 [list VSS ITAIL t${unit}_$prefix$group VSS] \
            [expr {[dict get $::SLICES $group] * $unit * [unit_current $prefix]}]]
    }
    return $specs
}

# ---------------------------------------------------------------------------------------------
# rows, bottom to top

set LEFT 130.0
set floor 0.0

proc next_row {name specs {spacing 0.6}} {
    global LEFT floor WIDTHS
    set WIDTHS($name) [track_widths $specs]
    set bottom [grid [expr {$floor + [channel_depth [nets_of $specs] $WIDTHS($name)]}]]
    lassign [row $name $LEFT $bottom $specs $spacing] right height
    if {[channel $name] < $floor} { error "the channel of $name reaches below its floor" }
    set floor [grid [expr {$bottom + $height + 1.0}]]
    return $right
}

# a row of the pad cluster: OUTP's devices leftwards from the middle, the first nearest the
# pad spines, OUTN's rightwards
set MIDDLE 240.0
set HALF_GAP 4.0

proc cluster_row {name outp outn {spacing 0.6} {extra 0}} {
    global LEFT floor MIDDLE HALF_GAP ROWS WIDTHS
    set WIDTHS($name) [track_widths [concat $outp $outn]]
    set bottom [grid [expr {$floor + [channel_depth [nets_of [concat $outp $outn]] $WIDTHS($name)] + $extra}]]
    lassign [row $name [expr {$MIDDLE - $HALF_GAP}] $bottom $outp $spacing -1] right height
    lassign [row $name [expr {$MIDDLE + $HALF_GAP}] $bottom $outn $spacing] right height
    if {[lindex $ROWS($name) 0] < $LEFT} { error "$name reaches left of the spines" }
    return $bottom
}

proc finish_row {name {clearance 0} {bus 2.2}} {
    global floor ROWS
    buses $name $bus
    if {[channel $name $clearance] < $floor} { error "the channel of $name reaches below its floor" }
    set floor [grid [expr {[lindex $ROWS($name) 3] + 1.0 + $clearance}]]
}

# decoding: idle and amp to unit enables, post bits to main and post selects
set decode [list \
    {XIDB inv_1 {A idle Y en7}} \
    {XEN0 and2_1 {A amp[0] B en7 X en3}} \
    {XEN1 and2_1 {A amp[1] B en7 X en6}} \
    {XEN2 and2_1 {A amp[2] B en7 X en12}} \
    {XDIS3 inv_1 {A en3 Y dis3}} \
    {XDIS6 inv_1 {A en6 Y dis6}} \
    {XDIS12 inv_1 {A en12 Y dis12}} \
    {XBYB and2_1 {A en6 B en12 X en6_12}} \
    {XBYA and2_1 {A en3 B en6_12 X all_on}}]
foreach bit {0 1 2 3} {
    lappend decode [list XPB$bit inv_1 [list A "post\[$bit\]" Y postb$bit]]
    foreach unit $UNITS {
        lappend decode [list XMp${bit}_$unit and2_1 [list A en$unit B postb$bit X emp${bit}_$unit]]
        lappend decode [list XQp${bit}_$unit and2_1 [list A en$unit B "post\[$bit\]" X eqp${bit}_$unit]]
    }
}
set decode_nets {}
foreach spec $decode { foreach {pin net} [lindex $spec 2] { lappend decode_nets $net } }
set bottom [grid [expr {$floor + [channel_depth [concat [lsort -unique $decode_nets] VDDD VSS]]}]]
set right [stdcells decode $LEFT $bottom $decode VDDD VSS]
channel decode
set floor [expr {$bottom + 2.72 + 1.5}]

# bias decoupling
next_row caps {
    {cap XCPB 20 20 {VDDDRV PBIAS}}
    {cap XCPC 20 20 {VDDDRV PCAS}}
    {cap XCBP 20 20 {VBP VSS}}
    {cap XCBD 10 10 {VBD VSS}}
}

# bias mirrors, start-up and the sink reference
# (currents by W/L against the 6/0.5 tail unit of 6.25 uA, ICAL 85 uA)
next_row bias {
    {mos XMPB nfet_01v8 96 0.5 20 {VSS ITAIL pbn VSS} 0.1}
    {mos XMPBC nfet_01v8 3.45 0.15 5 {pbn VBP PBIAS VSS} 0.1}
    {mos XMCB nfet_01v8 48 0.5 20 {VSS ITAIL PCAS VSS} 0.05}
    {mos XMTD nfet_01v8 96 0.5 20 {VSS ITAIL tdn VSS} 0.1}
    {mos XMTDC nfet_01v8 2.3 0.15 5 {tdn VBD ITAIL VSS} 0.1}
    {mos XMBB nfet_01v8 96 0.5 20 {VSS ITAIL VBP VSS} 0.1}
    {mos XMSX1N nfet_01v8 0.42 0.5 5 {VSS sux sxb VSS}}
    {mos XMSXD nfet_01v8 8 0.5 20 {VSS sxb PBIAS VSS}}
    {mos XMSD nfet_01v8 6 0.5 6 {VSS ICAL ICAL VSS} 0.085}
    {mos XMBYD nfet_01v8 0.42 0.5 5 {VBY all_on VSS VSS}}
}

# slice tails: 40 slices in two mirrored rows of 20, each group centred on the array, a
# dummy at each end
set order_a {main main p3 main p2 main main p3 main p1 p0 main p3 main main p2 main p3 main main}
set order_b [lreverse [lreplace $order_a 10 10 main]]
set n 0
foreach name {tails_a tails_b} order [list $order_a $order_b] {
    set specs [list [list mos XDUM${name}_l nfet_01v8 36 0.5 21 {VSS VSS VSS VSS}]]
    foreach group $order {
        foreach unit $UNITS width {42 18 36 72} {
            lappend specs [list mos XT${unit}_s$n nfet_01v8 $width 0.5 21 [list VSS ITAIL t${unit}_$group VSS] \
                [expr {$unit * [unit_current ""]}]]
        }
        incr n
    }
    lappend specs [list mos XDUM${name}_r nfet_01v8 36 0.5 21 {VSS VSS VSS VSS}]
    next_row $name $specs
}

# unit selects of every group
set outp_side {}
set outn_side {}
set units_post {}
foreach {group bit scale} {p3 3 8 p2 2 4 p1 1 2 p0 0 1} {
    set selects [lmap w {3.5 1.5 3 6} {expr {$w * $scale}}]
    lassign [switch_specs $group $bit $selects [expr {4 * $scale}] [expr {2.5 * $scale}] OUTP OUTN] left right units
    lappend outp_side {*}$left
    set outn_side [concat [lreverse $right] $outn_side]
    lappend units_post {*}$units
}
lassign [switch_specs main -1 {87.5 37.5 75 150} 100 62.5 OUTP OUTN] left right units_main
set outp_side [concat $left $outp_side]
lappend outn_side {*}[lreverse $right]
next_row switch_post $units_post
next_row switch_main $units_main

# PMOS sources and their reference, below the cluster so that pcP and pcN stay short
next_row pfets_vdddrv {
    {mos XMPSP pfet_01v8 1260 1 20 {VDDDRV PBIAS pcP VDDDRV} 3.15}
    {mos XMPSN pfet_01v8 1260 1 20 {VDDDRV PBIAS pcN VDDDRV} 3.15}
    {mos XMPD pfet_01v8 40 1 20 {VDDDRV PBIAS pbx VDDDRV} 0.1}
    {mos XMPCD pfet_01v8 4.44 0.15 7 {pbx PCAS PBIAS VDDDRV}}
    {mos XMCD pfet_01v8 2.6 0.5 5 {VDDDRV PCAS PCAS VDDDRV}}
    {mos XMSX pfet_01v8 10 1 20 {VDDDRV PBIAS sux VDDDRV}}
} 1.4

# the pad cluster: every device with a terminal on a pad, each row with its own pad buses
# (currents in mA: the switch pairs 40 slices at amp 7, the sinks 32 x 85 uA of ICAL, the PMOS
# cascodes 63 x 50 uA, the followers 3.5)
set PAD_CURRENT(pairs) 7.0
cluster_row pairs $outp_side [lreverse $outn_side]
finish_row pairs

set PAD_CURRENT(sinks) 2.72
cluster_row sinks {{mos XMSKP nfet_01v8 192 0.5 6 {VSS ICAL OUTP VSS} 2.72}} \
    {{mos XMSKN nfet_01v8 192 0.5 6 {VSS ICAL OUTN VSS} 2.72}}
finish_row sinks 0 1.0

set PAD_CURRENT(cascodes) 3.15
cluster_row cascodes {{mos XMPCP pfet_01v8 140 0.15 7 {pcP PCAS OUTP VDDDRV} 3.15}} \
    {{mos XMPCN pfet_01v8 140 0.15 7 {pcN PCAS OUTN VDDDRV} 3.15}} 1.4
finish_row cascodes 0 1.4

# followers, each in its own p-well in deep n-well with the body on the source; the deep
# n-wells keep 6.3 um apart across the middle
set PAD_CURRENT(followers) 3.5
set HALF_GAP 6.0
cluster_row followers {{mos XMFP nfet_01v8_lvt 72 0.2 3 {VDDDRV GP OUTP OUTP} 3.5}} \
    {{mos XMFN nfet_01v8_lvt 72 0.2 3 {VDDDRV GN OUTN OUTN} 3.5}} 0.6 3.0
foreach inst {XMFP XMFN} {
    select cell $inst
    lassign [lmap v [box values] {expr {$v / 200.0}}] x1 y1 x2 y2
    select clear
    isolate $x1 $y1 $x2 $y2 VDDDRV followers
}
finish_row followers 3.0 1.4
set floor [grid [expr {$floor + 2.0}]]

# gate-drive loads, bias dividers and start-up resistor
set loads {}
foreach side {P N} gate {GP GN} {
    lappend loads [list res XRLf$side res_high_po_5p73 4.356 [list $gate VDDA VSS]]
    foreach bit {0 1 2 3 4 5} length {48.421 23.753 11.403 5.217 2.124 0.577} {
        lappend loads [list res XRL$bit$side res_high_po_0p35 $length [list $gate tr$bit$side VSS]]
    }
}
lappend loads {res XRBD1 res_high_po_0p35 41.2 {VBD VDDA VSS}}
lappend loads {res XRBD2 res_high_po_0p35 47.78 {VSS VBD VSS} 3}
lappend loads {res XRBP res_high_po_0p35 3.27 {VBP VDDA VSS}}
lappend loads {res XRSX res_high_po_0p35 48 {VSS sux VSS}}
next_row resistors $loads

# rtrim switches on VDDA, and the VBY pass switch
set specs {}
foreach side {P N} {
    foreach bit {0 1 2 3 4 5} width {2.2 4.4 8.8 17.6 35 70} {
        lappend specs [list mos XMR$bit$side pfet_01v8 $width 0.15 7 [list VDDA "rtrim\[$bit\]" tr$bit$side VDDA]]
    }
}
lappend specs {mos XMSX1P pfet_01v8 0.42 1 5 {VDDA sux sxb VDDA}}
lappend specs {mos XMBYS pfet_01v8 4 0.15 5 {VBP all_on VBY VDDA}}
next_row pfets_vdda $specs 1.4

# gate drive: a fifth-scale copy of the slice groups, with the bleeds and every pair on GP and
# GN at the left end, next to the gate-drive spines
set drive {
    gmain -1 {210 90 180 360} {17.5 7.5 15 30} 20 12.5
    gp0 0 {8.4 3.6 7.2 14.4} {0.7 0.42 0.6 1.2} 0.8 0.5
    gp1 1 {16.8 7.2 14.4 28.8} {1.4 0.6 1.2 2.4} 1.6 1
    gp2 2 {33.6 14.4 28.8 57.6} {2.8 1.2 2.4 4.8} 3.2 2
    gp3 3 {67.2 28.8 57.6 115.2} {5.6 2.4 4.8 9.6} 6.4 4
}
set drive_rows(a) {
    {mos XMBLP nfet_01v8 36 0.15 5 {VSS ITAIL GP VSS} 0.15}
    {mos XMBLN nfet_01v8 36 0.15 5 {VSS ITAIL GN VSS} 0.15}
}
set drive_rows(b) {}
foreach part {pads rest} {
    foreach {g bit tails selects data bypass} $drive {
        set group [string range $g 1 end]
        set half [expr {$g in {gmain gp0} ? "a" : "b"}]
        lassign [switch_specs $group $bit $selects $data $bypass GP GN g] left right units
        if {$part eq "pads"} {
            lappend drive_rows($half) {*}$right {*}$left
        } else {
            lappend drive_rows($half) {*}[tail_specs $group g $tails] {*}$units
        }
    }
}
next_row drive_a $drive_rows(a)
next_row drive_b $drive_rows(b)

# ---------------------------------------------------------------------------------------------
# electromigration report, from the drawn geometry

proc em_line {report what amps unit limit} {
    set ok [expr {$amps <= $limit ? "inside" : "OVER"}]
    puts $report [format "em %-34s %7.3f %-9s limit %6.3f  %s" $what $amps $unit $limit $ok]
    return [expr {$amps <= $limit}]
}

# every net with a current on channel tracks: the worst track, drop and spine junction
proc net_report {report} {
    global TRACKS DROP_EM DROP_MAX SPINE SPINE_WIDTH_OF SPINE_AMPS SPINE_EM LIMIT
    set good 1
    puts $report "# channel tracks, drops and spines: largest DC current per um of width and per cut"
    foreach net [lsort [array names TRACKS]] {
        set worst 0.0
        foreach t $TRACKS($net) {
            lassign $t y x1 x2 w amps row
            if {$amps / $w >= $worst && $amps > 0} { set worst [expr {$amps / $w}]; set at [format "%s (%.1f um)" $row $w] }
        }
        if {$worst == 0} { continue }
        set good [expr {[em_line $report "$net track $at" $worst mA/um $LIMIT(metal2)] && $good}]
        if {[info exists DROP_EM($net)]} {
            lassign $DROP_EM($net) amps cuts row
            set good [expr {[em_line $report "$net drop via2 $row ($cuts)" $amps mA/cut $LIMIT(via2)] && $good}]
            set good [expr {[em_line $report "$net drop metal3 (0.3 um)" [expr {$DROP_MAX($net) / 0.3}] mA/um $LIMIT(metal3)] && $good}]
        }
        if {[info exists SPINE_EM($net)]} {
            set ws $SPINE_WIDTH_OF($net)
            set good [expr {[em_line $report [format "%s spine (%.1f um)" $net $ws] [expr {$SPINE_AMPS($net) / $ws}] mA/um $LIMIT(metal4)] && $good}]
            lassign $SPINE_EM($net) amps cuts row
            set good [expr {[em_line $report "$net spine via2 $row ($cuts)" $amps mA/cut $LIMIT(via2)] && $good}]
            set good [expr {[em_line $report "$net spine via3 $row ($cuts)" $amps mA/cut $LIMIT(via3)] && $good}]
        }
    }
    return $good
}

proc em_report {file} {
    global EM LIMIT BUS PAD_CURRENT SPINE_WIDTH SPINE_CURRENT
    set report [open $file a]
    set good 1
    puts $report "# largest DC current per cut (mA) and per um of width (mA/um), limits at 105 C"
    foreach inst [lsort [array names EM]] {
        lassign $EM($inst) row current nets xs da db strap cuts v2
        lassign $nets a g b body
        foreach terminal {a b} drops [list $da $db] net [list $a $b] {
            set stripes {}
            for {set k [expr {$terminal eq "a" ? 0 : 1}]} {$k < [llength $xs]} {incr k 2} { lappend stripes [lindex $xs $k] }
            lassign [terminal_currents $current $stripes $drops] each drop along
            set good [expr {[em_line $report "$inst $net via1 ($cuts a stripe)" [expr {$each / $cuts}] mA/cut $LIMIT(via1)] && $good}]
            set good [expr {[em_line $report "$inst $net strap ($strap um)" [expr {$along / $strap}] mA/um $LIMIT(metal2)] && $good}]
            set good [expr {[em_line $report "$inst $net via2 ($v2 a drop)" [expr {$drop / $v2}] mA/cut $LIMIT(via2)] && $good}]
            if {$net in {OUTP OUTN}} {
                set good [expr {[em_line $report "$inst $net jog (0.4 um)" [expr {$drop / 0.4}] mA/um $LIMIT(metal3)] && $good}]
                set via3 [lindex $BUS($row,$net) 5]
                set good [expr {[em_line $report "$inst $net via3 ($via3 a drop)" [expr {$drop / $via3}] mA/cut $LIMIT(via3)] && $good}]
            }
        }
    }
    foreach key [lsort [array names BUS]] {
        lassign [split $key ,] row net
        set width [lindex $BUS($key) 1]
        set good [expr {[em_line $report "$net bus $row ($width um)" [expr {$PAD_CURRENT($row) / $width}] mA/um $LIMIT(metal4)] && $good}]
    }
    foreach net {OUTP OUTN} {
        set good [expr {[em_line $report "$net spine ($SPINE_WIDTH um)" [expr {$SPINE_CURRENT / $SPINE_WIDTH}] mA/um $LIMIT(metal4)] && $good}]
    }
    set good [expr {[net_report $report] && $good}]
    puts $report "em_all_inside $good"
    close $report
}

# ---------------------------------------------------------------------------------------------
# spines and ports

set PORTS {MP MN PP PN amp[2] amp[1] amp[0] post[3] post[2] post[1] post[0] idle
           rtrim[5] rtrim[4] rtrim[3] rtrim[2] rtrim[1] rtrim[0] ICAL ITAIL OUTP OUTN VDDA VDDD VDDDRV VSS}
spines 2.0 $LEFT $PORTS
# pairs and sinks draw at most 9.72 mA from one pad, which is the most any spine segment carries
set SPINE_WIDTH 2.8
set SPINE_CURRENT 9.72
pad_spines $SPINE_WIDTH
set index 1
foreach port $PORTS {
    if {[info exists PAD_SPINE($port)]} {
        lassign $PAD_SPINE($port) x y1 y
        set y [expr {$y - 0.4}]
    } else {
        set x $SPINE($port)
        set y [expr {[lindex [lsort -real -decreasing [lmap t $TRACKS($port) {lindex $t 0}]] 0] + 0.2}]
    }
    box values [iu [expr {$x - 0.2}]]i [iu $y]i [iu [expr {$x + 0.2}]]i [iu [expr {$y + 0.2}]]i
    label $port c metal4
    port make $index
    incr index
}

select top cell
set b [box values]
set width [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}]
set height [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]
set report [open $out/tx_driver.report w]
puts $report "width_um $width"
puts $report "height_um $height"
puts $report "area_um2 [expr {$width * $height}]"
puts $report "spines [array size SPINE]"
puts $report "pwell_area_um2 [format %.2f [lindex $PWELL 0]]"
puts $report "pwell_perimeter_um [format %.2f [lindex $PWELL 1]]"
foreach name [array names ROWS] {
    puts $report "row $name [lmap v $ROWS($name) {format %.2f $v}]"
}
foreach net [lsort [array names TRACKS]] {
    foreach t $TRACKS($net) { puts $report "track $net [lmap v [lrange $t 0 4] {format %.2f $v}] [lindex $t 5]" }
}
close $report
em_report $out/tx_driver.report
gds write $out/tx_driver.gds
quit -noprompt
