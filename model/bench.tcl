source [file join [file dirname [file normalize [info script]]] fit.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set decks [file join $root model decks]
set osdi [file join $root build model rouse_ladder.osdi]

# Step times of the full-scale decks and of the slew deck
set t_up 100e-9
set t_down 1.1e-6
set t_end 2.1e-6
set slew_down_at 600e-9

# The model's own slew runs are matched to the transistors' edges in a few
# passes; the count is fixed.
set slew_passes 3

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc simulate {template output substitutions} {
    return [fit::simulate [file join $::decks $template.sp] $::dir $output \
        [list @ROOT@ $::root @OSDI@ $::osdi {*}$substitutions]]
}

# Values printed as "name = number"
proc printed {text output names} {
    set values {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text - value]
                || ![string is double -strict $value]} {
            error "$output: no number printed for $name"
        }
        dict set values $name $value
    }
    return $values
}

proc write_card {path name parameters} {
    set channel [open $path w]
    puts -nonewline $channel [fit::card $name $parameters]
    close $channel
}

proc model_steps {output parameters range} {
    set card [file join $::dir $output.model]
    write_card $card rouse_ladder_fit $parameters
    simulate step_model $output [list @VDD@ $::vdd @PARAMETERS@ $card @OUTPUT@ $output.txt @RANGE@ $range]
    return [measure::read_pairs [file join $::dir $output.txt] 20]
}

measure::main {
    set dir [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]
    if {![file exists $osdi]} {
        error "$osdi is missing; run make model"
    }
    set kit [list @HEADER@ $header @NETLIST@ $netlist]

    # The model is fitted at RANGE = 0 and stepped beside the transistors at
    # the range of the run.
    set range 0
    if {[info exists ::env(SIGNOFF_RANGE)]} {
        set range $::env(SIGNOFF_RANGE)
        if {![string is double -strict $range] || ($range != 0 && $range != 1)} {
            error "SIGNOFF_RANGE is $range, not 0 or 1"
        }
        set range [expr {int($range)}]
    }

    # GAIN AND OFFSET
    set text [simulate operating_point operating_point $kit]
    set op [printed $text operating_point \
        {vout_code_0 vout_code_255 vout_wide_code_0 vout_wide_code_255 refh_volts refl_volts ibias_volts supply_amps}]
    set static [fit::static [dict get $op vout_code_0] [dict get $op vout_code_255] \
        [dict get $op refh_volts] [dict get $op refl_volts]]
    set range_gain [expr {([dict get $op vout_wide_code_255] - [dict get $op vout_wide_code_0])
        / ([dict get $op vout_code_255] - [dict get $op vout_code_0])}]

    # POLES
    simulate loop loop $kit
    set loop [fit::loop [fit::read_rows [file join $dir loop.txt] 4 20]]

    # SLEW IN EACH RANGE
    # At RANGE = 1 half of Cm1 is switched out, but the output's own limits
    # do not double, so each range has its own slew rates.
    foreach {suffix range_pin} {{} 0 _wide 1} {
        simulate slew slew$suffix [list {*}$kit @RANGE@ $range_pin @OUTPUT@ slew$suffix.txt]
        set pairs [measure::read_pairs [file join $dir slew$suffix.txt] 20]
        set slew_up$suffix [fit::edge_rate $pairs $t_up $slew_down_at]
        set slew_down$suffix [expr {-[fit::edge_rate $pairs $slew_down_at $t_end]}]
    }

    # LADDER POLE
    simulate ladder ladder $kit
    set pairs [measure::read_pairs [file join $dir ladder.txt] 20]
    set ladder_tau [expr {0.5 * ([fit::ladder_tau $pairs $t_up $t_down]
        + [fit::ladder_tau $pairs $t_down $t_end])}]

    set parameters [dict create \
        gain_error [dict get $static gain_error] \
        range_gain $range_gain \
        offset [dict get $static offset] \
        ladder_tau $ladder_tau \
        dc_gain [dict get $loop dc_gain] \
        gbw [dict get $loop gbw] \
        pair_frequency [dict get $loop pair_frequency] \
        pair_q [dict get $loop pair_q] \
        slew_up [expr {$slew_up * 1e-6}] \
        slew_down [expr {$slew_down * 1e-6}] \
        slew_up_wide [expr {$slew_up_wide * 1e-6}] \
        slew_down_wide [expr {$slew_down_wide * 1e-6}] \
        supply_current [dict get $op supply_amps] \
        bias_resistance [expr {[dict get $op ibias_volts] / 10e-6}]]

    # SLEW MATCH
    # The tanh reaches its full rate only for a large error, so the model's
    # 20 to 80 % edge is slower than its slew parameter. Each pass scales the
    # parameters by the ratio of the transistors' edge to the model's, in
    # each range, with the ladder pole made negligible as the slew deck's
    # input step is.
    set targets {}
    foreach key {slew_up slew_down slew_up_wide slew_down_wide} {
        dict set targets $key [dict get $parameters $key]
    }
    set matched {}
    for {set pass 1} {$pass <= $slew_passes} {incr pass} {
        set trial [dict replace $parameters ladder_tau 1e-12]
        foreach {suffix range_pin} {{} 0 _wide 1} {
            set pairs [model_steps slew_model${suffix}_$pass $trial $range_pin]
            dict set matched slew_up$suffix [expr {1e-6 * [fit::edge_rate $pairs $t_up $t_down]}]
            dict set matched slew_down$suffix [expr {-1e-6 * [fit::edge_rate $pairs $t_down $t_end]}]
        }
        dict for {key target} $targets {
            dict set parameters $key [expr {[dict get $parameters $key] * $target / [dict get $matched $key]}]
        }
    }
    write_card [file join $dir rouse_ladder.model] rouse_ladder_fit $parameters

    # SAME STEPS, MODEL AND TRANSISTORS
    set model [model_steps model_step $parameters $range]
    simulate step step [list {*}$kit @RANGE@ $range]
    set transistors [measure::read_pairs [file join $dir step.txt] 20]

    set up_model [measure::settling $model $t_up $t_down]
    set down_model [measure::settling $model $t_down $t_end]
    set up_transistors [measure::settling $transistors $t_up $t_down]
    set down_transistors [measure::settling $transistors $t_down $t_end]

    dict for {key value} $parameters {
        measure::report model_$key $value
    }
    measure::report ugf_mhz [expr {[dict get $loop ugf] / 1e6}]
    measure::report pm_deg [dict get $loop phase_margin]
    measure::report phase_fit_rms_deg [dict get $loop phase_rms]
    dict for {key target} $targets {
        measure::report ${key}_edge_v_per_us $target
        measure::report ${key}_match_pct [expr {100 * ([dict get $matched $key] / $target - 1)}]
    }
    measure::report up_ns_model $up_model
    measure::report up_ns_transistors $up_transistors
    measure::report down_ns_model $down_model
    measure::report down_ns_transistors $down_transistors
    measure::report up_error_pct [expr {100 * ($up_model / $up_transistors - 1)}]
    measure::report down_error_pct [expr {100 * ($down_model / $down_transistors - 1)}]
}
