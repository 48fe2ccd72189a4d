source [file join [file dirname [file dirname [file normalize [info script]]]] measure tig_measure.tcl]

# one deck runs the fine range and then the coarse range; the labels of each
# trigger are the select pins as they stand at its rising edge
proc bench_figures {arguments} {
    lassign [tig::post_setup $arguments] folder vdd
    set bad 0
    foreach range {fine coarse} {
        set run($range) [tig::tagged $range {
            set waves [tig::read_waves [file join $folder edges_$range.dat] \
                {trig start stop fire code0 code1 code2 code3 ta0 ta3 ta7}]
            tig::dither_figures [tig::dither_records $waves $vdd]
        }]
        incr bad [dict get $run($range) bad]
    }

    set lines {}
    foreach {figure key} {span span min_step min_step curve curve
                          step1_error step1 step8_error step8} {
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
