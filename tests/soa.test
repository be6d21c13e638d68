package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set tool [file join [file dirname $here] tools soa.tcl]

# a SIGNOFF_DIR from the caller would move every relative FILE
unset -nocomplain env(SIGNOFF_DIR)

# exit status, stdout and stderr of one run of the tool
proc run {args} {
    global tool
    lassign [chan pipe] out_reader out_writer
    lassign [chan pipe] err_reader err_writer
    set status 0
    if {[catch {exec [info nameofexecutable] $tool {*}$args >@ $out_writer 2>@ $err_writer} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind eq "CHILDSTATUS"} {
            set status $code
        } else {
            set status "exec: $message"
        }
    }
    close $out_writer
    close $err_writer
    set output [read $out_reader]
    set errors [read $err_reader]
    close $out_reader
    close $err_reader
    return [list $status $output $errors]
}

proc log {name} {
    global cases
    return [run [file join $cases $name]]
}

# stdout of a clean run, else the whole run to show in the failure
proc report {result} {
    lassign $result status output errors
    if {$status == 0 && $errors eq ""} {
        return [string trimright $output \n]
    }
    return "not a clean run: $result"
}

# stderr of a clean failure: status 1, one line on stderr, empty stdout
proc failure {result} {
    lassign $result status output errors
    set lines [split [string trimright $errors \n] \n]
    if {$status == 1 && $output eq "" && [llength $lines] == 1} {
        return [lindex $lines 0]
    }
    return "not a clean failure: $result"
}

# known answers
test soa-1.1 {two devices over, one of them three times, and the probe} -body {
    report [log soa_two.log]
} -result [join {
    {soa_violations = 2}
    {  xdut.xsamp.xmboost_in: Vgs reached -1.62 V against 1.6 V}
    {  xdut.xsamp.xmnpass_inp: Vgb reached 1.64 V against 1.6 V}
} \n]

test soa-1.2 {only the probe's warnings} -body {
    report [log soa_clean.log]
} -result {soa_violations = 0}

test soa-1.3 {a relative FILE is read from SIGNOFF_DIR} -body {
    set env(SIGNOFF_DIR) $cases
    report [run soa_two.log]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -match glob -result {soa_violations = 2*}

# logs that cannot give a count
test soa-2.1 {missing file} -body {
    failure [log soa_missing.log]
} -match regexp -result {^soa\.tcl: \S*soa_missing\.log: no such file$}

test soa-2.2 {empty file} -body {
    failure [log soa_empty.log]
} -match regexp -result {^soa\.tcl: \S*soa_empty\.log: not an ngspice log}

test soa-2.3 {garbled file} -body {
    failure [log soa_garbled.log]
} -match regexp -result {^soa\.tcl: \S*soa_garbled\.log: line 2: unreadable warning}

test soa-2.4 {a log without the probe's warning was written with the check off} -body {
    failure [log soa_probe_off.log]
} -match regexp -result {^soa\.tcl: \S*soa_probe_off\.log: no warning from xsoa_probe}

test soa-2.5 {a log whose analysis did not finish} -body {
    failure [log soa_unfinished.log]
} -match regexp -result {^soa\.tcl: \S*soa_unfinished\.log: no finished analysis}

test soa-2.6 {a directory} -body {
    failure [run $cases]
} -match regexp -result {^soa\.tcl: \S*cases: not a regular file$}

test soa-2.7 {no FILE} -body {
    failure [run]
} -match regexp -result {^soa\.tcl: expected one FILE, found 0}

cleanupTests
