package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]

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

# values of the named figures if the run printed exactly these lines, in
# %.6g, and nothing on stderr, else the whole run to show in the failure
proc figures {result names} {
    lassign $result status output errors
    set lines [split [string trimright $output \n] \n]
    if {$status != 0 || $errors ne "" || [llength $lines] != [llength $names]} {
        return $result
    }
    set values {}
    foreach line $lines name $names {
        if {![regexp {^(\S+) = (\S+)$} $line -> printed value]
                || $printed ne $name || ![string is double -strict $value]
                || $value ne [format %.6g $value]} {
            return $result
        }
        lappend values $value
    }
    return $values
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

