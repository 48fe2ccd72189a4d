source [file join [file dirname [file dirname [file normalize [info script]]]] measure tig_measure.tcl]

# one run holds a fine and a coarse core on the same selects; the figures
# come from the per-k means over d at the code held by most fired triggers.
# bad pairs are always printed; a figure that rests on a bad pair is left out
# with its reason on stderr, so that its row reads as not measured
proc bench_figures {arguments} {
    lassign [tig::post_setup $arguments] folder vdd
    set waves [tig::read_waves [file join $folder edges.dat] {trig startf stopf startc stopc}]
    set entries [tig::read_trace [file join $folder seq.trace]]

    set lines {}
    set bad 0
    foreach range {fine coarse} suffix {f c} {
        set records [tig::tagged $range {tig::pairs $waves $entries $vdd 1e-9 start$suffix stop$suffix}]
        incr bad [tig::bad_pairs $records]
        set shortest [expr {[tig::tagged $range {tig::shortest $records}] * 1e12}]
        if {[catch {tig::length_run $records 1} run]} {
            puts stderr "sweep: $range: $run"
        } else {
            lappend lines [tig::figure inl_${range}_lsi [dict get $run inl]] \
                [tig::figure unit_${range}_ps [expr {[dict get $run unit] * 1e12}]]
        }
        lappend lines [tig::figure shortest_${range}_ps $shortest]
    }
    lappend lines [tig::figure bad_pairs $bad]
}

tig::post_main sweep {bench_figures $argv}
