source [file join [file dirname [file dirname [file normalize [info script]]]] measure tig_measure.tcl]

# one run holds a fine and a coarse core on the same selects, first at a 45 %
# duty and then at 55 %; a trigger's duty is read from its own high time.
# bad pairs are always printed; a figure that rests on a bad pair is left out
# with its reason on stderr, so that its row reads as not measured
proc bench_figures {arguments} {
    lassign [tig::post_setup $arguments] folder vdd
    set waves [tig::read_waves [file join $folder edges.dat] {trig startf stopf startc stopc}]
    set entries [tig::read_trace [file join $folder seq.trace]]

    set units {}
    set inls {}
    set shortests {}
    set bad 0
    foreach range {fine coarse} suffix {f c} {
        set records [tig::tagged $range {tig::pairs $waves $entries $vdd 1e-9 start$suffix stop$suffix}]
        set groups [dict create 45 {} 55 {}]
        foreach record $records high [tig::high_times $waves $records $vdd] {
            dict lappend groups [expr {$high < 2.5e-9 ? 45 : 55}] $record
        }
        set inl {}
        set shortest {}
        foreach duty {45 55} {
            set group [dict get $groups $duty]
            incr bad [tig::bad_pairs $group]
            lappend shortest [tig::tagged $range$duty {tig::shortest $group}]
            if {[catch {tig::length_run $group} run]} {
                puts stderr "func: $range$duty: $run"
                set inl {}
                continue
            }
            lappend units [tig::figure unit_${range}_ps [expr {[dict get $run unit] * 1e12}]]
            lappend inl [dict get $run inl]
        }
        if {[llength $inl] == 2} {
            lappend inls [tig::figure inl_${range}_lsi [tcl::mathfunc::max {*}$inl]]
        }
        lappend shortests [tig::figure shortest_${range}_ps [expr {[tcl::mathfunc::min {*}$shortest] * 1e12}]]
    }
    concat $units $inls [list [tig::figure bad_pairs $bad]] $shortests
}

tig::post_main func {bench_figures $argv}
