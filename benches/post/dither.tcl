source [file join [file dirname [file dirname [file normalize [info script]]]] measure tig_measure.tcl]

# the labels of each trigger are the select pins as they stand at its rising edge
proc run_records {folder file vdd} {
    set waves [tig::read_waves [file join $folder $file] \
        {trig start stop fire code0 code1 code2 code3 ta0 ta3 ta7}]
    tig::tagged $file {tig::dither_records $waves $vdd}
}

# each range has sixteen curve runs, two unit runs and three step runs
proc bench_figures {arguments} {
    lassign [tig::post_setup $arguments] folder vdd
    set bad 0
    foreach range {fine coarse} {
        set run($range) [tig::tagged $range {
            set curves {}
            for {set code 0} {$code < 16} {incr code} {
                lappend curves [run_records $folder curve_${range}_$code.dat $vdd]
            }
            set runs [dict create curve $curves]
            foreach {key file} [list unit1 unit_${range}_0 unit8 unit_${range}_7 \
                                    one step_${range}_1 eight step_${range}_8 none step_${range}_0] {
                dict set runs $key [run_records $folder $file.dat $vdd]
            }
            tig::dither_figures $runs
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
