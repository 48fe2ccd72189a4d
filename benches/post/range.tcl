source [file join [file dirname [file dirname [file normalize [info script]]]] measure tig_measure.tcl]

# each current's final value is its time-weighted mean over the last 10% of
# the record, and it has settled once it stays within 1% of that value
proc bench_figures {arguments} {
    lassign [tig::post_setup $arguments] folder vdd
    set lines {}
    foreach {tag direction} {to_coarse rising to_fine falling} {
        set run [tig::tagged $tag {
            tig::range_figures [tig::read_waves [file join $folder bias_$tag.dat] \
                {coarse i_fast i_slow}] $vdd $direction
        }]
        lappend lines [tig::figure settle_${tag}_ns [expr {[dict get $run settle] * 1e9}]]
    }
    return $lines
}

tig::post_main range {bench_figures $argv}
