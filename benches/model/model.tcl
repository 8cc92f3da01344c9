# Model bench: block parameters at the corner, the transistors' -3 dB point from a short transient,
# and the real-number model run with those parameters. With the argument "image" only the blocks
# and draws of the model's image are run (bench image).

set root [pwd]
source [file join $root benches model decks.tcl]
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

set tones {250e3 500e3 750e3 1e6}
set draws 200
set seed 1

proc block {name deck {edits {}}} {
    global dir header netlist root
    return [simulate $dir $name $deck $header $netlist $root $edits]
}

proc need {found names where} {
    foreach name $names {
        if {![dict exists $found $name]} { error "$where printed no $name" }
    }
}

proc python {args} {
    global dir
    return [figures [exec env SIGNOFF_DIR=$dir python3 benches/post/model_fig.py {*}$args 2>@stderr]]
}

proc vvp {args} {
    global dir
    return [exec vvp -n [file join $dir model.vvp] {*}$args 2>@stderr]
}

# The parameters of the model's normal mode at this corner, from the banks with their clock
# generator and from the OTA, and the model compiled with them in the run folder
proc normal_mode {} {
    global dir

    # bank charge per path: set A delivers in the deck's window, and with the clock half a period
    # later set B does
    set later [list {pulse(0 {vdd} 10n 1n 1n 99n 200n)} {pulse(0 {vdd} 110n 1n 1n 99n 200n)}]
    set bank(a) [block bank_a benches/blocks/sampbank.sp]
    set bank(b) [block bank_b benches/blocks/sampbank.sp $later]
    foreach s {a b} {
        need $bank($s) {k_c1 k_c3 k_cq k_c2 cu_ff q0_fc q02_fc width_ns} "sampbank.sp, set [string toupper $s]"
    }
    set width [expr {min([dict get $bank(a) width_ns], [dict get $bank(b) width_ns])}]
    if {$width < 50 || $width > 100} { error "sampbank.sp: a phase of $width ns" }
    set ota [block ota benches/blocks/ota_ac.sp]
    need $ota {a0_db gbw_mhz cin_ff} ota_ac.sp

    set params [dict create ca 13 cb 26 cu [expr {[dict get $bank(a) cu_ff] * 1e-15}]]
    foreach s {a b} {
        dict set params c1$s [dict get $bank($s) k_c1]
        dict set params c3$s [expr {-[dict get $bank($s) k_c3]}]
        dict set params cq$s [expr {-[dict get $bank($s) k_cq]}]
        dict set params c2$s [dict get $bank($s) k_c2]
    }
    foreach {name figure} {q1 q0_fc q2 q02_fc} {
        dict set params $name [expr {([dict get $bank(a) $figure] + [dict get $bank(b) $figure]) / 2 * 1e-15}]
    }
    foreach k {1 2} {
        dict set params a$k [expr {pow(10, [dict get $ota a0_db] / 20)}]
        dict set params gbw$k [expr {[dict get $ota gbw_mhz] * 1e6}]
        dict set params cp$k [expr {[dict get $ota cin_ff] / [dict get $bank(a) cu_ff]}]
    }
    dict set params t_settle [expr {$width * 1e-9}]

    exec iverilog -g2012 -o [file join $dir model.vvp] rtl/wicfilt_cal.sv model/wicfilt_model.sv benches/model/model_tb.sv 2>@stderr
    return [list $params [dict create cu_ff [dict get $bank(a) cu_ff] a0_db [dict get $ota a0_db] \
        gbw_mhz [dict get $ota gbw_mhz] cin_ff [dict get $ota cin_ff] width_ns $width]]
}

proc write_params {name params} {
    global dir
    set lines {}
    dict for {key value} $params { lappend lines "$key = $value" }
    spit [file join $dir $name] [join $lines \n]\n
}

# The worst image over the draws, each a model run with a 100 kHz, 1 Vppd tone
proc draws_image {} {
    global dir draws seed
    set model [python draws --params model.par --draws $draws --seed $seed --out draws.txt]
    vvp +params=[file join $dir model.par] +tones=100e3 +amp=0.5 +n=100 +settle=20e-6 \
        +draws=[file join $dir draws.txt] +out=[file join $dir model_draws.txt]
    set model [dict merge $model [python image --data model_draws.txt --runs $draws --list images.dat]]
    need $model {image_dbc image_run c1_ab_sigma_pct} "the model's draws"
    return $model
}

proc image {} {
    lassign [normal_mode] params blocks
    write_params model.par $params
    set out [draws_image]
    foreach name {c1a c1b c3a c3b cqa cqb c2a c2b cp1} {
        dict set out $name [dict get $params $name]
    }
    return [dict merge $out $blocks]
}

proc main {} {
    global dir tones
    set out [dict create]
    lassign [normal_mode] params blocks

    # the search: trim step, DAC, comparator and the integration gain at this corner
    set lsb [block lsb benches/blocks/lsb.sp]
    need $lsb {lsb_mv} lsb.sp
    set dac [block dac benches/blocks/trimdac.sp]
    need $dac {step31_lsb half_lsb ok_codes} trimdac.sp
    if {[dict get $dac ok_codes] != 1} { error "trimdac.sp: the codes are not monotonic" }
    set comparator [block comparator benches/blocks/strongarm_offset.sp]
    need $comparator {vos_mv} strongarm_offset.sp
    set gain [block aeff benches/model/aeff.sp]
    need $gain {a_eff1 a_eff2 t_aeff_ns} aeff.sp
    foreach k {1 2} {
        dict set params lsb$k [expr {[dict get $lsb lsb_mv] * 1e-3}]
        dict set params dac${k}_err5 [dict get $dac step31_lsb]
        dict set params half${k}_step [dict get $dac half_lsb]
        dict set params aeff$k [dict get $gain a_eff$k]
    }
    dict set params t_aeff [expr {[dict get $gain t_aeff_ns] * 1e-9}]
    dict set params cmp_os [expr {[dict get $comparator vos_mv] * 1e-3}]
    write_params model.par $params

    # the transistors' -3 dB point
    block tones benches/model/tones.sp
    set transistors [figures [exec env SIGNOFF_DIR=[file join $dir tones] python3 benches/post/model_fig.py tones \
        --data tones.dat --tones [join $tones ,] --t0 4.097e-6 --n 40 --done-by 2e-6 2>@stderr]]
    need $transistors {f3db_tr_khz} "the tones post script"

    # the model: its -3 dB point, the image of the extracted sets alone and over the draws
    set par +params=[file join $dir model.par]
    vvp $par +tones=[join $tones ,] +amp=0.05 +n=400 +settle=20e-6 +out=[file join $dir model_tones.txt]
    set model [python f3db --data model_tones.txt --tones [join $tones ,] --curve response.dat]
    set model [dict merge $model [python equations --params model.par]]
    vvp $par +tones=100e3 +amp=0.5 +n=100 +settle=20e-6 +out=[file join $dir model_sets.txt]
    set model [dict merge $model [python image --data model_sets.txt --runs 1 --name image_sets_dbc]]
    set model [dict merge $model [draws_image]]
    need $model {f3db_model_khz f3db_eq_khz image_sets_dbc image_dbc} "the model"

    # the model's own calibration with 1 mV on OTA1 and -1 mV on OTA2, for the log
    spit [file join $dir model_cal.par] "[slurp [file join $dir model.par]]vos1 = 1e-3\nvos2 = -1e-3\n"
    set cal [vvp +params=[file join $dir model_cal.par] +cal_en=1 +n=2 +settle=20e-6 +out=[file join $dir model_cal.txt]]
    if {![regexp {code1 = (\d+) code2 = (\d+) vout_mv = (\S+)} $cal -> code1 code2 offset]} {
        error "the model's calibration printed no codes"
    }

    set f_tr [dict get $transistors f3db_tr_khz]
    set f_model [dict get $model f3db_model_khz]
    dict set out f3db_err_pct [expr {100 * abs($f_model - $f_tr) / $f_tr}]
    dict set out image_dbc [dict get $model image_dbc]
    dict set out f3db_model_khz $f_model
    dict set out f3db_tr_khz $f_tr
    dict for {name value} $transistors {
        if {[string match gain_tr_* $name] || $name eq "dc_tr_db"} { dict set out $name $value }
    }
    dict set out f3db_eq_khz [dict get $model f3db_eq_khz]
    dict set out image_sets_dbc [dict get $model image_sets_dbc]
    dict set out image_run [dict get $model image_run]
    dict set out c1_ab_sigma_pct [dict get $model c1_ab_sigma_pct]
    foreach name {c1a c1b c3a c3b cqa cqb c2a c2b} {
        dict set out $name [dict get $params $name]
    }
    dict set out q1_fc [expr {[dict get $params q1] * 1e15}]
    dict set out q2_fc [expr {[dict get $params q2] * 1e15}]
    set out [dict merge $out $blocks]
    foreach name {cp1 aeff1 aeff2} {
        dict set out $name [dict get $params $name]
    }
    dict set out t_aeff_ns [dict get $gain t_aeff_ns]
    dict set out lsb_mv [dict get $lsb lsb_mv]
    dict set out step31_lsb [dict get $dac step31_lsb]
    dict set out half_lsb [dict get $dac half_lsb]
    dict set out cmp_os_mv [dict get $comparator vos_mv]
    dict set out cal_code1 $code1
    dict set out cal_code2 $code2
    dict set out cal_offset_mv $offset
    return $out
}

set part [expr {[llength $argv] ? [lindex $argv 0] : "main"}]
if {$part ni {main image} || [catch $part out]} {
    puts stderr "model: [expr {$part in {main image} ? $out : "no part '$part' (main or image)"}]"
    if {$part ne "image"} { puts "f3db_err_pct = 999" }
    puts "image_dbc = 999"
    exit 1
}
dict for {name value} $out {
    puts "$name = $value"
}
