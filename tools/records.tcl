# Records outside CI: signoff runs of benches/records.toml and the tables made from them

set config benches/records.toml
set out build/records
set cores [expr {[info exists env(CORES)] ? $env(CORES) : 2}]

set crossings {ss_n40C_1v70 ff_085C_1v70 ss_085C_1v70 ff_n40C_1v90 ss_n40C_1v70_rclow ff_085C_1v90_rchigh}
set corners {tt_027C_1v80 ss_n40C_1v70 ff_085C_1v90}
set blocks {blk_tgate blk_ota blk_ota_os blk_cmfb blk_bias blk_cmp blk_dac blk_clk blk_bank}
set mc_corners {ss_n40C_1v70 ff_085C_1v90}
# replay corner: calibrated at, held at
set replay_ends {
    tt_n40C_1v80 {{-40 C, 1.8 V} {85 C, 1.8 V}}
    tt_085C_1v80 {{85 C, 1.8 V} {-40 C, 1.8 V}}
    tt_027C_1v70 {{27 C, 1.7 V} {27 C, 1.9 V}}
    tt_027C_1v90 {{27 C, 1.9 V} {27 C, 1.7 V}}
}
set replay_count 2
set mc_samples 16

# ---- running ----

source [file join [file dirname [file normalize [info script]]] files.tcl]
source [file join [file dirname [file normalize [info script]]] parts.tcl]

# The signoff command of a named run, as it is run and as the tables quote it
proc command {name} {
    global config out cores crossings corners blocks mc_corners replay_ends mc_samples replay_point
    set sim [list signoff sim -j $cores]
    switch -glob -- $name {
        crossings {
            return [list {*}$sim $config {*}$blocks --corner [join $crossings ,] --out $out/crossings]
        }
        filter_* {
            set corner [string range $name 7 end]
            return [list {*}$sim $config tone cal --corner $corner --samples 0 --out $out/$name]
        }
        calmc_* {
            set corner [string range $name 6 end]
            return [list {*}$sim signoff/wicfilt.toml cal --corner $corner --samples 4 --out $out/$name]
        }
        powerup {
            return [list {*}$sim $config cal_rst90 cal_clklate --corner [join $corners ,] --samples 0 --out $out/powerup]
        }
        replay {
            # one point of the replay, in the same folder as the whole
            if {[info exists replay_point]} {
                lassign $replay_point corner part
                return [list {*}$sim $config replay --corner $corner --samples 0 --at part=$part --out $out/replay]
            }
            return [list {*}$sim $config replay --corner [join [dict keys $replay_ends] ,] --samples 0 --at part=[join [replay_parts] ,] --out $out/replay]
        }
        part_check {
            return [list {*}$sim $config hold_part --corner tt_027C_1v80 --samples 0 --at part=[lindex [replay_parts] 0] --out $out/part_check]
        }
        sample_check {
            return [list {*}$sim $config hold --corner tt_027C_1v80 --samples [lindex [replay_parts] 0] --out $out/sample_check]
        }
        hold_tt {
            return [list {*}$sim $config hold --corner tt_027C_1v80 --out $out/hold_tt]
        }
        mc {
            return [list {*}$sim signoff/wicfilt.toml cal --corner tt_027C_1v80 --samples $mc_samples --out $out/mc]
        }
        calgain {
            return [list {*}$sim signoff/wicfilt.toml blk_calgain blk_strobe --corner [join $corners ,] --out $out/calgain]
        }
        stepcap_2n {
            return [list {*}$sim signoff/wicfilt.toml cal --corner ss_n40C_1v70,ff_085C_1v90 --samples 0 --out $out/stepcap_2n]
        }
        stepcap_2n_run {
            return [list {*}$sim signoff/wicfilt.toml run --corner tt_027C_1v80 --out $out/stepcap_2n_run]
        }
        mc_hold {
            return [list {*}$sim $config hold --corner tt_027C_1v80 --samples $mc_samples --out $out/mc_hold]
        }
        mc_hold_nominal {
            return [list {*}$sim $config hold --corner tt_027C_1v80 --out $out/mc_hold_nominal]
        }
    }
    error "no run named $name"
}

# The commit checked out, marked when tracked files other than the docs differ from it
proc tree {} {
    set commit [exec git rev-parse --short HEAD]
    if {[catch {exec git diff --quiet HEAD -- . :!doc :!README.md}]} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc run {name} {
    global out
    file mkdir $out
    set cmd [command $name]
    puts "+ [join $cmd]"
    spit $out/$name.cmd "[join $cmd]\n"
    spit $out/$name.commit "[tree]\n"
    # A failed run is recorded in the tables, so the tables are written in any case.
    if {[catch {exec {*}$cmd |& tee $out/$name.log >@stdout 2>@stderr} message]} {
        puts stderr "records: $name: $message"
    }
}

# ---- reading results ----

# Figures printed by one run folder (deck log, post script, command), the last value of each name
proc figures {folder} {
    set found [dict create]
    foreach log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {![file exists $path]} continue
        foreach line [split [slurp $path] \n] {
            if {[regexp {^([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $line -> key value]} {
                dict set found $key $value
            }
        }
    }
    return $found
}

# The folder of a named run; "signoff" is the last sign-off run in build/signoff/wicfilt (make test)
proc runroot {name} {
    global out
    if {$name eq "signoff"} {
        return build/signoff/wicfilt
    }
    return [file join $out $name]
}

# Figures of bench at a run name (CORNER or CORNER_sample_K) of a named run, and the state of that run
proc result {name bench where} {
    set folder [file join [runroot $name] spec $bench $where]
    if {![file exists $folder/run.log] && ![file exists $folder/command.log]} {
        return [list state none figures {}]
    }
    # ngspice errors void a run, as signoff has it
    foreach log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {[file exists $path] && [regexp -line {^(?:Error\M|\S+: error:).*$} [slurp $path] line]} {
            return [list state failed figures {} why [string trim $line]]
        }
    }
    set found [figures $folder]
    if {[dict size $found] == 0} {
        return [list state failed figures {} why "the run printed no figure"]
    }
    return [list state done figures $found]
}

# What one run simulated: the schematics, or the extracted layout of some of its cells
proc source {name bench where} {
    set cells [file join [runroot $name] spec $bench $where cells.spice]
    if {![file exists $cells]} {
        return "not run yet"
    }
    set extracted {}
    foreach cell [regexp -all -inline -line {^\.subckt\s+(\S+)} [slurp $cells]] {
        if {[string match .subckt* $cell]} continue
        if {[file exists [file join [runroot $name] netlists $cell.spice]]} {
            lappend extracted $cell
        }
    }
    if {$extracted eq ""} {
        return schematic
    }
    return "schematic, [join [lsort -unique $extracted] {, }] extracted"
}

proc ran {name} {
    global out
    return [file isdirectory [file join $out $name spec]]
}

proc number {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    if {$value == 0} {
        return 0
    }
    set text [format %.4g $value]
    if {[string match *e* $text]} {
        return $text
    }
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

# ---- budgets ----

# Distance of a figure from the nearest bound of its row (negative when outside)
proc margin {v kind a b} {
    switch -- $kind {
        min { return [expr {$v - $a}] }
        max { return [expr {$a - $v}] }
        range { return [expr {min($v - $a, $b - $v)}] }
        absmax { return [expr {$a - abs($v)}] }
    }
    error "margin: no bound of kind $kind"
}

# Each check: figure kind limits. Kinds: min, max, range, absmax, equal, near (value and percent).
proc judge {found checks} {
    set misses {}
    foreach check $checks {
        lassign $check figure kind a b
        if {![dict exists $found $figure]} {
            lappend misses "$figure missing"
            continue
        }
        set v [dict get $found $figure]
        set ok [switch -- $kind {
            equal {expr {$v == $a}}
            near {expr {abs($v - $a) <= abs($a) * $b / 100.0}}
            default {expr {[margin $v $kind $a $b] >= 0}}
        }]
        if {!$ok} {
            set limit [switch -- $kind {
                min {string cat ">= $a"}
                max {string cat "<= $a"}
                range {string cat "$a to $b"}
                absmax {string cat "within +-$a"}
                equal {string cat "= $a"}
                near {string cat "$a +-$b%"}
            }]
            lappend misses "$figure [number $v] (budget $limit)"
        }
    }
    return $misses
}

# tgate: the bench's W = 2 switch against C1 (7 units, 0.37 pF), the largest signal-side cap
proc derived {bench found} {
    if {$bench eq "blk_tgate" && [dict exists $found ron_max]} {
        dict set found tau_ns [expr {[dict get $found ron_max] * 0.37e-3}]
    }
    return $found
}

set budget(blk_tgate) {
    text "The tgate budget is Ron x Cs <= T/40 = 2.5 ns over VCM +-0.35 V. tau_ns is ron_max times C1 (7 units, 0.37 pF) for the bench's W = 2 switch, so it is pessimistic for the banks' W = 3 signal switches. The bench sweeps 0.55 to 1.25 V at every supply."
    show {ron_max ron_mid tau_ns}
    checks {{tau_ns max 2.5}}
}
set budget(blk_ota) {
    text "The OTA budget is at most 350 uA and A0 >= 60 dB. The loop phase margin must be at least 60 deg at OTA1's (0.37) and OTA2's (0.8) feedback factors, which estimates the specification's stability rows, and the CM loop margin at least 45 deg with the normal and with the calibration load. The integration gain in calibration (A_eff >= 400) is judged at its real load by blk_calgain, on the page \"Calibration search\"."
    show {idd_ua a0_db gbw_mhz pm_b037_deg pm_b08_deg pmcm_deg pmcm_cal_deg}
    checks {{idd_ua max 350} {a0_db min 60} {pm_b037_deg min 60} {pm_b08_deg min 60} {pmcm_deg min 45} {pmcm_cal_deg min 45}}
}
set budget(blk_ota_os) {
    text "With no mismatch vos_mv is the systematic offset only. The trim sign must hold, so sinking current from TRP must move the input-referred offset down (dvos_trp_mv < 0, as in wicfilt blocks, 'Calibration: sequence, signs and budget')."
    show {vos_mv cm_mv dvos_trp_mv}
    checks {{dvos_trp_mv max 0}}
}
set budget(blk_cmfb) {
    text "The output common mode must settle well inside the filter's start-up time of 10 us (the specification's row startup). The CM error and its drift over 10 us with the refresh parked have no budget of their own and are listed for reference."
    show {cm_err_mv settle_us drift_mv}
    checks {{settle_us max 10}}
}
set budget(blk_bias) {
    text "The bias budget is at most 80 uA with IREF, and the network must start within the filter's 10 us (the specification's row startup)."
    show {ibias_ua startup_us itop_ua iu_na ivbd_ua}
    checks {{ibias_ua max 80} {startup_us max 10}}
}
set budget(blk_cmp) {
    text "The comparator budget is a decision on +-5 mV within 20 ns at input CM 0.6, 0.9 and 1.2 V, so ok must be 1 and tdec_ns at most 20. The idle current shows that no static path is left."
    show {tdec_ns ok iavg_ua iidle_na}
    checks {{ok equal 1} {tdec_ns max 20}}
}
set budget(blk_dac) {
    text "The trim DAC budget is an error of the 31-to-32 step within 0.25 LSB and at most 30 uA per DAC, and the codes must be monotonic at the ends and in the middle (ok_codes = 1). The half cell should give -0.5 LSB."
    show {i_u_na step31_lsb half_lsb itot_ua ok_codes}
    checks {{step31_lsb absmax 0.25} {ok_codes equal 1} {itot_ua max 30}}
}
set budget(blk_clk) {
    text "The clock generator budget is a non-overlap of 2 to 4 ns, an early lead of 1 to 2 ns and P1 and P2 widths within 0.5 ns, and HOLD and CAL must park the banks (hold_ok and cal_ok are 1)."
    show {nonoverlap_ns lead_ns width_diff_ns hold_ok cal_ok idd_ua}
    checks {{nonoverlap_ns range 2 4} {lead_ns range 1 2} {width_diff_ns max 0.5} {hold_ok equal 1} {cal_ok equal 1}}
}
set budget(blk_bank) {
    text "The charge of each path must lie within 0.5% of its whole number of units with the loop's signs (C1 +7, C3 -7, CQ -6, C2 +4), which is the 0.5% ratio error that the capacitor plan allows. cu_ff and the injection offset vos_inj_mv are listed for reference."
    show {k_c1 k_c3 k_cq k_c2 cu_ff vos_inj_mv}
    checks {{k_c1 near 7 0.5} {k_c3 near -7 0.5} {k_cq near -6 0.5} {k_c2 near 4 0.5}}
}
set budget(blk_calgain) {
    text "The budget of the integration gain in the calibration configuration is A_eff >= 400 for each OTA, at the real load: the whole filter with both loops open, the banks switching with their left plates on VCM, and 1100 ns of open-loop integration from the release of the output short to the strobe. vin1_uv and vin2_uv show how far the virtual grounds move meanwhile."
    show {a_eff1 a_eff2 vin1_uv vin2_uv}
    checks {{a_eff1 min 400} {a_eff2 min 400}}
}
set budget(blk_strobe) {
    text "The strobe rises on the falling clock edge, where the banks switch. Each OTA's residual is set 31 uV (a quarter of the smallest LSB) above and below its trip point, and the comparator is strobed on the edge and 50 ns later, mid-phase. strobe_ok is 1 if all eight decisions are right, and vcmp shows the comparator's input at each strobe."
    show {trip_uv1 trip_uv2 vcmp1_edge_above_mv vcmp1_mid_above_mv vcmp1_edge_below_mv vcmp1_mid_below_mv vcmp2_edge_above_mv vcmp2_mid_above_mv vcmp2_edge_below_mv vcmp2_mid_below_mv strobe_ok}
    checks {{strobe_ok equal 1}}
}

# ---- tables ----

proc row {cells} {
    return "| [join $cells { | }] |"
}

proc header {cells} {
    set rule {}
    foreach cell $cells { lappend rule --- }
    return "[row $cells]\n[row $rule]"
}

# One table of a bench over some run places: where is a list of {label run-name run-where}
proc bench_table {bench show checks places {label_head crossing}} {
    set lines [list [header [list $label_head {*}$show result source]]]
    set failures {}
    foreach place $places {
        lassign $place label name where
        set got [result $name $bench $where]
        set cells [list $label]
        switch -- [dict get $got state] {
            none {
                foreach figure $show { lappend cells "not run yet" }
                lappend cells "not run yet" "not run yet"
            }
            failed {
                foreach figure $show { lappend cells "no figure" }
                lappend cells "FAIL: [dict get $got why]" [source $name $bench $where]
                lappend failures "$bench at $label: [dict get $got why]"
            }
            done {
                set found [derived $bench [dict get $got figures]]
                foreach figure $show {
                    lappend cells [expr {[dict exists $found $figure] ? [number [dict get $found $figure]] : "not printed"}]
                }
                set misses [judge $found $checks]
                if {$misses eq ""} {
                    lappend cells pass
                } else {
                    lappend cells "FAIL: [join $misses {; }]"
                    lappend failures "$bench at $label: [join $misses {; }]"
                }
                lappend cells [source $name $bench $where]
            }
        }
        lappend lines [row $cells]
    }
    return [list [join $lines \n] $failures]
}

# The command of a run as it was run, or as it will be
proc quoted {name} {
    global out
    if {[file exists $out/$name.cmd]} {
        set cmd [string trim [slurp $out/$name.cmd]]
        if {[regexp {\s--out\s+(\S+)} $cmd -> folder] && $folder ne "$out/$name"} {
            return "`$cmd` (moved to $out/$name)"
        }
        return "`$cmd`"
    }
    if {[catch {command $name} cmd]} {
        return "no command: $cmd"
    }
    return "`[join $cmd]`"
}

proc target {name} {
    switch -glob -- $name {
        crossings { return "`make crossings`" }
        filter_* { return "`make crossings-filter CROSS=[string range $name 7 end]`" }
        calmc_* { return "`make crossings-mc`" }
        powerup { return "`make powerup`" }
        replay { return "`make replay`" }
        part_check - sample_check { return "`tclsh tools/records.tcl partcheck`" }
        hold_tt { return "`tclsh tools/records.tcl holdcheck`" }
        mc { return "`make mc`" }
        calgain { return "`make calgain`" }
        mc_hold* { return "`make mc`, or `tclsh tools/records.tcl mchold` alone" }
        stepcap_1n { return "none: run from a copy of the tree whose cal.sp and run.sp cap the step at 1 ns, into this folder" }
        stepcap_2n* { return "`tclsh tools/records.tcl stepcap`" }
        steps_old_* { return "none" }
        steps_new_* { return "none" }
        steps_try_* { return "none: tone with xtrtol 7 and the cap in its name" }
    }
}

# The tree a run started from
proc commit {name} {
    global out
    if {![ran $name]} {
        return ""
    }
    if {[file exists $out/$name.commit]} {
        return [string trim [slurp $out/$name.commit]]
    }
    return "not recorded"
}

proc runs_table {names} {
    set lines [list [header {run {make target} {signoff command} commit state}]]
    foreach name $names {
        lappend lines [row [list $name [target $name] [quoted $name] [commit $name] [expr {[ran $name] ? "run" : "not run yet"}]]]
    }
    return [join $lines \n]
}

proc crossings_doc {} {
    global blocks crossings budget mc_corners
    set text {# Crossings of the operating ranges

The three sign-off corners pair the slow process with cold and the low supply, and the fast process
with hot and the high supply. The specification's ranges (1.7 to 1.9 V, -40 to 85 C) allow other
pairings, and the passives can sit at the opposite end from the transistors. Each block's shortest
bench was run once at each of these crossings, outside CI:

| crossing | process | supply | temperature | res, cap |
|---|---|---|---|---|
| ss_n40C_1v70 | ss | 1.7 V | -40 C | high (the sign-off slow corner) |
| ff_085C_1v70 | ff | 1.7 V | 85 C | low |
| ss_085C_1v70 | ss | 1.7 V | 85 C | high |
| ff_n40C_1v90 | ff | 1.9 V | -40 C | low |
| ss_n40C_1v70_rclow | ss | 1.7 V | -40 C | low (passives against transistors) |
| ff_085C_1v90_rchigh | ff | 1.9 V | 85 C | high (passives against transistors) |

The corners are defined in benches/records.toml, which includes the sign-off configuration, so CI
never runs them. Every figure names its source: "schematic" means the xschem netlists, and a cell
named as extracted was simulated from its drawn layout (Magic, C only), as the sign-off
configuration lists it. blk_ota_os and blk_cmp_os are mismatch benches. blk_ota_os is kept for its
nominal trim-sign figure, and blk_cmp_os, whose only figure is the mismatch offset, is left out.
blk_calgain (the search's integration gain on the whole open-loop filter) and blk_strobe (its
decision on the clock edge) run at the sign-off corners only, on the page "Calibration search".
blk_bank's
budget is on the absolute charge of each path, so the extracted bank misses it by 5.5 % at every
corner, as the design notes record (the extracted MIM units), while its ratios hold.
}
    set failures {}
    set places {}
    foreach crossing $crossings {
        lappend places [list $crossing crossings $crossing]
    }
    set body {}
    foreach bench $blocks {
        array set spec $budget($bench)
        lassign [bench_table $bench $spec(show) $spec(checks) $places] table missed
        lappend failures {*}$missed
        append body "\n### $bench\n\n$spec(text)\n\n$table\n"
    }

    # whole filter
    set filter {}
    set places {}
    foreach crossing $crossings {
        lappend places [list $crossing filter_$crossing $crossing]
    }
    lassign [bench_table tone {gain_db thd_dbc image_dbc power_mw} {{gain_db absmax 0.25} {thd_dbc max -60} {image_dbc max -46}} $places] table missed
    lappend failures {*}$missed
    append filter "\n### tone\n\nThe 100 kHz, 1 Vppd tone with the calibration bypassed, against the specification's rows main\n(+-0.25 dB), thd (-60 dBc) and image (-46 dBc). Power is held to its row at tt only and is listed\nfor reference.\n\n$table\n"
    lassign [bench_table cal {offset_mv offset_untrimmed_mv code1 code2 cycles startup_us} {{offset_mv absmax 1} {cycles max 256} {startup_us max 10}} $places] table missed
    lappend failures {*}$missed
    append filter "\n### cal\n\nThe power-up trim with the input shorted, against the specification's rows offset_trimmed\n(+-1 mV), cal_cycles (256) and startup (10 us).\n\n$table\n"

    set places {}
    foreach corner $mc_corners {
        foreach sample {nominal 1 2 3 4} {
            set where [expr {$sample eq "nominal" ? $corner : "${corner}_sample_$sample"}]
            lappend places [list "$corner, sample $sample" calmc_$corner $where]
        }
    }
    lassign [bench_table cal {offset_mv offset_untrimmed_mv code1 code2 cycles startup_us} {{offset_mv absmax 1} {cycles max 256} {startup_us max 10}} $places] table missed
    lappend failures {*}$missed
    append filter "\n### cal with mismatch at the slow and fast corners\n\nFour mismatch samples (fixed seeds 1 to 4) and the part with no mismatch, against\noffset_trimmed_mc (+-1 mV for every sample), at the two sign-off corners that are not typical.\n\n$table\n"

    append text "\n## Missed budgets and rows\n\n"
    if {$failures eq ""} {
        append text "Nothing that has run missed its budget or row.\n"
    } else {
        append text "These runs missed a budget or a row (details in the tables below):\n\n"
        foreach failure $failures {
            append text "- $failure\n"
        }
    }
    append text "\n## Block benches\n$body"

    append text "\n## Whole filter\n\ntone and cal of the whole filter take 20 to 50 minutes of one core each, so they run one crossing\nat a time (`make crossings-filter CROSS=ss_085C_1v70`). ss_n40C_1v70 is also a sign-off corner,\nso CI runs it too. They were run at ss_085C_1v70, where clkgen's delays are longest and the OTA's\nunity-gain frequency is lowest of the crossings, and at ff_085C_1v70, where the CMFB's common-mode\nerror and its drift under hold are largest; the other crossings were not run.\n$filter"

    set names {crossings}
    foreach crossing $crossings { lappend names filter_$crossing }
    foreach corner $mc_corners { lappend names calmc_$corner }
    append text "\n## Runs\n\nThe make targets `crossings`, `crossings-filter CROSS=...` and `crossings-mc` run these; the\nfolders are build/records/NAME, and NAME.log beside each holds signoff's own summary.\n\n[runs_table $names]\n"
    return $text
}

proc search_doc {} {
    global corners budget
    set text {# Calibration search

The search trims each OTA in turn. The OTA under trial is released from its output short and
integrates its residual offset open loop for 1100 ns, and the comparator reads its outputs on the
strobe, which rises with the falling clock edge. Two benches check this step on the whole filter
with both loops open, the banks switching with their left plates on VCM as in calibration, at the
three sign-off corners. blk_calgain gives the integration gain (A_eff, from +-0.2 mV in series with
the OTA's inputs), and blk_strobe checks that the decision 31 uV either side of the trip point is
the same on the bank edge and mid-phase. Each run is a 4.2 us transient, four of blk_calgain and
twelve of blk_strobe at each corner, so neither bench is in CI.
}
    set places {}
    foreach corner $corners { lappend places [list $corner calgain $corner] }
    set search {}
    set failures {}
    foreach bench {blk_calgain blk_strobe} {
        array set spec $budget($bench)
        lassign [bench_table $bench $spec(show) $spec(checks) $places corner] table missed
        lappend failures {*}$missed
        append search "\n### $bench\n\n$spec(text)\n\n$table\n"
    }

    append text "\n## Misses\n\n"
    if {$failures eq ""} {
        append text "No run that has ended missed its budget.\n"
    } else {
        foreach failure $failures { append text "- $failure\n" }
    }
    append text $search
    append text "\n## Runs\n\n[runs_table calgain]\n"
    return $text
}

proc powerup_doc {} {
    global corners
    set text {# Power-up order

The filter expects one order at power-up: the supply ramps, IREF and CLK run, and then RST_N rises.
The cal bench (supply ramp of 1 us, CLK from the start, RST_N released at 2 us with CAL_EN = 1) is
this normal order. Two variants of it change one thing each:

- rst90 (benches/cal_rst90.sp): RST_N is released as the supply reaches 90%, at 0.9 us.
- clklate (benches/cal_clklate.sp): CLK is held low until 2 us and then runs, and RST_N is
  released at 2 us as in cal. The logic sees its first clock edge at 2 us, so its reset
  synchroniser has no clock while RST_N is low.

cal.sp has the release time (trst) and the clock start (tclk0) as parameters, and the variants are
copies with other values. Their figures are those of cal: the trim codes, the offset after trim
(input shorted), the cycles from the release to CAL_DONE, and the start-up time from the supply at
90% until the bias and the output common modes settle. Those final values are read 0.6 us before
the search starts, at 6.6 us in cal and at 5.6 us in rst90, whose settle state starts 1 us earlier
(the logic takes the release at the clock edge of 1.0 us instead of 2.0 us). The offset must stay
within +-1 mV and the codes should equal those of the normal order at the same corner.
}
    set figs {code1 code2 offset_mv cycles startup_us}
    set lines [list [header [list corner order {*}$figs {codes as normal} result source]]]
    foreach corner $corners {
        set normal [result signoff cal $corner]
        foreach {order name bench} {normal signoff cal rst90 powerup cal_rst90 clklate powerup cal_clklate} {
            set got [result $name $bench $corner]
            set cells [list $corner $order]
            switch -- [dict get $got state] {
                none {
                    foreach figure $figs { lappend cells "not run yet" }
                    lappend cells "not run yet" "not run yet" "not run yet"
                }
                failed {
                    foreach figure $figs { lappend cells "no figure" }
                    lappend cells "no figure" "FAIL: [dict get $got why]" [source $name $bench $corner]
                }
                done {
                    set found [dict get $got figures]
                    foreach figure $figs {
                        lappend cells [expr {[dict exists $found $figure] ? [number [dict get $found $figure]] : "no figure"}]
                    }
                    if {$order eq "normal"} {
                        lappend cells "(reference)"
                    } elseif {[dict get $normal state] ne "done"} {
                        lappend cells "normal not run yet"
                    } else {
                        set reference [dict get $normal figures]
                        set same 1
                        foreach code {code1 code2} {
                            if {![dict exists $found $code] || ![dict exists $reference $code] || [dict get $found $code] != [dict get $reference $code]} {
                                set same 0
                            }
                        }
                        lappend cells [expr {$same ? "same" : "DIFFERENT"}]
                    }
                    set misses [judge $found {{offset_mv absmax 1} {cycles max 256} {startup_us max 10}}]
                    lappend cells [expr {$misses eq "" ? "pass" : "FAIL: [join $misses {; }]"}] [source $name $bench $corner]
                }
            }
            lappend lines [row $cells]
        }
    }
    append text "\n[join $lines \n]\n"
    append text {
## Short runs

Each variant deck was also started once at tt, 27 C in a copy that stops early (1.8 us for rst90,
3.2 us for clklate), which checks the decks and is no record. In rst90 the logic was in its settle
state at 1.5 us (CAL high, IRST and HOLD low), as expected. In clklate, with the logic's first
reset synchronous, every logic output sat at 0.9 V, the bridge's level for an unknown, once the
clock started: no clock edge had come while RST_N was low, so the logic never saw its reset. The
reset is now asynchronous (RST_N low resets the logic at once, and its release passes two
flip-flops on CLK; design notes, the item on the reset without a clock). The same short clklate run then gave IRST = 1.8 V and
CAL = 0 at 1.5 us, before any clock edge (the reset values), and CAL = 1.8 V, IRST = 0, HOLD = 0
at 3.1 us (the settle state).
}
    append text "\n## Runs\n\nThe variants come from one run, `make powerup` (six cal runs of 9 to 12 minutes each, make powerup on f30a57e,\nCORES at a time, 2 unless set), folder build/records/powerup. The normal order is the cal bench of the last\nsign-off run whose folder is build/signoff/wicfilt (`make test`): the same deck at the same corners.\n\n[runs_table powerup]\n"
    return $text
}

# The codes of every sample of the mismatch record, as {part code1 code2}
proc record_codes {} {
    global mc_samples
    set parts {}
    for {set k 1} {$k <= $mc_samples} {incr k} {
        set got [result mc cal tt_027C_1v80_sample_$k]
        if {[dict get $got state] ne "done"} {
            error "the mismatch record (run mc) has no figures for sample $k"
        }
        set found [printed [slurp [file join [runroot mc] spec cal tt_027C_1v80_sample_$k post.log]]]
        set codes {}
        foreach code {code1 code2} {
            lappend codes [need $found $code "sample $k of the mismatch record (run mc)"]
        }
        lappend parts [list $k {*}$codes]
    }
    return $parts
}

proc replay_parts {} {
    global replay_count
    return [farthest_parts [record_codes] $replay_count]
}

# The run folder of a part at a corner (signoff names it CORNER_part_K.0)
proc part_where {name bench corner part} {
    set prefix ${corner}_part_
    foreach folder [glob -nocomplain -tails -directory [file join [runroot $name] spec $bench] $prefix*] {
        set value [string range $folder [string length $prefix] end]
        if {[string is double -strict $value] && $value == $part} {
            return $folder
        }
    }
    return $prefix$part
}

proc replay_doc {} {
    global replay_ends replay_count mc_samples
    set text {# Trim replay over temperature and supply

The power-up calibration finds each OTA's trim code at whatever temperature and supply the part
starts at, and the codes are then held while the part warms or cools and its supply moves. The trim
DAC's unit current is the input pair's gm times a step of VDD/61, so a correction found at 1.7 V is
11.8 % larger at 1.9 V, and the part whose code sits farthest from mid-scale (32) carries the most
correction with it. We therefore replay the parts with the largest code distance at tt. Each is
calibrated at -40 C and held at 85 C, and the reverse, at 1.8 V, and calibrated at 1.7 V and held at
1.9 V, and the reverse, at 27 C. Every offset after calibration and with the codes held must stay
within +-1 mV, the specification's offset_trimmed_mc.

## Holding the codes

The codes are held without the logic. benches/hold.sp instantiates the analog core (wicfilt_core)
with DC logic levels for normal mode and the codes as parameters (code1, code2), the input shorted
(INP = INN = VCM through 200 ohm), and prints offset_mv, the differential output averaged over two
clock periods from 5.6 us. It instantiates the core, the CAL_DONE driver and the loads in the same
order as the whole filter, so a mismatch sample draws the same devices in hold.sp as in cal.sp. This
was checked once, on the bank's first drawing, at tt, 27 C with mid-scale codes against the whole filter with its logic in bypass
(CAL_EN = 0, IRST falling at the same instant), in a short deck that is not kept. Sample 1 gave
1.6688 mV in hold.sp against 1.6713 mV, sample 2 gave -1.4998 against -1.4978 mV, and the part with
no mismatch 0.1090 against 0.1104 mV.

The replay command bench (tools/replay.tcl) takes one part at one corner. It runs the hold deck with
mid-scale codes for the untrimmed offset, then cal at the corner, then the hold deck with cal's codes
at the other end of the range (the corner's hold_temp and hold_vdd), and again at the calibration
point. The last run should give cal's own offset, so it checks the hold deck on every point.
}

    append text "
## Choice of parts

The parts come from the mismatch record (run mc, cal at tt, 27 C, 1.8 V over samples 1 to
$mc_samples). A part's distance is the larger of |code1 - 32| and |code2 - 32|, and a tie goes to
the larger sum of the two, then to the lower sample number. The $replay_count farthest parts are
replayed.

"
    set lines [list [header {sample code1 code2 {larger step} {sum of steps} rank replayed source}]]
    if {[catch {rank_parts [record_codes]} ranked]} {
        append text "No choice: $ranked.\n"
    } else {
        set rank 0
        foreach entry $ranked {
            lassign $entry k code1 code2 larger sum
            incr rank
            lappend lines [row [list $k $code1 $code2 $larger $sum $rank [expr {$rank <= $replay_count ? "yes" : "no"}] [source mc cal tt_027C_1v80_sample_$k]]]
        }
        append text "[join $lines \n]\n"
    }
    set chosen [expr {[catch {replay_parts} picked] ? {} : $picked}]

    append text {
## One part in a run

signoff numbers the samples of a run from 1 and gives sample K the seed K, so sample K of a run is
the same part whatever the number of samples. It cannot run one chosen sample alone. `--samples 1`
is refused, and `--seed S` is another draw, not a choice of sample (`--seed 7 --samples 2` ran the
seeds 70001 and 70002). The replay therefore runs with `--samples 0`, which serves the nominal
header, and picks the part with `--at part=K`. replay.tcl switches mismatch on in that header
(MC_MM_SWITCH = 1) and sets the seed to K, and fails if either line is not found exactly once. The
table compares the untrimmed offset of the first chosen part at tt, 27 C, 1.8 V, drawn that way
(hold_part), with signoff's own sample K of the hold deck and with the mismatch record's untrimmed
offset of sample K, which comes from the same hold deck (run mc_hold). The three must agree to every
printed digit.

}
    set lines [list [header {part {replay header, hold deck (mV)} {signoff sample, hold deck (mV)} {mismatch record, hold deck (mV)} {same part} source}]]
    if {$chosen eq ""} {
        append text "No part chosen yet.\n"
    } else {
        set k [lindex $chosen 0]
        set cells [list $k]
        set values {}
        foreach {name bench where figure} [list part_check hold_part [part_where part_check hold_part tt_027C_1v80 $k] offset_untrimmed_mv \
                sample_check hold tt_027C_1v80_sample_$k offset_mv mc_hold hold tt_027C_1v80_sample_$k offset_mv] {
            set got [result $name $bench $where]
            set found [dict get $got figures]
            lappend values [expr {[dict exists $found $figure] ? [dict get $found $figure] : ""}]
            lappend cells [switch -- [dict get $got state] {
                none {string cat "not run yet (run $name)"}
                failed {string cat "FAIL: [dict get $got why] (run $name)"}
                done {expr {[dict exists $found $figure] ? "[number [dict get $found $figure]] (run $name)" : "no figure (run $name)"}}
            }]
        }
        lassign $values drawn served recorded
        if {![string is double -strict $drawn] || ![string is double -strict $served] || ![string is double -strict $recorded]} {
            lappend cells "not compared"
        } elseif {$drawn == $served && $drawn == $recorded} {
            lappend cells "yes, to every printed digit"
        } else {
            lappend cells "NO ([number [expr {$drawn - $served}]] and [number [expr {$drawn - $recorded}]] mV apart)"
        }
        lappend cells [source part_check hold_part [part_where part_check hold_part tt_027C_1v80 $k]]
        append text "[join [list {*}$lines [row $cells]] \n]\n"
    }

    append text "
## Replay

Each row is one chosen part at one corner of the replay. The untrimmed offset is the hold deck's
with mid-scale codes at the calibration point. The result column holds the offset after cal and the
held offset to +-1 mV.

"
    set lines [list [header {part {calibrated at} {held at} {untrimmed (mV)} code1 code2 {after cal (mV)} {hold deck at the calibration point (mV)} {held (mV)} result source}]]
    set misses {}
    foreach k $chosen {
        dict for {corner ends} $replay_ends {
            set where [part_where replay replay $corner $k]
            set got [result replay replay $where]
            set cells [list $k {*}$ends]
            switch -- [dict get $got state] {
                none {
                    lappend cells {*}[lrepeat 8 "not run yet"]
                }
                failed {
                    lappend cells {*}[lrepeat 6 "no figure"] "FAIL: [dict get $got why]" [source replay replay $where]
                    lappend misses "part $k at $corner: [dict get $got why]"
                }
                done {
                    set found [dict get $got figures]
                    foreach figure {offset_untrimmed_mv code1 code2 offset_cal_mv offset_check_mv offset_held_mv} {
                        lappend cells [expr {[dict exists $found $figure] ? [number [dict get $found $figure]] : "no figure"}]
                    }
                    set failed [judge $found {{offset_cal_mv absmax 1} {offset_held_mv absmax 1}}]
                    if {$failed eq ""} {
                        lappend cells pass
                    } else {
                        lappend cells "FAIL: [join $failed {; }]"
                        lappend misses "part $k at $corner: [join $failed {; }]"
                    }
                    lappend cells [source replay replay $where]
                }
            }
            lappend lines [row $cells]
        }
    }
    append text "[join $lines \n]\n"
    if {$misses ne ""} {
        append text "\nThese points missed:\n\n"
        foreach miss $misses { append text "- $miss\n" }
    }

    append text "\n## Nominal check of the hold deck\n\n"
    set got [result hold_tt hold tt_027C_1v80]
    if {[dict get $got state] eq "done"} {
        set found [dict get $got figures]
        append text "At tt, 27 C, with no mismatch and mid-scale codes (100000, 100000), hold.sp gives an offset of\n[number [dict get $found offset_mv]] mV, which moves by [number [dict get $found settle_uv]] uV over its last 0.8 us (settle_uv). Source\n[source hold_tt hold tt_027C_1v80], run hold_tt.\n"
    } else {
        append text "Not run yet (run hold_tt).\n"
    }

    set table [runs_table {mc mc_hold hold_tt sample_check part_check replay}]
    append text "\n## Runs\n\n`make replay` runs every corner of the replay for the chosen parts, a cal run of about 15\nCPU-minutes and three hold runs of about 2.5 each per point, CORES at a time (2 unless set).\n`tclsh tools/records.tcl replay CORNER PART` runs one point into the same folder, and\n`tclsh tools/records.tcl partcheck` runs the two checks of the part's draw. The commit column names\nthe tree each run started from, and a later change to a block is not replayed until the target is\nrun again.\n\n$table\n"
    return $text
}

# ---- speed comparisons: a speed setting is taken only with a same-corner comparison ----

# Each compared figure: bench figure kind limits, as in judge; kind none has no row and is listed
# only, kind dropped is a figure that the change removes
set compared {
    {cal offset_mv absmax 1} {cal offset_untrimmed_mv none} {cal code1 none} {cal code2 none}
    {cal cycles max 256} {cal startup_us max 10}
    {tone gain_db absmax 0.25} {tone thd_dbc max -60} {tone image_dbc max -46} {tone power_mw max 2}
    {tones f3db_khz range 475 525} {run gain_db absmax 0.25}
}
# every figure that the decks print, the image against its stretch row
set compared_speed {
    {cal offset_mv absmax 1} {cal offset_untrimmed_mv dropped} {cal code1 none} {cal code2 none}
    {cal cycles max 256} {cal startup_us max 10}
    {tone gain_db absmax 0.25} {tone thd_dbc max -60} {tone image_dbc max -56} {tone power_mw max 2}
    {tone settle_ns none}
    {tones f3db_khz range 475 525} {tones dc_db none} {tones gain_100k_db none} {tones gain_400k_db none}
    {tones gain_500k_db none} {tones gain_600k_db none}
    {run gain_db absmax 0.25} {run thd_dbc max -60} {run image_dbc max -56} {run settle_ns none}
}
# Where they are compared: the sign-off corners, and cal's 8 mismatch samples at tt
set speed_places {{cal tt_027C_1v80}}
for {set k 1} {$k <= 8} {incr k} { lappend speed_places [list cal tt_027C_1v80_sample_$k] }
lappend speed_places {cal ss_n40C_1v70} {cal ff_085C_1v90}
foreach bench {tone tones} {
    foreach corner $corners { lappend speed_places [list $bench $corner] }
}
lappend speed_places {run tt_027C_1v80}

# The figures of run before against run after at every place, each move judged against a tenth of
# the before figure's margin to its row. Returns the table and the misses.
# before and after are each a run name, or pairs of a pattern of "bench point" and the run to read there
proc pick_run {spec bench where} {
    if {[llength $spec] == 1} {
        return $spec
    }
    foreach {pattern name} $spec {
        if {[string match $pattern "$bench $where"]} {
            return $name
        }
    }
    error "no run named for $bench $where"
}

proc comparison {before after checks labels {places ""}} {
    global speed_places
    if {$places eq ""} {
        set places $speed_places
    }
    set lines [list [header [list bench point figure {*}$labels move {allowed move} result]]]
    set misses {}
    foreach place $places {
        lassign $place bench where
        set old [result [pick_run $before $bench $where] $bench $where]
        set new [result [pick_run $after $bench $where] $bench $where]
        foreach check $checks {
            lassign $check cbench figure kind a b
            if {$cbench ne $bench} continue
            set cells [list $bench $where $figure]
            if {$kind eq "dropped"} {
                set v0 [expr {[dict get $old state] eq "done" && [dict exists [dict get $old figures] $figure] ? [number [dict get [dict get $old figures] $figure]] : "no figure"}]
                set gone [expr {[dict get $new state] eq "done" && ![dict exists [dict get $new figures] $figure]}]
                lappend cells $v0 [expr {$gone ? "dropped" : "[dict get $new state]"}] "" "no row" [expr {$gone ? "dropped" : "FAIL: still printed or not run"}]
                if {!$gone} {
                    lappend misses "$bench $where $figure: not dropped"
                }
                lappend lines [row $cells]
                continue
            }
            set ok 1
            foreach got [list $old $new] {
                if {[dict get $got state] ne "done" || ![dict exists [dict get $got figures] $figure]} {
                    set ok 0
                }
            }
            if {!$ok} {
                lappend cells "[dict get $old state]" "[dict get $new state]" "no figure" "" "FAIL: not compared"
                lappend misses "$bench $where $figure: not compared"
                lappend lines [row $cells]
                continue
            }
            set v0 [dict get [dict get $old figures] $figure]
            set v1 [dict get [dict get $new figures] $figure]
            set move [expr {$v1 - $v0}]
            lappend cells [number $v0] [number $v1] [number $move]
            if {$kind eq "none"} {
                lappend cells "no row" "listed"
            } else {
                set allowed [expr {[margin $v0 $kind $a $b] / 10.0}]
                lappend cells [number $allowed]
                if {abs($move) <= $allowed} {
                    lappend cells pass
                } else {
                    lappend cells FAIL
                    lappend misses "$bench $where $figure moved [number $move] (allowed [number $allowed])"
                }
            }
            lappend lines [row $cells]
        }
    }
    return [list [join $lines \n] $misses]
}

proc verdict {misses} {
    if {$misses eq ""} {
        return "No figure moved by more than a tenth of its margin: the setting is taken.\n"
    }
    set text "The setting is not taken: these figures moved by more than a tenth of their margin, or were not\ncompared (a run missing or with no figure):\n\n"
    foreach miss $misses { append text "- $miss\n" }
    return $text
}

proc speed_doc {} {
    global compared
    set text {# wicfilt simulator tolerance

The long whole-filter benches (cal, run, tone and tones) run at reltol = 1e-3, set in the bench
fixture that they include, in place of the sign-off configuration's 1e-4. The setting is taken
only if no figure that it touches moves by more than a tenth of its margin to its row; each line
below compares one figure at one corner and sample, the same deck and seeds with the two settings.
The 1e-3 run was made while the setting stood in each of the six decks; it now stands once in the
fixture, which only those decks include. Margin is the distance of the 1e-4
figure from the nearest bound of its row, so the allowed move is a tenth of that. A figure with
no row (the untrimmed offset, the codes) is listed and not judged; a code that changes shows in
the offset, which is judged.
}
    lassign [comparison speed_1e-4 speed_1e-3 $compared {{reltol 1e-4} {reltol 1e-3}}] table misses
    append text "\n## Verdict\n\n[verdict $misses]"
    append text "\n## Figures\n\n$table\n"
    append text "\n## Time\n\nThe time of each run, with and without the setting, is on the page \"wicfilt CI times\".\n"
    append text "\n## Runs\n\nbuild/records/speed_1e-4 holds the logs of the cal, run, tone and tones runs of the clean-clone\n.ci/run on commit ffd335f, the last before the decks set reltol, copied with their file times (its\ncommand ran inside make test); build/records/speed_1e-3 is the run with the decks at reltol = 1e-3,\nmoved there from its --out folder. The command of each is in NAME.cmd beside it.\n\n"
    foreach name {speed_1e-4 speed_1e-3} {
        append text "- $name: [expr {[ran $name] ? [quoted $name] : "not run yet"}]\n"
    }
    return $text
}

proc solver_doc {} {
    global compared_speed
    set text {# wicfilt solver and cal length

The long whole-filter benches (cal, run, tone and tones) solve their matrices with KLU in place of
ngspice's default Sparse 1.3. The option stands in the bench fixture, which only those decks and the
model bench's short tones deck include, because KLU breaks .noise. The other changes are to the
decks' lengths and time step:

- The cal deck ends at 31 us. It used to reset the filter at 33 us and release it again with
  CAL_EN = 0 to read the untrimmed offset, which took 5 of its 38 us. CAL_DONE rises 125 clock
  periods after the release at 2 us, near 27 us, and the trimmed offset is averaged from 3 us to
  3.4 us after that, so the run ends about 0.6 us after the window. The mismatch record takes the
  untrimmed offset from the hold deck with mid-scale codes instead, which draws the same devices
  for a sample.
- The tone and tones decks start their 10 us window at 5.097 us in place of 7.097 us, and the run
  deck at 32.097 us in place of 35.097 us (about 5 us after CAL_DONE).

The cal decks and the run deck later took a time step cap of 2 ns in place of 1 ns; that change
has a comparison of its own, on the page "wicfilt time step cap", and is not part of the runs below.

As for the tolerance ("wicfilt simulator tolerance"), a setting is taken only if no figure that it
touches moves by more than a tenth of its margin to its row. Each line below compares one figure at
one corner and sample, the same seeds before and after the change. Every figure and code that the
decks print is compared. The image is held to its stretch row (-56 dBc), the tighter one. A figure
with no row is listed and not judged, and the untrimmed offset, which cal no longer prints, is
listed as dropped.
}
    lassign [comparison speed_d7e75ef speed_klu $compared_speed {before after}] table misses
    append text "\n## Verdict\n\n[verdict $misses]"
    append text "\n## Figures\n\n$table\n"
    append text "\n## Time\n\nThe CPU time of each run before and after the change, and the estimated CI total, are on the page\n\"wicfilt CI times\".\n"
    append text "\n## Runs\n\nbuild/records/speed_d7e75ef holds the logs and commands of the cal, run, tone and tones runs of the\nclean-clone .ci/run on commit d7e75ef (Sparse, cal to 38 us), copied from its run folders without\nthe waveforms. Its command ran inside make test. build/records/speed_klu is the run with the changed\ndecks, made with --out in that folder. Both simulate transistors with the first integrator's bank\nextracted.\n\n"
    foreach name {speed_d7e75ef speed_klu} {
        append text "- $name: [expr {[ran $name] ? "[quoted $name], commit [commit $name]" : "not run yet"}]\n"
    }
    return $text
}

# The cal and run figures compared for the step cap: every figure that the two decks print
set compared_cap {
    {cal offset_mv absmax 1} {cal code1 none} {cal code2 none} {cal cycles max 256} {cal startup_us max 10}
    {run gain_db absmax 0.25} {run thd_dbc max -60} {run image_dbc max -56} {run settle_ns none}
}
set cap_places {{cal tt_027C_1v80}}
for {set k 1} {$k <= 8} {incr k} { lappend cap_places [list cal tt_027C_1v80_sample_$k] }
lappend cap_places {cal ss_n40C_1v70} {cal ff_085C_1v90} {run tt_027C_1v80}

proc stepcap_doc {} {
    global compared_cap cap_places
    set text {# wicfilt time step cap

The cal decks (cal, cal_rst90 and cal_clklate) and the run deck cap ngspice's time step at 2 ns in
place of 1 ns. The tone and tones decks keep 1 ns: they were not run with the wider cap.
As for the tolerance ("wicfilt simulator tolerance") and the solver ("wicfilt solver and cal
length"), the setting is taken only if no figure that it touches moves by more than a tenth of its
margin to its row. Each line below compares one figure of cal or run at one corner and sample, with
the same seeds, the same circuit (sampbank extracted) and the same decks but for the cap: the 1 ns
runs are of a copy of the tree that differs only in the last field of the `.tran` line of cal.sp
and run.sp (`.tran 1n 31u 0 1n` and `.tran 1n 42.1u 0 1n` in place of `... 0 2n`). The 2 ns
figures at tt come from the mismatch record (cal over 16 samples, of which samples 1 to 8 are
CI's), those at ss and ff and of run from their own runs.
A figure with no row is listed and not judged. cal_rst90 and cal_clklate, which only the power-up
order page runs, were not compared. The caps changed again later, with trtol, and that change has a
comparison of its own on the page "wicfilt time step control".
}
    set after {{cal tt_027C_1v80*} mc {cal *} stepcap_2n {run *} stepcap_2n_run}
    lassign [comparison stepcap_1n $after $compared_cap {{cap 1 ns} {cap 2 ns}} $cap_places] table misses
    append text "\n## Verdict\n\n[verdict $misses]"
    append text "\n## Figures\n\n$table\n"
    append text "\n## Time\n\nThe CPU time of the runs before and after, and CI's total, are on the page \"wicfilt CI times\".\n"
    append text "\n## Runs\n\n[runs_table {stepcap_1n mc stepcap_2n stepcap_2n_run}]\n"
    return $text
}

# The step control change: every figure of the long decks, each place its own pair of runs,
# steps_old_BENCH_C against steps_new_BENCH_C (C the corner's first field)
set compared_steps {
    {cal offset_mv absmax 1} {cal code1 none} {cal code2 none} {cal cycles max 256} {cal startup_us max 10}
    {tone gain_db absmax 0.25} {tone thd_dbc max -60} {tone image_dbc max -56} {tone power_mw max 2}
    {tone settle_ns none}
    {tones f3db_khz range 475 525} {tones dc_db none} {tones gain_400k_db none} {tones gain_600k_db none}
    {run gain_db absmax 0.25} {run thd_dbc max -60} {run image_dbc max -56} {run settle_ns none}
}
set steps_places {
    {cal tt_027C_1v80} {cal ss_n40C_1v70} {cal ff_085C_1v90}
    {tone tt_027C_1v80} {tone ss_n40C_1v70} {tone ff_085C_1v90}
    {tones tt_027C_1v80} {tones ss_n40C_1v70} {tones ff_085C_1v90}
    {run tt_027C_1v80} {cal tt_027C_1v80_sample_1} {cal tt_027C_1v80_sample_2}
}
# tone with xtrtol 7, tried and not taken: variant, corners, label
set steps_tries {
    x7c4 {tt_027C_1v80} {xtrtol 7, cap 4 ns}
    x7c2 {tt_027C_1v80 ss_n40C_1v70 ff_085C_1v90} {xtrtol 7, cap 2 ns}
    x7c1 {ss_n40C_1v70} {xtrtol 7, cap 1 ns}
}

proc steps_run {side bench where} {
    if {[string match *_sample_* $where]} {
        return steps_${side}_${bench}_mc
    }
    return steps_${side}_${bench}_[lindex [split $where _] 0]
}

proc steps_runs {side} {
    global steps_places
    set spec {}
    foreach place $steps_places {
        lassign $place bench where
        lappend spec "$bench $where" [steps_run $side $bench $where]
    }
    return $spec
}

# CPU seconds (user and system) of a run from the report of /usr/bin/time -v beside it
proc cpu_seconds {name} {
    global out
    set path $out/$name.time
    if {![file exists $path]} {
        return "not recorded"
    }
    set text [slurp $path]
    if {![regexp {User time \(seconds\): ([0-9.]+)} $text -> user] || ![regexp {System time \(seconds\): ([0-9.]+)} $text -> system]} {
        return "not recorded"
    }
    return [format %.0f [expr {$user + $system}]]
}

proc steps_doc {} {
    global compared_steps steps_places steps_tries
    set text {# wicfilt time step control

The long whole-filter decks cal (with its power-up copies cal_rst90 and cal_clklate), run and tones
set ngspice's control variable xtrtol to 7, and tone does not. The decks hold XSPICE devices (the
calibration logic in d_cosim and its bridges), and with any such device in the circuit ngspice
lowers the truncation error tolerance trtol from its default of 7 to 1 for every device; the run
log says "Reducing trtol to 1 for xspice 'A' devices". xtrtol = 7 puts back the default that a
deck without XSPICE devices gets. The time step cap is now 4 ns in cal and tones and 2 ns in tone
and run; it was 2 ns in cal and run and 1 ns in tone and tones. The tones deck also drives 200,
400, 600 and 800 kHz and reads a 5 us window from 5.097 us, where it drove 100, 400, 500 and
600 kHz and read 10 us, so its run ends at 10.1 us in place of 15.1 us. The run deck reads its
window from 33.497 us, 4.1 us after CAL_DONE, in place of 34.497 us, and ends at 43.5 us. As for
the tolerance ("wicfilt simulator tolerance"), the solver ("wicfilt solver and cal length") and the
earlier cap ("wicfilt time step cap"), a change is taken only if no figure that it touches moves by
more than a tenth of its margin to its row.

## Where the time points went

We profiled cal at tt with ngspice's rusage, on copies of the deck that signoff wrote for commit
6cb0ef6 (calibration with five integration cycles per bit), cut short. Up to 10 us the run took
16611 accepted and 5374 rejected time points and 83736 Newton iterations, and the device load took
139 of its 179 s of analysis. From 7 to 10 us, in the search, each 100 ns phase held 175 time points:
about 130 in the first 10 ns after the clock edge, and 45 at the 2 ns cap in the other 90 ns. The
points at the edge sit in clusters 0.75 to 1.5, 2.25 to 2.5, 3.25 to 4 and 5 to 5.5 ns after it,
where the clock generator's inverter chains switch one after the other (input buffer, delay lines,
non-overlap gates, output drivers). The settle state (2 to 6.8 us), where the logic's outputs
stand still, shows the same 174 points per phase, so the bridges' edges do not set their number,
and the clock source's own 1 ns edge adds about five. The table gives the same deck cut at 5 us
with one setting changed at a time. Its CPU seconds were taken on a shared machine with a load of
5 to 7 on 8 cores, so the Newton iterations are the better measure.

| setting | Newton iterations | time points | accepted | rejected | CPU (s) |
| --- | --- | --- | --- | --- | --- |
| as committed (trtol 1, cap 2 ns) | 39521 | 10333 | 7840 | 2493 | 102 |
| `.options method=gear` | 47727 | 13628 | 10167 | 3461 | 176 |
| `.options trtol=20` | 39521 | 10333 | 7840 | 2493 | 121 |
| cap 4 ns | 36374 | 9233 | 6772 | 2461 | 108 |
| `.options chgtol=1e-13` | 21051 | 4984 | 4256 | 728 | 72 |
| `.options chgtol=1e-12` | 12995 | 3203 | 3061 | 142 | 55 |
| `set xtrtol=7` | 19769 | 4743 | 4152 | 591 | 63 |
| chgtol 1e-13, cap 4 ns | 17850 | 3861 | 3140 | 721 | 77 |
| chgtol 1e-12, cap 4 ns | 9859 | 2105 | 1959 | 146 | 47 |
| xtrtol 7, cap 4 ns | 16731 | 3684 | 3059 | 625 | 61 |

`.options trtol` changes nothing, because the XSPICE rule overrides it. Gear integration takes more
points than the trapezoidal rule. A wider cap alone saves little while the edges dominate. Both
xtrtol and chgtol cut the points at the edges to about a third, and then the cap counts. We took
xtrtol = 7 with the 4 ns cap rather than a larger chgtol: it puts back ngspice's usual accuracy
instead of loosening a tolerance past it, and chgtol = 1e-12 would also loosen the check on the
signal capacitors, whose charges are below 1 pC.

The tone bench keeps trtol at 1 and takes only the 2 ns cap. With xtrtol = 7 its image at ss read
-102.1 dBc with a 2 ns cap and -103.9 dBc with 1 ns, against -115.0 dBc before, a move of 11 to
13 dB where a tenth of the margin is 5.9 dB; at tt and ff it moved by about 2 dB. The image is the
difference between the two capacitor sets, which work on alternate phases, so an error of the
simulator that differs between the phases shows there first; we did not look further. With a
4 ns cap at tt, tone's THD also moved by 5.4 dB where a tenth of the margin is 3.8 dB. At tt the
THD bins hold little more than what is left of the start-up transient and the simulator's own
error, about -100 dBc each, and a window 1 us earlier reads about -82 dBc at tt, so the window
start cannot move either. The runs that were tried for tone and not taken are in the last tables
of the figures.

The tones bench reads small-signal gains for a second-order fit, which any three or more tones in
whole periods serve. Four tones on a 200 kHz grid fit in 5 us, and 400 and 600 kHz stay on it. The
model bench's short transient, with tones on a 250 kHz grid, reads its -3 dB point within 0.03 %
of its settled value from a window at 4.1 us (wicfilt blocks, section 6, "The model bench"), so
the window stays at 5.097 us.

The run bench starts its window after the calibration, when the bias has long settled, and only
the exit from calibration has to die away. Read from the data of steps_old_run_tt, windows from
4.1 us and 5.1 us after CAL_DONE give the same figures (gain -0.06894 and -0.06893 dB, THD -102.68
and -102.69 dBc, image -108.65 and -108.64 dBc), while one from 3.1 us reads THD -85.9 dBc. So the
window starts 4.1 us after CAL_DONE. With xtrtol = 7 the third harmonic stays at -103 dBc, but the
fifth to the ninth rise from -113 to -126 dBc to -105 to -117 dBc, which accounts for the run's THD
move of 3.3 dB below.

## Verdict

}
    lassign [comparison [steps_runs old] [steps_runs new] $compared_steps {before after} $steps_places] table misses
    append text [verdict $misses]
    append text "\n## Figures\n\nEach line compares one figure at one corner with the same seeds and circuit (sampbank extracted). The\n"
    append text "tones gains at 400 and 600 kHz are the two tones that both stimuli drive. A figure with no row is\n"
    append text "listed and not judged. cal_rst90 and cal_clklate, which only the power-up order page runs, and cal\n"
    append text "over mismatch samples 3 to 8 were not compared.\n\n$table\n"
    append text "\nThe tone runs with xtrtol = 7, against the same runs before, were not taken:\n"
    set tried {}
    foreach {variant corners label} $steps_tries {
        set places {}
        set spec {}
        foreach where $corners {
            lappend places [list tone $where]
            lappend spec "tone $where" steps_try_tone_[lindex [split $where _] 0]_$variant
            lappend tried steps_try_tone_[lindex [split $where _] 0]_$variant
        }
        lassign [comparison [steps_runs old] $spec $compared_steps [list before $label] $places] table
        append text "\n$table\n"
    }
    append text "\n## Time\n\nCPU seconds of each signoff sim command (user and system, /usr/bin/time around it), on the same\n"
    append text "shared machine with one or two other whole-filter runs of this comparison and other work beside\n"
    append text "them. The mismatch runs (mc) each hold three cal runs at tt one after the other: the part with\n"
    append text "no mismatch and samples 1 and 2.\n\n"
    append text "[header {before after {CPU before (s)} {CPU after (s)}}]\n"
    set names {}
    foreach place $steps_places {
        set old [steps_run old {*}$place]
        if {$old in $names} continue
        set new [steps_run new {*}$place]
        lappend names $old $new
        append text "[row [list $old $new [cpu_seconds $old] [cpu_seconds $new]]]\n"
    }
    set names [concat [lsearch -all -inline $names steps_old_*] [lsearch -all -inline $names steps_new_*]]
    lappend names {*}$tried
    append text "\n## Runs\n\nThe runs before are of commit 6cb0ef6, those after of a copy of it with the decks and post scripts of\n"
    append text "67be827, which differ from them only in comments. Each ran into its own folder, moved here without\n"
    append text "its waveforms.\n\n[runs_table $names]\n"
    return $text
}

# The untrimmed offset of part k (0: no mismatch), from the hold deck with mid-scale codes
proc untrimmed {k} {
    if {$k == 0} {
        set got [result mc_hold_nominal hold tt_027C_1v80]
    } else {
        set got [result mc_hold hold tt_027C_1v80_sample_$k]
    }
    switch -- [dict get $got state] {
        none { return [list "not run yet" ""] }
        failed { return [list "FAIL: [dict get $got why]" [dict get $got why]] }
    }
    set found [dict get $got figures]
    if {![dict exists $found offset_mv]} {
        return [list "no figure" "the hold run printed no offset_mv"]
    }
    return [list [number [dict get $found offset_mv]] ""]
}

proc mismatch_doc {} {
    global mc_samples
    set text "# Mismatch record

The power-up trim of the whole filter at tt, 27 C, 1.8 V, on transistors with the first
integrator's banks extracted, over $mc_samples mismatch samples (fixed seeds 1 to $mc_samples) and the part
with no mismatch. Each row is one part: the offset before trim (untrimmed_mv, from the hold deck
with mid-scale codes, which draws the same devices as cal for a sample), then, from its cal run,
the offset after the first calibration after power-up (offset_mv) and the codes that the search
set. The result column holds each cal run to the specification's offset_trimmed_mc (+-1 mV),
cal_cycles (256) and startup (10 us). Samples 1 to 8 are the ones that CI runs, so their cal
figures should equal CI's for the same commit.

"
    set places {}
    for {set k 0} {$k <= $mc_samples} {incr k} {
        set where [expr {$k == 0 ? "tt_027C_1v80" : "tt_027C_1v80_sample_$k"}]
        lappend places [list [expr {$k == 0 ? "no mismatch" : "sample $k"}] mc $where]
    }
    lassign [bench_table cal {offset_mv code1 code2 cycles startup_us} {{offset_mv absmax 1} {cycles max 256} {startup_us max 10}} $places part] table missed

    # the untrimmed offset goes in as the second column
    set lines [split $table \n]
    set rows [list [regsub {^\| part \|} [lindex $lines 0] {| part | untrimmed_mv |}] "[lindex $lines 1] --- |"]
    for {set k 0} {$k <= $mc_samples} {incr k} {
        lassign [untrimmed $k] cell why
        if {$why ne ""} {
            lappend missed "hold at [lindex $places $k 0]: $why"
        }
        lappend rows [regsub {^(\| [^|]+ \|)} [lindex $lines [expr {$k + 2}]] "\\1 $cell |"]
    }
    append text "[join $rows \n]\n"
    append text "\n## Misses\n\n"
    if {$missed eq ""} {
        append text "No run that has ended missed a row.\n"
    } else {
        foreach failure $missed { append text "- $failure\n" }
    }
    append text "\n## Runs\n\n`make mc` runs the cal samples CORES at a time (2 unless set), each taking 13 to 15 minutes of one\ncore (make mc on c149328), then the hold deck over the same samples and the part with no mismatch,\n4 to 6 minutes each.\n\n[runs_table {mc mc_hold mc_hold_nominal}]\n"
    return $text
}

# Each table file says that it is generated, under its title
proc generated {text} {
    set title [string range $text 0 [string first \n $text]]
    set rest [string range $text [expr {[string first \n $text] + 1}] end]
    return "$title\nGenerated by tools/records.tcl from the run folders in build/records; edit the generator, not\nthis file.\n$rest"
}

proc tables {} {
    spit doc/crossings.md [generated [crossings_doc]]
    spit doc/powerup.md [generated [powerup_doc]]
    spit doc/replay.md [generated [replay_doc]]
    spit doc/reltol.md [generated [speed_doc]]
    spit doc/speed.md [generated [solver_doc]]
    spit doc/stepcap.md [generated [stepcap_doc]]
    spit doc/steps.md [generated [steps_doc]]
    spit doc/mismatch.md [generated [mismatch_doc]]
    spit doc/search.md [generated [search_doc]]
}

# ---- commands ----

set what [lindex $argv 0]

# Commands that make some runs, then only their own page (PAGE.md from PAGE_doc): the other pages
# read runs that this checkout may not have. stepcap's 2 ns side at tt is the mismatch record's.
set page_commands {
    calgain {runs {calgain} page search}
    mc {runs {mc mc_hold mc_hold_nominal} page mismatch}
    mchold {runs {mc_hold mc_hold_nominal} page mismatch}
    mcdoc {runs {} page mismatch}
    stepcap {runs {stepcap_2n stepcap_2n_run} page stepcap}
    stepcapdoc {runs {} page stepcap}
    stepsdoc {runs {} page steps}
    replaydoc {runs {} page replay}
    powerup {runs {powerup} page powerup}
    powerupdoc {runs {} page powerup}
    crossings {runs {crossings} page crossings}
    crossingsdoc {runs {} page crossings}
    holdcheck {runs {hold_tt} page replay}
}
dict set page_commands calmc [list runs [lmap corner $mc_corners {string cat calmc_ $corner}] page crossings]

# Write one page (doc/PAGE.md from PAGE_doc) and stop
proc page {name} {
    spit doc/$name.md [generated [${name}_doc]]
    exit 0
}

if {[dict exists $page_commands $what]} {
    foreach name [dict get $page_commands $what runs] {
        run $name
    }
    page [dict get $page_commands $what page]
}
switch -- $what {
    filter {
        set crossing [lindex $argv 1]
        if {[lsearch -exact $crossings $crossing] < 0} {
            puts stderr "records: name one crossing of: $crossings"
            exit 2
        }
        run filter_$crossing
        page crossings
    }
    replay {
        # only this record's page, as for mc
        if {[llength $argv] == 3} {
            lassign $argv - corner part
            if {![dict exists $replay_ends $corner] || [lsearch -exact [replay_parts] $part] < 0} {
                puts stderr "records: name a corner of: [dict keys $replay_ends], and a part of: [replay_parts]"
                exit 2
            }
            set replay_point [list $corner $part]
        } elseif {[llength $argv] != 1} {
            puts stderr "records: replay takes no argument, or a corner and a part"
            exit 2
        }
        run replay
        page replay
    }
    partcheck {
        # both checks, or the one named
        set names [lrange $argv 1 end]
        if {$names eq ""} {
            set names {part_check sample_check}
        }
        foreach name $names {
            if {$name ni {part_check sample_check}} {
                puts stderr "records: partcheck runs part_check, sample_check or both"
                exit 2
            }
            run $name
        }
        page replay
    }
    one {
        # one named run alone, no page: tclsh tools/records.tcl one NAME
        run [lindex $argv 1]
        exit 0
    }
    tables {}
    default {
        puts stderr "usage: tclsh tools/records.tcl crossings | filter CROSSING | calmc | crossingsdoc | calgain | mc | mchold | mcdoc | powerup | powerupdoc | replay ?CORNER PART? | partcheck ?RUN? | replaydoc | holdcheck | stepcap | stepcapdoc | stepsdoc | one NAME | tables"
        exit 2
    }
}
tables
