set root [file dirname [file dirname [file normalize [info script]]]]
set flat [file join $root build gds ota_flat]
set png [file join $root doc ota_layout.png]
set width 600

# layers drawn bottom up, each in one colour
set colours {
    nwell {200 230 200}
    ndiff {60 160 60}  pdiff {170 120 40}  psd {120 200 120}  nsd {200 170 100}
    poly {200 40 40}
    metal1 {60 90 220}  metal2 {200 60 200}  metal3 {40 190 190}
    metal4 {130 130 40}  metal5 {110 60 160}  mimcap {60 60 60}  metal6 {150 150 150}
}

gds read [file join $root build gds ota.gds]
load ota
flatten -nolabels ota_flat
load ota_flat
save $flat

# rectangles of the saved cell, by layer
set in [open $flat.mag]
set layer ""
while {[gets $in line] >= 0} {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[lindex $line 0] eq "rect"} {lappend rects($layer) [lrange $line 1 4]}
}
close $in
file delete $flat.mag

set all {}
foreach layer [array names rects] {lappend all {*}$rects($layer)}
set x0 [tcl::mathfunc::min {*}[lmap r $all {lindex $r 0}]]
set y0 [tcl::mathfunc::min {*}[lmap r $all {lindex $r 1}]]
set x1 [tcl::mathfunc::max {*}[lmap r $all {lindex $r 2}]]
set y1 [tcl::mathfunc::max {*}[lmap r $all {lindex $r 3}]]
set scale [expr {double($width) / ($x1 - $x0)}]
set height [expr {int(ceil(($y1 - $y0) * $scale))}]

set blank [string repeat \xff\xff\xff $width]
for {set y 0} {$y < $height} {incr y} {set row($y) $blank}
foreach {layer rgb} $colours {
    if {![info exists rects($layer)]} continue
    set pixel [binary format ccc {*}$rgb]
    foreach r $rects($layer) {
        lassign $r a b c d
        set ca [expr {int(($a - $x0) * $scale)}]
        set cc [expr {max($ca, int(($c - $x0) * $scale) - 1)}]
        set rb [expr {$height - 1 - int(($d - $y0) * $scale)}]
        set rd [expr {max($rb, $height - 1 - int(($b - $y0) * $scale))}]
        set run [string repeat $pixel [expr {$cc - $ca + 1}]]
        for {set y [expr {max($rb, 0)}]} {$y <= min($rd, $height - 1)} {incr y} {
            set row($y) [string replace $row($y) [expr {3 * $ca}] [expr {3 * $cc + 2}] $run]
        }
    }
}

# PNG with Tcl's own zlib
proc chunk {type data} {
    set body $type$data
    binary format Ia*I [string length $data] $body [zlib crc32 $body]
}
set raw {}
for {set y 0} {$y < $height} {incr y} {append raw \x00 $row($y)}
set out [open $png wb]
puts -nonewline $out "\x89PNG\r\n\x1a\n"
puts -nonewline $out [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
puts -nonewline $out [chunk IDAT [zlib compress $raw 9]]
puts -nonewline $out [chunk IEND ""]
close $out
puts "wrote $png, $width x $height"
quit -noprompt
