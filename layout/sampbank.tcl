# sampbank layout: run from the project root; writes build/layout/sampbank.mag (with the generated
# device cells) and build/layout/sampbank.gds

file mkdir build/layout
cd build/layout
file delete -force {*}[glob -nocomplain *.mag *.gds]
drc off
snap internal
load sampbank

# drawing helpers (um)
proc internal {v} { expr {int(round($v * 200))} }
proc rect {layer x0 y0 x1 y1} {
    box [internal [expr {min($x0, $x1)}]] [internal [expr {min($y0, $y1)}]] \
        [internal [expr {max($x0, $x1)}]] [internal [expr {max($y0, $y1)}]]
    paint $layer
}
proc corner {x y} { box [internal $x] [internal $y] [internal $x] [internal $y] }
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
proc tag {name layer x y} { pad $layer $x $y 0.3; label $name c $layer }

# Devices are placed by their own origin (a MIM unit: the centre of its top plate). gencell puts
# the corner of the device's boundary at the box, so each kind has its offset.
set count 0
array set devices {
    cap {cap_mim_m3_1 2.7 2.7 {w 5 l 5}}
    gate_n {nfet_01v8_lvt 0.89 2.13 {w 3 l 0.35 topc 0 botc 1}}
    gate_p {pfet_01v8_lvt 0.89 3.655 {w 6 l 0.35 topc 1 botc 0}}
    plate_n {nfet_01v8_lvt 0.79 1.63 {w 2 l 0.15 topc 0 botc 1}}
}
proc device {kind x y} {
    lassign $::devices($kind) model dx dy parameters
    corner [expr {$x - $dx}] [expr {$y - $dy}]
    magic::gencell sky130::sky130_fd_pr__$model D[incr ::count] {*}$parameters
}
proc unit {x y flip} {
    # a flipped unit has its bottom-plate strip on the left
    if {$flip} {
        corner [expr {$x - 4.16}] [expr {$y - 2.7}]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 D[incr ::count] w 5 l 5
        select cell D$::count
        sideways
        select clear
    } else {
        device cap $x $y
    }
}

# array geometry
set pitch_x 8.2
set pitch_y 10.4
set mid 36.9
proc X {c} { expr {$::pitch_x * $c} }
proc Y {r} { expr {22.3 + (8 - $r) * $::pitch_y} }
proc mirror {x} { expr {2 * $::mid - $x} }

# Rows of the left half (the right half holds the other set of the same side). Each group sits in
# four half-rows that pair up under a half turn about the array centre, and set B is the mirror image
# of set A, so both sets share one centroid. C1 and C3 have 7 units: their odd units sit next to the
# centre line, one row off the centroid (rows 5 and 4, 2 and 3).
set groups {AP AN BP BN AN AP BN BP}
set patterns {
    {1 Q 3 Q 1 1 Q 3 Q 1}
    {1 Q 3 Q 1 1 Q 3 Q 1}
    {3 1 Q 3 3 3 3 Q 1 3}
    {3 1 Q 3 3 3 3 Q 1 3}
    {3 1 Q 3 1 1 3 Q 1 3}
    {3 1 Q 3 1 1 3 Q 1 3}
    {1 Q 3 Q 1 1 Q 3 Q 1}
    {1 Q 3 Q 1 1 Q 3 Q 1}
}
# per row: left-plate track slots of set A and set B, and the top-plate strap offsets
set slotsA {{0 2 4} {0 2 4} {0 2 4} {0 2 4} {0 2 4} {0 2 4} {1 3 5} {1 3 5}}
set slotsB {{0 2 4} {0 2 4} {1 3 5} {1 3 5} {0 2 4} {0 2 4} {0 2 4} {0 2 4}}
set strapA {3.2 3.2 3.2 3.2 3.2 3.2 -3.2 -3.2}
set strapB {3.2 3.2 -3.2 -3.2 3.2 3.2 3.2 3.2}
proc other {g} { string map {A B B A} $g }
proc slot {r k} { expr {[Y $r] - 3.2 - 0.6 * $k} }

# join columns of set A beyond the left dummies, and its feed tracks above the switches (set B:
# mirror image)
array set column {LC1AP -13.2 LC3AP -14.0 LCQAP -14.8 LC1AN -15.6 LC3AN -16.4 LCQAN -17.2 RAP -19.0 RAN -21.0}
array set feed {RAP 13.6 RAN 14.2 LC1AP 14.8 LC3AP 15.4 LCQAP 16.0 LC1AN 16.6 LC3AN 17.2 LCQAN 17.8}
proc column_x {net} {
    set a [string map {BP AP BN AN} $net]
    expr {[string match *B? $net] ? [mirror $::column($a)] : $::column($a)}
}
proc feed_y {net} { set ::feed([string map {BP AP BN AN} $net]) }

# Active units: a metal3 tab from the bottom plate down to its track, and a metal4 tab from the top
# plate to its strap. Magic refuses via4 over the plate's own contact, so the via sits beside the
# plate. The metal3 tab stays clear of a metal4 tab that points down, which would add to that unit.
foreach net [array names column] { set top($net) 0; set top([string map {A B} $net]) 0 }
for {set r 0} {$r < 8} {incr r} {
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
            set kind [lindex $patterns $r $c]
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
            set top($net) [expr {max($top($net), $y)}]
        }
        set y [expr {[Y $r] + $dy}]
        set end [expr {$step * max($step * [lindex $xs 0], $step * [lindex $xs end])}]
        rect metal5 [expr {$end + 0.8 * $step}] [expr {$y - 0.8}] [column_x R$group] [expr {$y + 0.8}]
        via 4 [column_x R$group] $y
        set top(R$group) [expr {max($top(R$group), $y)}]
    }
}

# dummy ring: both plates tied, strapped together on metal4 and taken to VSS
for {set r -1} {$r <= 8} {incr r} {
    for {set c -1} {$c <= 10} {incr c} {
        if {$r >= 0 && $r <= 7 && $c >= 0 && $c <= 9} continue
        set x [X $c]
        set y [Y $r]
        set flip [expr {$c <= 4}]
        unit $x $y $flip
        set side [expr {$flip ? -1 : 1}]
        rect metal4 [expr {$x + $side * 2.0}] [expr {$y - 2.3}] [expr {$x + $side * 4.14}] [expr {$y + 2.3}]
    }
}
foreach r {-1 8} { rect metal4 [expr {[X -1] - 1}] [expr {[Y $r] - 0.5}] [expr {[X 10] + 1}] [expr {[Y $r] + 0.5}] }
foreach c {-1 10} {
    rect metal4 [expr {[X $c] - 0.5}] [Y 8] [expr {[X $c] + 0.5}] [Y -1]
    rect metal4 [expr {[X $c] - 0.5}] -5.6 [expr {[X $c] + 0.5}] [Y 8]
    stack 0 3 [X $c] -5.6
}

# switch rows: bus slots over the transistors' metal1 strips
set bus {INN 0 FBP 0.9 V1P 1.8 INP 2.7 FBN 3.6 V1N 4.5 VCM 5.4 VGP 6.3 VGN 7.2}
set link 8.1
set gate {0 -2.9 1 -3.5 2 -4.1 3 -4.7}
set sources {INN FBP V1P INP FBN V1N}

proc half {set} {
    global link sources
    array set bus $::bus
    array set gate $::gate
    if {$set eq "A"} {
        proc side_x {x} { return $x }
        set signal_gates {P1 P1B}
        set vcm_gates {Z2 Z2B}
    } else {
        proc side_x {x} { mirror $x }
        set signal_gates {P2 P2B}
        set vcm_gates {Z1 Z1B}
    }

    # right-plate switches: to VCM (early sampling phase) and to the virtual ground
    foreach side {P N} x0 {-10.0 -5.6} vg {VGP VGN} {
        set net R$set$side
        set xr [expr {$x0 + 2.2}]
        foreach x [list $x0 $xr] g {2 3} far [list VCM $vg] near {0.22 -0.22} {
            device plate_n [side_x $x] 0
            foreach s {-0.22 0.22} { rect metal1 [side_x [expr {$x + $s - 0.115}]] 1.0 [side_x [expr {$x + $s + 0.115}]] 9.58 }
            via 1 [side_x [expr {$x - $near}]] $bus($far)
            via 1 [side_x [expr {$x + $near}]] $link
            rect metal1 [side_x [expr {$x - 0.115}]] -1.1 [side_x [expr {$x + 0.115}]] $gate($g)
            via 1 [side_x $x] $gate($g)
            rect li [side_x [expr {$x - 0.875}]] -5.75 [side_x [expr {$x - 0.705}]] -1.6
            via 0 [side_x [expr {$x - 0.79}]] -5.6
        }
        set xm [expr {($x0 + $xr) / 2.}]
        rect metal2 [side_x [expr {$x0 + 0.22}]] [expr {$link - 0.15}] [side_x [expr {$xr - 0.22}]] [expr {$link + 0.15}]
        via 2 [side_x $xm] $link
        rect metal3 [side_x [expr {$xm - 0.2}]] $link [side_x [expr {$xm + 0.2}]] [feed_y $net]
        via 2 [side_x $xm] [feed_y $net]
        rect metal2 [side_x $xm] [expr {[feed_y $net] - 0.15}] [column_x $net] [expr {[feed_y $net] + 0.15}]
        stack 1 3 [column_x $net] [feed_y $net]
        rect metal4 [expr {[column_x $net] - 0.7}] [feed_y $net] [expr {[column_x $net] + 0.7}] $::top($net)
    }

    # transmission gates, abutted: pair j is the signal switch then the VCM switch of one left plate
    set j 0
    foreach side {P P P N N N} cap {1 3 Q 1 3 Q} {
        set net LC$cap$set$side
        set xs [expr {3.56 * $j}]
        set xz [expr {$xs + 1.78}]
        foreach x [list $xs $xz] row {0 1} {
            device gate_n [side_x $x] 0
            device gate_p [side_x $x] 6.76
            foreach s {-0.32 0.32} { rect metal1 [side_x [expr {$x + $s - 0.115}]] 1.5 [side_x [expr {$x + $s + 0.115}]] 3.7 }
            rect metal1 [side_x [expr {$x - 0.115}]] -1.6 [side_x [expr {$x + 0.115}]] $gate($row)
            via 1 [side_x $x] $gate($row)
            rect metal1 [side_x [expr {$x - 0.115}]] 9.9 [side_x [expr {$x + 0.115}]] [expr {11.2 + 0.6 * $row}]
            via 1 [side_x $x] [expr {11.2 + 0.6 * $row}]
            rect li [side_x [expr {$x - 0.975}]] -5.75 [side_x [expr {$x - 0.805}]] -2.1
            via 0 [side_x [expr {$x - 0.89}]] -5.6
            rect li [side_x [expr {$x - 0.975}]] 10.4 [side_x [expr {$x - 0.805}]] 12.75
            via 0 [side_x [expr {$x - 0.89}]] 12.6
        }
        via 1 [side_x [expr {$xs - 0.32}]] $bus([lindex $sources $j])
        via 1 [side_x [expr {$xz + 0.32}]] $bus(VCM)
        via 1 [side_x [expr {$xs + 0.32}]] $link
        via 1 [side_x [expr {$xz - 0.32}]] $link
        rect metal2 [side_x [expr {$xs + 0.32}]] [expr {$link - 0.15}] [side_x [expr {$xz - 0.32}]] [expr {$link + 0.15}]
        set xm [expr {$xs + 0.89}]
        via 2 [side_x $xm] $link
        rect metal3 [side_x [expr {$xm - 0.2}]] $link [side_x [expr {$xm + 0.2}]] [feed_y $net]
        via 2 [side_x $xm] [feed_y $net]
        rect metal2 [side_x $xm] [expr {[feed_y $net] - 0.15}] [column_x $net] [expr {[feed_y $net] + 0.15}]
        via 2 [column_x $net] [feed_y $net]
        rect metal3 [expr {[column_x $net] - 0.2}] [feed_y $net] [expr {[column_x $net] + 0.2}] $::top($net)
        incr j
    }

    # gate buses of this set
    set x1 [expr {3.56 * 5 + 1.78 + 0.5}]
    foreach name [list [lindex $signal_gates 0] [lindex $vcm_gates 0]] y [list $gate(0) $gate(1)] {
        rect metal2 [side_x -0.5] [expr {$y - 0.15}] [side_x $x1] [expr {$y + 0.15}]
        tag $name metal2 [side_x 10] $y
    }
    foreach name [list [lindex $signal_gates 1] [lindex $vcm_gates 1]] y {11.2 11.8} {
        rect metal2 [side_x -0.5] [expr {$y - 0.15}] [side_x $x1] [expr {$y + 0.15}]
        tag $name metal2 [side_x 10] $y
    }
}
half A
half B

# shared buses and rails; P1E and P2E swap tracks at the centre line so that each set's right-plate
# switches see the same gate wiring
foreach {name y} $bus {
    rect metal2 -11 [expr {$y - 0.15}] [mirror -11] [expr {$y + 0.15}]
    tag $name metal2 $mid $y
}
foreach {y0 y1} {-4.1 -4.7 -4.7 -4.1} {
    rect metal2 -10.5 [expr {$y0 - 0.15}] [expr {$mid - 0.6}] [expr {$y0 + 0.15}]
    rect metal2 [expr {$mid + 0.6}] [expr {$y1 - 0.15}] [mirror -10.5] [expr {$y1 + 0.15}]
}
via 2 [expr {$mid - 0.6}] -4.1
rect metal3 [expr {$mid - 0.8}] -4.3 [expr {$mid + 0.8}] -3.9
rect metal3 [expr {$mid + 0.4}] -4.9 [expr {$mid + 0.8}] -3.9
via 2 [expr {$mid + 0.6}] -4.7
via 1 [expr {$mid - 0.6}] -4.7
rect metal1 [expr {$mid - 0.715}] -4.7 [expr {$mid - 0.485}] -4.1
rect metal1 [expr {$mid - 0.715}] -4.215 [expr {$mid + 0.715}] -3.985
via 1 [expr {$mid + 0.6}] -4.1
tag P1E metal2 0 -4.1
tag P2E metal2 0 -4.7
rect metal1 -11 -5.9 [mirror -11] -5.3
rect metal1 -11 12.3 [mirror -11] 12.9
tag VSS metal1 $mid -5.6
tag VDD metal1 $mid 12.6

select top cell
writeall force
gds write sampbank.gds
quit -noprompt
