source [file join [file dirname [file normalize [info script]]] waveform.tcl]

proc settle {arguments} {
    set usage "usage: settle.tcl --start T0 --final T1 --at A1,A2 FILE"
    set options [waveform::options $arguments {start final at} $usage]
    set start [waveform::real start [dict get $options start]]
    set final [waveform::real final [dict get $options final]]
    if {$final <= $start} {
        waveform::fail "--final [dict get $options final] is not after\
            --start [dict get $options start]"
    }

    # one figure per offset, named by its whole nanoseconds
    set offsets {}
    set names {}
    foreach text [split [dict get $options at] ,] {
        set offset [waveform::real at [string trim $text]]
        if {$offset < 0 || $start + $offset > $final} {
            waveform::fail "--at $text is outside the span from --start to --final"
        }
        set name [format err%d_pct [expr {round($offset * 1e9)}]]
        if {$name in $names} {
            waveform::fail "--at gives $name twice"
        }
        lappend offsets $offset
        lappend names $name
    }

    set wave [waveform::load [waveform::resolve [dict get $options file]]]
    set target [waveform::at $wave $final "--final"]
    if {abs($target) < 1e-3} {
        waveform::fail [format "%s: final value %.6g V is under 1 mV" \
            [dict get $wave path] $target]
    }

    # worst error from T0+A to T1
    set lines {}
    foreach offset $offsets name $names {
        set begin [expr {$start + $offset}]
        set worst [expr {abs([waveform::at $wave $begin "--start plus --at"] - $target)}]
        foreach time [dict get $wave times] value [dict get $wave values] {
            if {$time >= $begin && $time <= $final} {
                set worst [expr {max($worst, abs($value - $target))}]
            }
        }
        lappend lines [format "%s = %.6g" $name [expr {100.0 * $worst / abs($target)}]]
    }
    return $lines
}

waveform::main settle.tcl {settle $argv}
