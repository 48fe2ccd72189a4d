source [file join [file dirname [file dirname [file normalize [info script]]]] measure tig_measure.tcl]

# the code steps from 14 to 15 at 44.4 ns and holds to the end of the run
proc bench_figures {arguments} {
    lassign [tig::post_setup $arguments] folder vdd
    set lines {}
    foreach range {fine coarse} {
        set shares [tig::tagged $range {
            set waves [tig::read_waves [file join $folder settle_$range.dat] {in dla dlb}]
            tig::step_shares [tig::stage_differences $waves $vdd] 44.4e-9 Inf 10
        }]
        set blanks 1
        foreach share $shares {
            lappend lines [tig::figure left_${range}_after_$blanks $share]
            incr blanks
        }
        lappend lines [tig::figure blanks_$range [tig::tagged $range {tig::blanks_needed $shares 0.125}]]
    }
    return $lines
}

tig::post_main settle {bench_figures $argv}
