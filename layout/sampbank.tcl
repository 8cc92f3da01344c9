# sampbank layout: run from the project root; writes build/layout/sampbank.mag (with the generated
# device cells) and build/layout/sampbank.gds

file mkdir build/layout
cd build/layout
file delete -force {*}[glob -nocomplain *.mag *.gds]
drc off
snap internal
load sampbank

# Side P fills the lower half and side N is drawn as its mirror image about the horizontal centre
# line, so each crossing, strap and feed of one side has its twin on the other. The switches and
# columns of set B are the mirror image of set A's about the vertical centre line. Every shape goes
# through the mirrors in force while it is drawn.
set mid 36.9
set axis 69.1
set flip_x 0
set flip_y 0
proc tx {x} { expr {$::flip_x ? 2 * $::mid - $x : $x} }
proc ty {y} { expr {$::flip_y ? 2 * $::axis - $y : $y} }

# drawing helpers (um)
proc internal {v} { expr {int(round($v * 200))} }
proc spot {x y} { box [internal $x] [internal $y] [internal $x] [internal $y] }
proc rect {layer x0 y0 x1 y1} {
    lassign [list [tx $x0] [ty $y0] [tx $x1] [ty $y1]] x0 y0 x1 y1
    box [internal [expr {min($x0, $x1)}]] [internal [expr {min($y0, $y1)}]] \
        [internal [expr {max($x0, $x1)}]] [internal [expr {max($y0, $y1)}]]
    paint $layer
}
proc pad {layer x y w {h ""}} {
    if {$h eq ""} { set h $w }
    rect $layer [expr {$x - $w / 2.}] [expr {$y - $h / 2.}] [expr {$x + $w / 2.}] [expr {$y + $h / 2.}]
}
proc via {n x y} {
    switch $n {
        0 { pad metal1 $x $y 0.29; pad mcon $x $y 0.17 }
        1 { pad metal1 $x $y 0.32; pad metal2 $x $y 0.32; pad via1 $x $y 0.26 }
        2 { pad metal2 $x $y 0.38; pad metal3 $x $y 0.38; pad via2 $x $y 0.28 }
        3 { pad metal3 $x $y 0.5; pad metal4 $x $y 0.5; pad via3 $x $y 0.32 }
        4 { pad metal4 $x $y 1.3; pad metal5 $x $y 1.6; pad via4 $x $y 1.18 }
    }
}
proc stack {from to x y} { for {set n [expr {$from + 1}]} {$n <= $to} {incr n} { via $n $x $y } }

# port labels: the mirror of set A swaps the phases, the mirror of side P the side letter
proc net {name} {
    if {$::flip_x} { set name [string map {P1 P2 P2 P1 Z1 Z2 Z2 Z1} $name] }
    if {$::flip_y} { set name [string map {INN INP FBP FBN V1P V1N VGP VGN} $name] }
    return $name
}
proc tag {name layer x y} { pad $layer $x $y 0.3; label [net $name] c $layer }

# Devices are placed by their own origin (a MIM unit: the centre of its top plate). gencell puts
# the corner of the device's boundary at the box, so each kind has its offset. The generator's
# transistor with its contacts swapped is its exact mirror image top to bottom, and a MIM unit is
# symmetric top to bottom.
set count 0
array set devices {
    gate_n {nfet_01v8_lvt 0.89 2.13 {w 3 l 0.35 topc 0 botc 1}}
    gate_p {pfet_01v8_lvt 0.89 3.655 {w 6 l 0.35 topc 1 botc 0}}
    plate_n {nfet_01v8_lvt 0.79 1.63 {w 2 l 0.15 topc 0 botc 1}}
}
proc device {kind x y} {
    lassign $::devices($kind) model dx dy parameters
    if {$::flip_y} { set parameters [string map {"topc 0 botc 1" "topc 1 botc 0" "topc 1 botc 0" "topc 0 botc 1"} $parameters] }
    spot [expr {[tx $x] - $dx}] [expr {[ty $y] - $dy}]
    magic::gencell sky130::sky130_fd_pr__$model D[incr ::count] {*}$parameters
}
proc unit {x y flip} {
    # a flipped unit has its bottom-plate strip on the left
    set x [tx $x]
    set y [ty $y]
    if {$flip != $::flip_x} {
        spot [expr {$x - 4.16}] [expr {$y - 2.7}]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 D[incr ::count] w 5 l 5
        select cell D$::count
        sideways
        select clear
    } else {
        spot [expr {$x - 2.7}] [expr {$y - 2.7}]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 D[incr ::count] w 5 l 5
    }
}

# array geometry: rows 0 to 3 of side P from the centre line down, then the dummy row
set pitch_x 8.2
set pitch_y 10.4
proc X {c} { expr {$::pitch_x * $c} }
proc Y {r} { expr {$::axis - 5.2 - $r * $::pitch_y} }
proc mirror {x} { expr {2 * $::mid - $x} }

# Groups of the left half by row (the right half holds the other set), and the unit kinds of the
# left half from the outside in (the right half is its mirror image). Each set has two half-rows on
# each half of the array. In the rows of set B on the left, the tracks and straps of both sets cross
# the whole array, so those two rows share one pattern and swap track slots and strap sides between
# them. C1 and C3 have 7 units: the odd one sits next to the centre line, which puts each set's C1
# and C3 centroids 0.59 um to the side of the array's centre.
set groups {AP BP AP BP}
set patterns {
    {1 3 3 Q Q}
    {1 3 Q 3 1}
    {1 3 Q 1 Q}
    {1 3 Q 3 1}
}
# per row: left-plate track slots of set A and set B, and the top-plate strap offsets
set slotsA {{0 2 4} {1 3 5} {0 2 4} {0 2 4}}
set slotsB {{0 2 4} {0 2 4} {0 2 4} {1 3 5}}
set strapA {3.2 -3.2 3.2 3.2}
set strapB {3.2 3.2 3.2 -3.2}
proc other {g} { string map {A B B A} $g }
proc slot {r k} { expr {[Y $r] - 3.2 - 0.6 * $k} }

# join columns of set A beyond the left dummies, and their feed tracks above the switches (set B:
# mirror image)
array set column {LC1AP -13.2 LC3AP -14.0 LCQAP -14.8 RAP -16.6}
array set feed {RAP 13.6 LC1AP 14.2 LC3AP 14.8 LCQAP 15.4}
proc column_x {net} {
    set a [string map {BP AP} $net]
    expr {[string match *BP $net] ? [mirror $::column($a)] : $::column($a)}
}

# Active units: a metal3 tab from the bottom plate down to its track, and a metal4 tab from the top
# plate to its strap. Magic refuses via4 over the plate's own contact, so the via sits beside the
# plate. The metal3 tab stays clear of a metal4 tab that points down, which would add to that unit.
proc array_side {} {
    global groups patterns slotsA slotsB strapA strapB top
    for {set r 0} {$r < 4} {incr r} {
        set left [lindex $groups $r]
        foreach half {0 1} {
            set group [expr {$half ? [other $left] : $left}]
            set letter [string index $group 0]
            set slots [lindex [set slots$letter] $r]
            set dy [lindex [set strap$letter] $r]
            set xs {}
            set tabs {}
            for {set c [expr {5 * $half}]} {$c < 5 * $half + 5} {incr c} {
                set x [X $c]
                set y [Y $r]
                unit $x $y [expr {!$half}]
                set kind [lindex $patterns $r [expr {min($c, 9 - $c)}]]
                set k [lindex $slots [lsearch {1 3 Q} $kind]]
                set xt [expr {$half ? $x + 1.6 : $x - 1.6}]
                rect metal3 [expr {$xt - 0.2}] [expr {[slot $r $k] - 0.2}] [expr {$xt + 0.2}] [expr {$y - 2.6}]
                via 2 $xt [slot $r $k]
                rect metal4 [expr {$x - 0.65}] [expr {$y + $dy * 0.7}] [expr {$x + 0.65}] [expr {$y + $dy * 1.2}]
                via 4 $x [expr {$y + $dy}]
                lappend xs $x
                lappend tabs $xt
            }
            # tracks run to the set's own side: A to the left, B to the right
            set step [expr {$letter eq "A" ? 1 : -1}]
            set end [expr {$step * max($step * [lindex $tabs 0], $step * [lindex $tabs end])}]
            foreach kind {1 3 Q} k $slots {
                set net LC$kind$group
                set y [slot $r $k]
                rect metal2 [expr {$end + 0.2 * $step}] [expr {$y - 0.15}] [column_x $net] [expr {$y + 0.15}]
                via 2 [column_x $net] $y
                set top(LC$kind) [expr {max($top(LC$kind), $y)}]
            }
            set y [expr {[Y $r] + $dy}]
            set end [expr {$step * max($step * [lindex $xs 0], $step * [lindex $xs end])}]
            rect metal5 [expr {$end + 0.8 * $step}] [expr {$y - 0.8}] [column_x R$group] [expr {$y + 0.8}]
            via 4 [column_x R$group] $y
            set top(R) [expr {max($top(R), $y)}]
        }
    }
}

# Dummy ring: both plates tied, strapped together on metal4 and taken to VSS. Each side draws its
# half of the ring.
proc dummies {} {
    for {set r 0} {$r <= 4} {incr r} {
        for {set c -1} {$c <= 10} {incr c} {
            if {$r < 4 && $c >= 0 && $c <= 9} continue
            set x [X $c]
            set y [Y $r]
            set flip [expr {$c <= 4}]
            unit $x $y $flip
            set side [expr {$flip ? -1 : 1}]
            rect metal4 [expr {$x + $side * 2.0}] [expr {$y - 2.3}] [expr {$x + $side * 4.14}] [expr {$y + 2.3}]
        }
    }
    rect metal4 [expr {[X -1] - 1}] [expr {[Y 4] - 0.5}] [expr {[X 10] + 1}] [expr {[Y 4] + 0.5}]
    foreach c {-1 10} {
        rect metal4 [expr {[X $c] - 0.5}] -5.6 [expr {[X $c] + 0.5}] $::axis
        stack 0 3 [X $c] -5.6
    }
}

# switch rows: bus slots over the transistors' metal1 strips
set bus {INN 0 FBP 1.2 V1P 2.4 VCM 3.6 VGP 5.4}
set link 8.1
set gate {0 -2.9 1 -3.5 2 -4.1 3 -4.7}

# Nets that both sides share rise to the centre line beyond the columns, the highest bus innermost
# so that no feed to a riser crosses another riser.
set risers {VDD Z2B P1B VCM P1 Z2 P1E P2E VSS}
proc riser_x {name} { expr {-18.6 - 0.8 * [lsearch $::risers $name]} }

# Switches and columns of set A on one side: right-plate switches to VCM (early sampling phase) and
# to the virtual ground, then the transmission gates, abutted: pair j is the signal switch then the
# VCM switch of one left plate.
proc switches {} {
    global link top
    array set bus $::bus
    array set gate $::gate
    set x0 -10.0
    set xr [expr {$x0 + 2.2}]
    foreach x [list $x0 $xr] g {2 3} far {VCM VGP} near {0.22 -0.22} {
        device plate_n $x 0
        foreach s {-0.22 0.22} { rect metal1 [expr {$x + $s - 0.115}] 1.0 [expr {$x + $s + 0.115}] 9.58 }
        via 1 [expr {$x - $near}] $bus($far)
        via 1 [expr {$x + $near}] $link
        rect metal1 [expr {$x - 0.115}] -1.1 [expr {$x + 0.115}] $gate($g)
        via 1 $x $gate($g)
        rect li [expr {$x - 0.875}] -5.75 [expr {$x - 0.705}] -1.6
        via 0 [expr {$x - 0.79}] -5.6
    }
    set xm [expr {($x0 + $xr) / 2.}]
    rect metal2 [expr {$x0 + 0.22}] [expr {$link - 0.15}] [expr {$xr - 0.22}] [expr {$link + 0.15}]
    via 2 $xm $link
    rect metal3 [expr {$xm - 0.2}] $link [expr {$xm + 0.2}] $::feed(RAP)
    via 2 $xm $::feed(RAP)
    rect metal2 $xm [expr {$::feed(RAP) - 0.15}] [column_x RAP] [expr {$::feed(RAP) + 0.15}]
    stack 1 3 [column_x RAP] $::feed(RAP)
    rect metal4 [expr {[column_x RAP] - 0.7}] $::feed(RAP) [expr {[column_x RAP] + 0.7}] $top(R)

    set j 0
    foreach cap {1 3 Q} source {INN FBP V1P} {
        set net LC${cap}AP
        set xs [expr {3.56 * $j}]
        set xz [expr {$xs + 1.78}]
        foreach x [list $xs $xz] row {0 1} {
            device gate_n $x 0
            device gate_p $x 6.76
            foreach s {-0.32 0.32} { rect metal1 [expr {$x + $s - 0.115}] 1.5 [expr {$x + $s + 0.115}] 3.7 }
            rect metal1 [expr {$x - 0.115}] -1.6 [expr {$x + 0.115}] $gate($row)
            via 1 $x $gate($row)
            rect metal1 [expr {$x - 0.115}] 9.9 [expr {$x + 0.115}] [expr {11.2 + 0.6 * $row}]
            via 1 $x [expr {11.2 + 0.6 * $row}]
            rect li [expr {$x - 0.975}] -5.75 [expr {$x - 0.805}] -2.1
            via 0 [expr {$x - 0.89}] -5.6
            rect li [expr {$x - 0.975}] 10.4 [expr {$x - 0.805}] 12.75
            via 0 [expr {$x - 0.89}] 12.6
        }
        via 1 [expr {$xs - 0.32}] $bus($source)
        via 1 [expr {$xz + 0.32}] $bus(VCM)
        via 1 [expr {$xs + 0.32}] $link
        via 1 [expr {$xz - 0.32}] $link
        rect metal2 [expr {$xs + 0.32}] [expr {$link - 0.15}] [expr {$xz - 0.32}] [expr {$link + 0.15}]
        set xm [expr {$xs + 0.89}]
        via 2 $xm $link
        rect metal3 [expr {$xm - 0.2}] $link [expr {$xm + 0.2}] $::feed($net)
        via 2 $xm $::feed($net)
        rect metal2 $xm [expr {$::feed($net) - 0.15}] [column_x $net] [expr {$::feed($net) + 0.15}]
        via 2 [column_x $net] $::feed($net)
        rect metal3 [expr {[column_x $net] - 0.2}] $::feed($net) [expr {[column_x $net] + 0.2}] $top(LC$cap)
        incr j
    }

    # gate buses from the risers over the transmission gates
    set x1 [expr {3.56 * 2 + 1.78 + 0.5}]
    foreach name {P1 Z2 P1B Z2B} y [list $gate(0) $gate(1) 11.2 11.8] {
        rect metal2 [riser_x $name] [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
        tag $name metal2 5 $y
    }

    # shared buses and rails to the centre line
    foreach {name y} $::bus {
        rect metal2 [expr {$name eq "VCM" ? [riser_x VCM] : -11}] [expr {$y - 0.15}] $::mid [expr {$y + 0.15}]
        tag $name metal2 20 $y
    }
    foreach name {P1E P2E} y [list $gate(2) $gate(3)] {
        rect metal2 [riser_x $name] [expr {$y - 0.15}] [expr {$::mid - 0.6}] [expr {$y + 0.15}]
        tag $name metal2 0 $y
    }
    foreach name {VSS VDD} y {-5.6 12.6} {
        rect metal1 [riser_x $name] [expr {$y - 0.3}] $::mid [expr {$y + 0.3}]
        tag $name metal1 20 $y
    }

    foreach name $::risers y [list 12.6 11.8 11.2 $bus(VCM) $gate(0) $gate(1) $gate(2) $gate(3) -5.6] {
        set x [riser_x $name]
        stack [expr {$name in {VDD VSS} ? 0 : 1}] 2 $x $y
        rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $::axis
    }
}

# P1E and P2E swap tracks at the centre line so that each set's right-plate switches see the same
# gate wiring
proc crossover {} {
    global mid
    via 2 [expr {$mid - 0.6}] -4.1
    rect metal3 [expr {$mid - 0.8}] -4.3 [expr {$mid + 0.8}] -3.9
    rect metal3 [expr {$mid + 0.4}] -4.9 [expr {$mid + 0.8}] -3.9
    via 2 [expr {$mid + 0.6}] -4.7
    via 1 [expr {$mid - 0.6}] -4.7
    rect metal1 [expr {$mid - 0.715}] -4.7 [expr {$mid - 0.485}] -4.1
    rect metal1 [expr {$mid - 0.715}] -4.215 [expr {$mid + 0.715}] -3.985
    via 1 [expr {$mid + 0.6}] -4.1
}

array set top {LC1 -1e9 LC3 -1e9 LCQ -1e9 R -1e9}
foreach flip_y {0 1} {
    set flip_x 0
    array_side
    dummies
    crossover
    foreach flip_x {0 1} { switches }
}

select top cell
writeall force
gds write sampbank.gds
quit -noprompt
