# ota_fc layout: run from the project root; writes build/layout/ota_fc.mag (with the generated
# device cells) and build/layout/ota_fc.gds

file mkdir build/layout
cd build/layout
file delete -force ota_fc.mag ota_fc.gds
drc off
snap internal
load ota_fc

# Side P is the left half and side N its mirror image about the vertical centre line x = 0. Every
# shape of a side goes through the mirror in force while it is drawn, and its net names swap.
set flip_x 0
proc tx {x} { expr {$::flip_x ? -$x : $x} }

# drawing helpers (um)
proc internal {v} { expr {int(round($v * 200))} }
proc spot {x y} { box [internal $x] [internal $y] [internal $x] [internal $y] }
proc rect {layer x0 y0 x1 y1} {
    set x0 [tx $x0]
    set x1 [tx $x1]
    box [internal [expr {min($x0, $x1)}]] [internal [expr {min($y0, $y1)}]] \
        [internal [expr {max($x0, $x1)}]] [internal [expr {max($y0, $y1)}]]
    paint $layer
}
proc pad {layer x y w {h ""}} {
    if {$h eq ""} { set h $w }
    rect $layer [expr {$x - $w / 2.}] [expr {$y - $h / 2.}] [expr {$x + $w / 2.}] [expr {$y + $h / 2.}]
}
proc hline {layer x0 x1 y w} { rect $layer $x0 [expr {$y - $w / 2.}] $x1 [expr {$y + $w / 2.}] }
proc vline {layer x y0 y1 w} { rect $layer [expr {$x - $w / 2.}] $y0 [expr {$x + $w / 2.}] $y1 }
proc via {n x y} {
    switch $n {
        1 { pad metal1 $x $y 0.32; pad metal2 $x $y 0.32; pad via1 $x $y 0.26 }
        2 { pad metal2 $x $y 0.38; pad metal3 $x $y 0.38; pad via2 $x $y 0.28 }
        3 { pad metal3 $x $y 0.5; pad metal4 $x $y 0.5; pad via3 $x $y 0.32 }
    }
}
proc stack {from to x y} { for {set n [expr {$from + 1}]} {$n <= $to} {incr n} { via $n $x $y } }

# port labels: the mirror swaps the side letter
proc net {name} {
    if {$::flip_x} {
        set name [dict get {INP INN INN INP TRP TRN TRN TRP OUTP OUTN OUTN OUTP} $name]
    }
    return $name
}
proc tag {name layer x y} { pad $layer $x $y 0.3; label [net $name] c $layer }

# Devices are placed by their centre. gencell puts the corner of the device's boundary at the
# box, and the boundary is nf (l + 0.29) + 1.14 wide and w + 1.26 (nfet) or w + 1.31 (pfet) high.
# Every device has its guard ring, with metal1 along the bottom side, and its gate contacts on
# top. Neighbours in a row abut, so their rings coincide. Rows of unlike widths keep 0.5 um
# apart, since their ring contacts fall on different grids.
set count 0
array set devices {
    pair {nfet_01v8_lvt 5 2 10}
    pair_dummy {nfet_01v8_lvt 5 2 1}
    top {pfet_01v8 11 4 4}
    top_dummy {pfet_01v8 11 4 1}
    pcas {pfet_01v8 10 0.5 2}
    pcas_dummy {pfet_01v8 10 0.5 1}
    ncas {nfet_01v8 4 0.5 2}
    ncas_dummy {nfet_01v8 4 0.5 1}
    sink {nfet_01v8 8 6 2}
    sink_dummy {nfet_01v8 8 6 1}
    tail {nfet_01v8 5 1 5}
}
proc pitch {kind} { expr {[lindex $::devices($kind) 2] + 0.29} }
proc half_width {kind} {
    lassign $::devices($kind) model w l nf
    expr {$nf * ($l + 0.29) / 2. + 0.57}
}
proc half_height {kind} {
    lassign $::devices($kind) model w l nf
    expr {$w / 2. + ([string match p* $model] ? 0.655 : 0.63)}
}
proc device {kind x y} {
    lassign $::devices($kind) model w l nf
    spot [expr {[tx $x] - [half_width $kind]}] [expr {$y - [half_height $kind]}]
    magic::gencell sky130::sky130_fd_pr__$model D[incr ::count] w $w l $l nf $nf \
        topc 1 botc 0 viagb 100
}

# A placed device has its source and drain strips (metal1) at x_k, k = 0 .. nf, and its gate
# contacts above them, which are joined here into one bar. Gate vias sit a little above the bar's
# centre to keep clear of the strips' ends.
proc strip_x {kind x k} {
    lassign $::devices($kind) model w l nf
    expr {$x + ($k - $nf / 2.) * [pitch $kind]}
}
proc gate_y {kind y} {
    lassign $::devices($kind) model w
    expr {$y + $w / 2. + ([string match p* $model] ? 0.14 : 0.12)}
}
proc gate_bar {kind x y} {
    lassign $::devices($kind) model w l nf
    set yg [gate_y $kind $y]
    rect metal1 [expr {[strip_x $kind $x 0] + 0.165}] [expr {$yg - 0.115}] \
        [expr {[strip_x $kind $x $nf] - 0.165}] [expr {$yg + 0.115}]
    for {set k 0} {$k < $nf} {incr k} {
        via 1 [expr {[strip_x $kind $x $k] + [pitch $kind] / 2.}] [expr {$yg + 0.08}]
    }
}

# Buses (metal2) over a device: via1 on the strips of one parity (drains odd, sources even),
# from x_from to x_to.
proc bus {kind x y parity ybus x_from x_to} {
    lassign $::devices($kind) model w l nf
    for {set k $parity} {$k <= $nf} {incr k 2} { via 1 [strip_x $kind $x $k] $ybus }
    hline metal2 $x_from $x_to $ybus 0.3
}
proc gate_bus {kind x y x_from x_to} {
    gate_bar $kind $x $y
    hline metal2 $x_from $x_to [expr {[gate_y $kind $y] + 0.08}] 0.3
}

# A dummy has gate, source and drain tied to its ring under one metal1 plate.
proc dummy {kind x y} {
    device $kind $x $y
    set x0 [expr {[strip_x $kind $x 0] - 0.115}]
    set x1 [expr {[strip_x $kind $x 1] + 0.115}]
    rect metal1 $x0 [expr {$y - [half_height $kind]}] $x1 [expr {[gate_y $kind $y] + 0.115}]
}

# a row's ring rail (metal1), from the centre line out to a spine
proc rail {kind y x_to} {
    set yr [expr {$y - [half_height $kind]}]
    hline metal1 0 $x_to $yr 0.23
    stack 0 3 $x_to $yr
}

# column (metal3) with a via2 at each end
proc column {x y0 y1} {
    vline metal3 $x $y0 $y1 0.4
    via 2 $x $y0
    via 2 $x $y1
}

# rows (centres) and columns of side P
set y_tail 0
set y_pair2 8.0
set y_pair1 [expr {$y_pair2 + 2 * [half_height pair]}]
set y_top2 28.0
set y_top1 [expr {$y_top2 + 2 * [half_height top]}]
set y_pcas [expr {$y_top1 + [half_height top] + [half_height pcas] + 0.5}]
set y_ncas 62.43
set y_sink [expr {$y_ncas + [half_height ncas] + [half_height sink] + 0.5}]
set x_trn -29.0
set x_trp -29.8
set x_inp -30.6
set x_inn -31.4
set x_vbp -25.0
set x_out -6.0
set x_bp -8.0
set x_vdd -34.0
set x_vss -36.0

# Track pairs of the two crossings at the centre line, above the input pair: a net on the upper
# track of side P leaves on the lower track of side N.
set cross_tr {19.2 18.6}
set cross_in {20.6 20.0}

# A matched quad row on side P: the active half next to the centre line, a dummy outside it.
# Drain and gate buses run out to side P's columns, and the source bus runs to the centre line,
# where it meets side N's.
proc quad_half {kind y drain_y x_drain x_gate source_y} {
    set hw [half_width $kind]
    set xa [expr {-$hw}]
    set xd [expr {-2 * $hw - [half_width ${kind}_dummy]}]
    device $kind $xa $y
    dummy ${kind}_dummy $xd $y
    lassign $::devices($kind) model w l nf
    bus $kind $xa $y 1 $drain_y $x_drain [expr {[strip_x $kind $xa [expr {$nf - 1}]] + 0.16}]
    bus $kind $xa $y 0 $source_y [expr {[strip_x $kind $xa 0] - 0.16}] 0
    if {$x_gate ne ""} {
        gate_bus $kind $xa $y $x_gate [expr {[strip_x $kind $xa $nf] - 0.165}]
    } else {
        gate_bus $kind $xa $y [expr {[strip_x $kind $xa 0] + 0.165}] 0
    }
}

# A side-by-side pair row on side P (one device a side), with its dummy outside.
proc pair_half {kind y} {
    set hw [half_width $kind]
    set xa [expr {-$hw}]
    device $kind $xa $y
    dummy ${kind}_dummy [expr {-2 * $hw - [half_width ${kind}_dummy]}] $y
    gate_bus $kind $xa $y [expr {[strip_x $kind $xa 0] + 0.165}] 0
    return $xa
}

proc side {} {
    global y_pair1 y_pair2 y_top1 y_top2 y_pcas y_ncas y_sink y_tail
    global x_trn x_trp x_inp x_inn x_vbp x_out x_bp x_vdd x_vss cross_tr cross_in

    # input pair: MIP over MIN on side P (AB over BA with side N)
    set d1 [expr {$y_pair1 + 1.2}]
    set g1 [expr {[gate_y pair $y_pair1] + 0.08}]
    set d2 [expr {$y_pair2 + 1.2}]
    set g2 [expr {[gate_y pair $y_pair2] + 0.08}]
    quad_half pair $y_pair1 $d1 $x_trn $x_inp [expr {$y_pair1 - 1.5}]
    quad_half pair $y_pair2 $d2 $x_trp $x_inn [expr {$y_pair2 - 1.5}]
    rail pair $y_pair1 $x_vss
    rail pair $y_pair2 $x_vss

    # top sources: MPTN over MPTP on side P
    set t1 [expr {$y_top1 + 2.5}]
    set t2 [expr {$y_top2 + 2.5}]
    set vb1 [expr {[gate_y top $y_top1] + 0.08}]
    set vb2 [expr {[gate_y top $y_top2] + 0.08}]
    quad_half top $y_top1 $t1 $x_trn "" [expr {$y_top1 - 3.0}]
    quad_half top $y_top2 $t2 $x_trp "" [expr {$y_top2 - 3.0}]
    foreach y [list $y_top1 $y_top2] {
        hline metal2 $x_vdd [expr {-[half_width top]}] [expr {$y - 3.0}] 0.3
        stack 1 3 $x_vdd [expr {$y - 3.0}]
        rail top $y $x_vdd
    }
    foreach y [list $vb1 $vb2] {
        hline metal2 $x_vbp [expr {-[half_width top]}] $y 0.3
    }
    column $x_vbp $vb2 $vb1
    if {!$::flip_x} { tag VBP metal3 $x_vbp [expr {($vb1 + $vb2) / 2.}] }

    # folding nodes and inputs to their columns, then to the crossings
    lassign $cross_tr a b
    column $x_trn $d1 $t1
    column $x_trp $d2 [expr {$y_pcas - 2.5}]
    via 2 $x_trp $t2
    hline metal2 $x_trn -0.6 $a 0.3
    via 2 $x_trn $a
    hline metal2 $x_trp -0.6 $b 0.3
    via 2 $x_trp $b
    lassign $cross_in c d
    column $x_inp $g1 $c
    column $x_inn $g2 $d
    hline metal2 $x_inp -0.6 $c 0.3
    hline metal2 $x_inn -0.6 $d 0.3
    tag TRN metal3 $x_trn [expr {($d1 + $t1) / 2.}]
    tag TRP metal3 $x_trp [expr {($d2 + $t2) / 2.}]
    tag INP metal3 $x_inp [expr {($g1 + $c) / 2.}]
    tag INN metal3 $x_inn [expr {($g2 + $d) / 2.}]

    # PMOS cascode MPCP: drain to OUTP, source to TRP
    set xa [pair_half pcas $y_pcas]
    set o1 [expr {$y_pcas + 2.0}]
    bus pcas $xa $y_pcas 1 $o1 $x_out [expr {[strip_x pcas $xa 1] + 0.16}]
    bus pcas $xa $y_pcas 0 [expr {$y_pcas - 2.5}] $x_trp [expr {[strip_x pcas $xa 2] + 0.16}]
    rail pcas $y_pcas $x_vdd
    if {!$::flip_x} { tag VBPC metal2 -1 [expr {[gate_y pcas $y_pcas] + 0.08}] }

    # NMOS cascode MNCP: drain to OUTP, source to BP
    set xa [pair_half ncas $y_ncas]
    set o2 [expr {$y_ncas + 0.9}]
    set bp1 [expr {$y_ncas - 1.2}]
    bus ncas $xa $y_ncas 1 $o2 $x_out [expr {[strip_x ncas $xa 1] + 0.16}]
    bus ncas $xa $y_ncas 0 $bp1 $x_bp [expr {[strip_x ncas $xa 2] + 0.16}]
    rail ncas $y_ncas $x_vss
    column $x_out $o1 $o2
    tag OUTP metal3 $x_out [expr {($o1 + $o2) / 2.}]
    if {!$::flip_x} { tag VBNC metal2 -1 [expr {[gate_y ncas $y_ncas] + 0.08}] }

    # CMFB sink MNBP: drain BP, source VSS
    set xa [pair_half sink $y_sink]
    set bp2 [expr {$y_sink + 1.5}]
    bus sink $xa $y_sink 1 $bp2 $x_bp [expr {[strip_x sink $xa 1] + 0.16}]
    bus sink $xa $y_sink 0 [expr {$y_sink - 2.0}] $x_vss [expr {[strip_x sink $xa 2] + 0.16}]
    stack 1 3 $x_vss [expr {$y_sink - 2.0}]
    rail sink $y_sink $x_vss
    column $x_bp $bp1 $bp2
    if {!$::flip_x} { tag CMC metal2 -1 [expr {[gate_y sink $y_sink] + 0.08}] }

    # tail: its source bus and ring rail to the VSS spine
    hline metal2 $x_vss 0 [expr {$y_tail - 1.5}] 0.3
    stack 1 3 $x_vss [expr {$y_tail - 1.5}]
    rail tail $y_tail $x_vss

    # supply spines (metal4)
    vline metal4 $x_vss [expr {$y_tail - 4}] [expr {$y_sink + 1}] 1.2
    vline metal4 $x_vdd [expr {$y_top2 - 7}] [expr {$y_pcas - 5}] 1.2
    if {!$::flip_x} {
        tag VSS metal4 $x_vss [expr {$y_tail - 3.5}]
        tag VDD metal4 $x_vdd [expr {$y_top2 - 6.5}]
    }
}

# The two crossings at the centre line, drawn once: the net on the upper track goes over on
# metal3, the one on the lower track under on metal1.
proc crossing {a b} {
    via 2 -0.6 $a
    rect metal3 -0.8 [expr {$a - 0.2}] 0.8 [expr {$a + 0.2}]
    rect metal3 0.4 [expr {$b - 0.2}] 0.8 [expr {$a + 0.2}]
    via 2 0.6 $b
    via 1 -0.6 $b
    rect metal1 -0.715 $b -0.485 $a
    rect metal1 -0.715 [expr {$a - 0.115}] 0.715 [expr {$a + 0.115}]
    via 1 0.6 $a
}

foreach flip_x {0 1} { side }
set flip_x 0
crossing {*}$cross_tr
crossing {*}$cross_in

# tail, alone on the centre line: drains (odd strips) to TAIL, which rises on the centre line to
# both rows of the input pair
device tail 0 $y_tail
set tail_top [expr {$y_tail + 1.2}]
bus tail 0 $y_tail 1 $tail_top [expr {[strip_x tail 0 1] - 0.16}] [expr {[strip_x tail 0 5] + 0.16}]
bus tail 0 $y_tail 0 [expr {$y_tail - 1.5}] [expr {[strip_x tail 0 0] - 0.16}] [expr {[strip_x tail 0 4] + 0.16}]
gate_bus tail 0 $y_tail [expr {[strip_x tail 0 0] + 0.165}] [expr {[strip_x tail 0 5] - 0.165}]
tag VBN metal2 -1 [expr {[gate_y tail $y_tail] + 0.08}]
column 0 $tail_top [expr {$y_pair1 - 1.5}]
via 2 0 [expr {$y_pair2 - 1.5}]

select top cell
writeall force
gds write ota_fc.gds
quit -noprompt
