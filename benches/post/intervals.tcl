source [file join [file dirname [file dirname [file normalize [info script]]]] measure tig_measure.tcl]

# the intervals of a func or sweep run folder, one fired trigger a line
proc bench_figures {arguments} {
    lassign [tig::post_setup $arguments] folder vdd
    set waves [tig::read_waves [file join $folder edges.dat] {trig startf stopf startc stopc}]
    set entries [tig::read_trace [file join $folder seq.trace]]
    set lines [list [format "%-7s %9s %2s %2s %5s %12s"  range trigger_ns k d code interval_ps]]
    foreach range {fine coarse} suffix {f c} {
        foreach record [tig::fired [tig::pairs $waves $entries $vdd 1e-9 start$suffix stop$suffix]] {
            dict with record {
                set shown [expr {$bad ? "bad pair" : [format %.3f [expr {$interval * 1e12}]]}]
                lappend lines [format "%-7s %9.3f %2d %2d %5d %12s" $range [expr {$trigger * 1e9}] $k $d $code $shown]
            }
        }
    }
    return $lines
}

tig::post_main intervals {bench_figures $argv}
