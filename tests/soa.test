source [file join [file dirname [file normalize [info script]]] harness.tcl]
set tool [file join [file dirname $here] tools soa.tcl]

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
