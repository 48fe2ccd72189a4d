source [file join [file dirname [file dirname [file normalize [info script]]]] measure tig_measure.tcl]

proc bench_figures {arguments} {
    lassign [tig::post_setup $arguments] folder vdd
    foreach range {fine coarse} {
        set run($range) [tig::tagged $range {
            set path [file join $folder nodes_$range.dat]
            set names [tig::mismatch_nodes]
            if {[tig::has_vector $path trig]} {
                lappend names trig
            }
            tig::mismatch_figures [tig::read_waves $path $names] $vdd
        }]
    }
    set lines {}
    foreach {figure key} {diff diff tap_sigma tap_sigma parity parity} {
        foreach range {fine coarse} {
            lappend lines [tig::figure ${figure}_${range}_ps [expr {[dict get $run($range) $key] * 1e12}]]
        }
    }
    return $lines
}

tig::post_main mismatch {bench_figures $argv}
