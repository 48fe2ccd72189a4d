source [file join [file dirname [file dirname [file normalize [info script]]]] measure tig_measure.tcl]

proc bench_figures {arguments} {
    lassign [tig::post_setup $arguments] folder vdd
    set result [tig::mismatch_folder $folder $vdd]
    set lines {}
    foreach name [tig::mismatch_figure_names] {
        foreach range {fine coarse} {
            lappend lines [tig::figure ${name}_${range}_ps [expr {[dict get $result $range $name] * 1e12}]]
        }
    }
    return $lines
}

tig::post_main mismatch {bench_figures $argv}
