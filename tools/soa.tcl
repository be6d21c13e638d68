source [file join [file dirname [file normalize [info script]]] waveform.tcl]

# the deck drives this device over its limit at the end of the run
set probe xsoa_probe

# OSDI(debug) n.xdut.xsamp.xmnpass_inp.nsg13_lv_nmos: PSP103VA: Vgb=1.99 has exceeded Vgb_max=1.6
set warning_pattern {^OSDI\(debug\) n\.(\S+)\.n[A-Za-z0-9_]+: [A-Za-z0-9_]+: (V[a-z]{2})=(\S+) has exceeded (V[a-z]{2})_max=(\S+)$}

proc soa {arguments} {
    global probe warning_pattern
    if {[llength $arguments] != 1} {
        waveform::fail "expected one FILE, found [llength $arguments] (usage: soa.tcl FILE)"
    }
    set path [waveform::resolve [lindex $arguments 0]]
    set contents [waveform::read_file $path]

    # worst value of each device and quantity over the limit
    set worst {}
    set limits {}
    set circuit 0
    set rows 0
    set number 0
    foreach line [split $contents \n] {
        incr number
        if {[string match "Circuit: *" $line]} {
            set circuit 1
        } elseif {[regexp {^No\. of Data Rows : *([0-9]+)$} $line -> count] && $count > 0} {
            set rows 1
        } elseif {[string first "has exceeded" $line] >= 0} {
            if {![regexp $warning_pattern $line -> device quantity text limit_name limit_text]
                    || $limit_name ne $quantity} {
                waveform::fail "$path: line $number: unreadable warning '$line'"
            }
            set value [waveform::number $text]
            set limit [waveform::number $limit_text]
            if {$value eq "" || $limit eq ""} {
                waveform::fail "$path: line $number: '$text' or '$limit_text' is not a number"
            }
            set key [list $device $quantity]
            if {![dict exists $worst $key] || abs($value) > abs([dict get $worst $key])} {
                dict set worst $key $value
            }
            dict set limits $key $limit
        }
    }

    if {!$circuit} {
        waveform::fail "$path: not an ngspice log (no 'Circuit:' line)"
    }
    if {!$rows} {
        waveform::fail "$path: no finished analysis (no 'No. of Data Rows' line)"
    }
    set probed 0
    dict for {key value} $worst {
        if {[lindex $key 0] eq $probe} {
            set probed 1
            dict unset worst $key
        }
    }
    if {!$probed} {
        waveform::fail "$path: no warning from $probe, so the check was off (.param SWSOA=1 missing or overridden)"
    }

    set lines [list "soa_violations = [dict size $worst]"]
    foreach key [lsort [dict keys $worst]] {
        lassign $key device quantity
        lappend lines [format "  %s: %s reached %.4g V against %.4g V" $device $quantity \
            [dict get $worst $key] [dict get $limits $key]]
    }
    return $lines
}

waveform::main soa.tcl {soa $argv}
