source [file join [file dirname [file dirname [file normalize [info script]]]] measure tig_measure.tcl]

# each range has sixteen curve runs, two unit runs and three step runs; the
# labels of each trigger are the select pins as they stand at its rising edge
proc bench_figures {arguments} {
    lassign [tig::post_setup $arguments] folder vdd
    set names {trig start stop fire code0 code1 code2 code3 ta0 ta3 ta7}
    set bad 0
    foreach range {fine coarse} {
        set run($range) [tig::tagged $range {
            set read [list apply {{folder names vdd file} {
                set waves [tig::read_waves [file join $folder $file] $names]
                tig::tagged $file {tig::dither_records $waves $vdd}
            }} $folder $names $vdd]
            set curves {}
            for {set code 0} {$code < 16} {incr code} {
                lappend curves [{*}$read curve_${range}_$code.dat]
            }
            tig::dither_figures [dict create curve $curves \
                unit1 [{*}$read unit_${range}_0.dat] unit8 [{*}$read unit_${range}_7.dat] \
                one [{*}$read step_${range}_1.dat] eight [{*}$read step_${range}_8.dat] \
                none [{*}$read step_${range}_0.dat]]
        }]
        incr bad [dict get $run($range) bad]
    }

    set lines {}
    foreach {figure key} {span span min_step min_step curve curve
                          step1_error step1 step8_error step8 history_error history} {
        foreach range {fine coarse} {
            lappend lines [tig::figure ${figure}_${range}_lsi [dict get $run($range) $key]]
        }
    }
    lappend lines [tig::figure bad_pairs $bad]
    foreach range {fine coarse} {
        lappend lines [tig::figure unit_${range}_ps [expr {[dict get $run($range) unit] * 1e12}]]
    }
    return $lines
}

tig::post_main dither {bench_figures $argv}
