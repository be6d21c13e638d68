source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval gds {
    # record type: name and the data type the format requires
    variable records {
        0x00 {HEADER 2} 0x01 {BGNLIB 2} 0x02 {LIBNAME 6} 0x03 {UNITS 5}
        0x04 {ENDLIB 0} 0x05 {BGNSTR 2} 0x06 {STRNAME 6} 0x07 {ENDSTR 0}
        0x08 {BOUNDARY 0} 0x09 {PATH 0} 0x0a {SREF 0} 0x0b {AREF 0}
        0x0c {TEXT 0} 0x0d {LAYER 2} 0x0e {DATATYPE 2} 0x0f {WIDTH 3}
        0x10 {XY 3} 0x11 {ENDEL 0} 0x12 {SNAME 6} 0x13 {COLROW 2}
        0x15 {NODE 0} 0x16 {TEXTTYPE 2} 0x17 {PRESENTATION 1}
        0x19 {STRING 6} 0x1a {STRANS 1} 0x1b {MAG 5} 0x1c {ANGLE 5}
        0x1f {REFLIBS 6} 0x20 {FONTS 6} 0x21 {PATHTYPE 2}
        0x22 {GENERATIONS 2} 0x23 {ATTRTABLE 6} 0x26 {ELFLAGS 1}
        0x2a {NODETYPE 2} 0x2b {PROPATTR 2} 0x2c {PROPVALUE 6} 0x2d {BOX 0}
        0x2e {BOXTYPE 2} 0x2f {PLEX 3} 0x30 {BGNEXTN 3} 0x31 {ENDEXTN 3}
        0x32 {TAPENUM 2} 0x33 {TAPECODE 2} 0x34 {STRCLASS 1} 0x36 {FORMAT 2}
        0x37 {MASK 6} 0x38 {ENDMASKS 0} 0x39 {LIBDIRSIZE 2} 0x3a {SRFNAME 6}
        0x3b {LIBSECUR 2}
    }
    variable library_extras {REFLIBS FONTS GENERATIONS ATTRTABLE FORMAT MASK
        ENDMASKS LIBDIRSIZE SRFNAME LIBSECUR TAPENUM TAPECODE}
    variable element_extras {ELFLAGS PLEX PROPATTR PROPVALUE TEXTTYPE
        PRESENTATION STRING NODETYPE}
    variable element_fields {
        BOUNDARY {LAYER DATATYPE XY}
        BOX {LAYER BOXTYPE XY}
        PATH {LAYER DATATYPE XY WIDTH PATHTYPE BGNEXTN ENDEXTN}
        SREF {SNAME STRANS MAG ANGLE XY}
        AREF {SNAME STRANS MAG ANGLE COLROW XY}
        TEXT {LAYER XY WIDTH PATHTYPE STRANS MAG ANGLE}
        NODE {LAYER XY}
    }
}

proc gds::fail {message} {
    throw RULES $message
}

# excess-64 base-16 real
proc gds::real8 {bytes} {
    binary scan $bytes Wu word
    set sign [expr {$word >> 63}]
    set exponent [expr {($word >> 56) & 0x7f}]
    set mantissa [expr {$word & 0xffffffffffffff}]
    set value [expr {$mantissa / 72057594037927936.0 * pow(16.0, $exponent - 64)}]
    return [expr {$sign ? -$value : $value}]
}

proc gds::decode {kind payload} {
    switch -- $kind {
        0 { return {} }
        1 { binary scan $payload Su* values; return $values }
        2 { binary scan $payload S* values; return $values }
        3 { binary scan $payload I* values; return $values }
        5 {
            set values {}
            for {set offset 0} {$offset < [string length $payload]} {incr offset 8} {
                lappend values [real8 [string range $payload $offset $offset+7]]
            }
            return $values
        }
        6 { return [string trimright $payload \0] }
    }
}

# records as {offset name values}, checked against the framing of the format
proc gds::records {path data} {
    variable records
    set size [string length $data]
    if {[binary scan $data Sucucu length type kind] != 3
            || $length != 6 || $type != 0 || $kind != 2} {
        fail "$path: not a GDSII file (no HEADER record at its start)"
    }
    set result {}
    set offset 0
    set ended 0
    while {$offset < $size} {
        if {$ended} {
            if {[string trim [string range $data $offset end] \0] ne ""} {
                fail "$path: data after ENDLIB at byte $offset"
            }
            break
        }
        if {$offset + 4 > $size} {
            fail "$path: truncated, record header at byte $offset is cut off"
        }
        binary scan $data @${offset}Sucucu length type kind
        if {$length < 4 || $length % 2} {
            fail "$path: garbled record at byte $offset (length $length)"
        }
        if {$offset + $length > $size} {
            fail "$path: truncated, record at byte $offset needs $length bytes\
                and [expr {$size - $offset}] are left"
        }
        set code [format 0x%02x $type]
        if {![dict exists $records $code]} {
            fail "$path: unknown record type $code at byte $offset"
        }
        lassign [dict get $records $code] name expected
        if {$kind != $expected} {
            fail "$path: garbled $name record at byte $offset (data type $kind)"
        }
        set payload [string range $data $offset+4 [expr {$offset + $length - 1}]]
        if {($kind == 2 || $kind == 1) && [string length $payload] % 2
                || $kind == 3 && [string length $payload] % 4
                || $kind == 5 && [string length $payload] % 8} {
            fail "$path: garbled $name record at byte $offset (length $length)"
        }
        lappend result [list $offset $name [decode $kind $payload]]
        if {$name eq "ENDLIB"} {
            set ended 1
        }
        incr offset $length
    }
    if {!$ended} {
        fail "$path: truncated, no ENDLIB"
    }
    return $result
}

# shapes and references of each structure, as dicts of their fields
proc gds::load {path} {
    variable library_extras
    variable element_extras
    variable element_fields
    set data [waveform::read_file $path rb]
    if {[string length $data] == 0} {
        fail "$path: empty file"
    }

    set nanometres ""
    set shapes {}
    set references {}
    set cell ""
    set element ""
    foreach record [records $path $data] {
        lassign $record offset name values
        set where "$path: $name record at byte $offset"
        if {$element ne ""} {
            if {$name eq "ENDEL"} {
                if {![dict exists $fields XY]} {
                    fail "$path: $element element ending at byte $offset has no XY"
                }
                if {$element in {SREF AREF}} {
                    if {![dict exists $fields SNAME]} {
                        fail "$path: $element element ending at byte $offset has no SNAME"
                    }
                    dict set fields kind $element
                    dict set fields offset $offset
                    dict lappend references $cell $fields
                } elseif {$element in {BOUNDARY BOX PATH}} {
                    if {![dict exists $fields LAYER]
                            || !([dict exists $fields DATATYPE] || [dict exists $fields BOXTYPE])} {
                        fail "$path: $element element ending at byte $offset has no LAYER or DATATYPE"
                    }
                    dict set fields kind $element
                    dict set fields offset $offset
                    dict lappend shapes $cell $fields
                }
                set element ""
            } elseif {$name in [dict get $element_fields $element]} {
                if {$name eq "XY" && [llength $values] % 2} {
                    fail "$where: odd number of coordinates"
                }
                dict set fields $name $values
            } elseif {$name ni $element_extras} {
                fail "$where: unexpected in a $element element"
            }
            continue
        }
        switch -- $name {
            HEADER - BGNLIB - LIBNAME - ENDLIB {}
            UNITS {
                if {[llength $values] != 2 || [lindex $values 1] <= 0} {
                    fail "$where: garbled units"
                }
                set nanometres [expr {[lindex $values 1] / 1e-9}]
                if {$nanometres < 0.999999 || abs($nanometres - round($nanometres)) > 1e-6} {
                    fail "$where: database unit [lindex $values 1] m is not a whole number of nm"
                }
                set nanometres [expr {round($nanometres)}]
            }
            BGNSTR {
                if {$cell ne ""} {
                    fail "$where: BGNSTR inside structure $cell"
                }
                set cell "\0"
            }
            STRNAME {
                if {$cell ne "\0"} {
                    fail "$where: STRNAME outside BGNSTR"
                }
                if {[dict exists $shapes $values]} {
                    fail "$where: structure $values is defined twice"
                }
                set cell $values
                dict set shapes $cell {}
                dict set references $cell {}
            }
            ENDSTR {
                if {$cell eq "" || $cell eq "\0"} {
                    fail "$where: ENDSTR outside a structure"
                }
                set cell ""
            }
            BOUNDARY - BOX - PATH - SREF - AREF - TEXT - NODE {
                if {$cell eq "" || $cell eq "\0"} {
                    fail "$where: element outside a structure"
                }
                set element $name
                set fields {}
            }
            STRCLASS {}
            default {
                if {$name ni $library_extras} {
                    fail "$where: unexpected outside an element"
                }
            }
        }
    }
    if {$nanometres eq ""} {
        fail "$path: no UNITS record"
    }
    if {$cell ne ""} {
        fail "$path: truncated, structure $cell has no ENDSTR"
    }
    if {[dict size $shapes] == 0} {
        fail "$path: no structures"
    }
    return [dict create path $path nanometres $nanometres shapes $shapes \
        references $references]
}

# rectilinear polygon to rectangles, even-odd, in vertical strips
proc gds::polygon_rects {points what} {
    set count [expr {[llength $points] / 2}]
    if {[lindex $points 0] == [lindex $points end-1]
            && [lindex $points 1] == [lindex $points end]} {
        incr count -1
    }
    if {$count < 4} {
        fail "$what has $count vertices"
    }
    set horizontals {}
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        set xa [lindex $points [expr {2 * $i}]]
        set ya [lindex $points [expr {2 * $i + 1}]]
        set xb [lindex $points [expr {2 * $j}]]
        set yb [lindex $points [expr {2 * $j + 1}]]
        if {$xa != $xb && $ya != $yb} {
            fail "$what is not Manhattan (edge from $xa,$ya to $xb,$yb)"
        }
        if {$ya == $yb && $xa != $xb} {
            lappend horizontals [list [expr {min($xa, $xb)}] [expr {max($xa, $xb)}] $ya]
        }
        lappend xs $xa
    }
    set xs [lsort -integer -unique $xs]

    # plain rectangle
    if {$count == 4 && [llength $xs] == 2} {
        set ys [lsort -integer -unique [list [lindex $points 1] [lindex $points 3] \
            [lindex $points 5] [lindex $points 7]]]
        if {[llength $ys] == 2} {
            return [list [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]]
        }
    }

    set rects {}
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        set left [lindex $xs $k]
        set right [lindex $xs $k+1]
        set ys {}
        foreach edge $horizontals {
            lassign $edge xa xb y
            if {$xa <= $left && $xb >= $right} {
                lappend ys $y
            }
        }
        set ys [lsort -integer $ys]
        foreach {bottom top} $ys {
            if {$top > $bottom} {
                lappend rects [list $left $bottom $right $top]
            }
        }
    }
    return $rects
}

# manhattan path to rectangles, each segment carried half a width past an
# inner vertex so that the corners are filled
proc gds::path_rects {fields points what} {
    set width [expr {[dict exists $fields WIDTH] ? [lindex [dict get $fields WIDTH] 0] : 0}]
    set type [expr {[dict exists $fields PATHTYPE] ? [lindex [dict get $fields PATHTYPE] 0] : 0}]
    if {$width < 0} {
        fail "$what has an absolute width, which is not handled"
    }
    if {$width == 0} {
        return {}
    }
    set half [expr {$width / 2.0}]
    switch -- $type {
        0 { set begin 0; set end 0 }
        2 { set begin $half; set end $half }
        4 {
            set begin [expr {[dict exists $fields BGNEXTN] ? [lindex [dict get $fields BGNEXTN] 0] : 0}]
            set end [expr {[dict exists $fields ENDEXTN] ? [lindex [dict get $fields ENDEXTN] 0] : 0}]
        }
        default { fail "$what has path type $type, which is not Manhattan" }
    }
    set count [expr {[llength $points] / 2}]
    set rects {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] xa ya xb yb
        if {$xa != $xb && $ya != $yb} {
            fail "$what is not Manhattan (segment from $xa,$ya to $xb,$yb)"
        }
        if {$xa == $xb && $ya == $yb} {
            continue
        }
        set back [expr {$i == 0 ? $begin : $half}]
        set ahead [expr {$i == $count - 2 ? $end : $half}]
        if {$ya == $yb} {
            set direction [expr {$xb > $xa ? 1 : -1}]
            set x0 [expr {$xa - $direction * $back}]
            set x1 [expr {$xb + $direction * $ahead}]
            lappend rects [list [expr {round(min($x0, $x1))}] [expr {round($ya - $half)}] \
                [expr {round(max($x0, $x1))}] [expr {round($ya + $half)}]]
        } else {
            set direction [expr {$yb > $ya ? 1 : -1}]
            set y0 [expr {$ya - $direction * $back}]
            set y1 [expr {$yb + $direction * $ahead}]
            lappend rects [list [expr {round($xa - $half)}] [expr {round(min($y0, $y1))}] \
                [expr {round($xa + $half)}] [expr {round(max($y0, $y1))}]]
        }
    }
    return $rects
}

# {mirror quarter magnification dx dy}, applied as mirror about x, then
# rotation, then scaling, then the shift
proc gds::apply {transform rects} {
    lassign $transform mirror quarter magnification dx dy
    set result {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$mirror} {
            lassign [list [expr {-$y1}] [expr {-$y0}]] y0 y1
        }
        switch -- $quarter {
            0 { set box [list $x0 $y0 $x1 $y1] }
            1 { set box [list [expr {-$y1}] $x0 [expr {-$y0}] $x1] }
            2 { set box [list [expr {-$x1}] [expr {-$y1}] [expr {-$x0}] [expr {-$y0}]] }
            3 { set box [list $y0 [expr {-$x1}] $y1 [expr {-$x0}]] }
        }
        lassign $box x0 y0 x1 y1
        if {$magnification != 1} {
            lappend result [list [expr {round($x0 * $magnification + $dx)}] \
                [expr {round($y0 * $magnification + $dy)}] \
                [expr {round($x1 * $magnification + $dx)}] \
                [expr {round($y1 * $magnification + $dy)}]]
        } else {
            lappend result [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
                [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        }
    }
    return $result
}

# rectangles of the wanted layers in the coordinates of cell, in nm
proc gds::flatten {library cell wanted {stack {}}} {
    variable flat
    if {[info exists flat($cell)]} {
        return $flat($cell)
    }
    set path [dict get $library path]
    set scale [dict get $library nanometres]
    if {$cell in $stack} {
        fail "$path: structure $cell contains itself"
    }
    set layers {}
    foreach shape [dict get $library shapes $cell] {
        set datatype [expr {[dict exists $shape DATATYPE]
            ? [dict get $shape DATATYPE] : [dict get $shape BOXTYPE]}]
        set layer [dict get $shape LAYER]/$datatype
        if {$layer ni $wanted} {
            continue
        }
        set points {}
        foreach value [dict get $shape XY] {
            lappend points [expr {$value * $scale}]
        }
        set what "$path: [dict get $shape kind] on $layer in structure $cell\
            (ending at byte [dict get $shape offset])"
        if {[dict get $shape kind] eq "PATH"} {
            foreach field {WIDTH BGNEXTN ENDEXTN} {
                if {[dict exists $shape $field]} {
                    dict set shape $field [expr {[dict get $shape $field] * $scale}]
                }
            }
            set rects [path_rects $shape $points $what]
        } else {
            set rects [polygon_rects $points $what]
        }
        dict lappend layers $layer {*}$rects
    }

    foreach reference [dict get $library references $cell] {
        set name [dict get $reference SNAME]
        set what "$path: [dict get $reference kind] of $name in structure $cell\
            (ending at byte [dict get $reference offset])"
        if {![dict exists $library shapes $name]} {
            fail "$what: no such structure"
        }
        set child [flatten $library $name $wanted [linsert $stack end $cell]]
        if {[dict size $child] == 0} {
            continue
        }

        set flags [expr {[dict exists $reference STRANS] ? [lindex [dict get $reference STRANS] 0] : 0}]
        if {$flags & 0x0006} {
            fail "$what: absolute magnification or angle is not handled"
        }
        set mirror [expr {($flags & 0x8000) != 0}]
        set magnification [expr {[dict exists $reference MAG] ? [lindex [dict get $reference MAG] 0] : 1.0}]
        set angle [expr {[dict exists $reference ANGLE] ? [lindex [dict get $reference ANGLE] 0] : 0.0}]
        set quarters [expr {$angle / 90.0}]
        if {abs($quarters - round($quarters)) > 1e-9} {
            fail "$what: rotation by $angle degrees is not Manhattan"
        }
        if {$magnification <= 0} {
            fail "$what: magnification $magnification"
        }
        if {$magnification == 1.0} {
            set magnification 1
        }
        set quarter [expr {round($quarters) % 4}]
        set xy {}
        foreach value [dict get $reference XY] {
            lappend xy [expr {$value * $scale}]
        }

        # array steps come from the points as written, in the parent's axes
        set origins {}
        if {[dict get $reference kind] eq "SREF"} {
            if {[llength $xy] != 2} {
                fail "$what: XY has [expr {[llength $xy] / 2}] points, expected 1"
            }
            lappend origins $xy
        } else {
            if {[llength $xy] != 6 || ![dict exists $reference COLROW]
                    || [llength [dict get $reference COLROW]] != 2} {
                fail "$what: needs COLROW and three points"
            }
            lassign [dict get $reference COLROW] columns rows
            if {$columns < 1 || $rows < 1} {
                fail "$what: $columns columns and $rows rows"
            }
            lassign $xy x0 y0 x1 y1 x2 y2
            for {set row 0} {$row < $rows} {incr row} {
                for {set column 0} {$column < $columns} {incr column} {
                    lappend origins [list \
                        [expr {round($x0 + $column * ($x1 - $x0) / double($columns) + $row * ($x2 - $x0) / double($rows))}] \
                        [expr {round($y0 + $column * ($y1 - $y0) / double($columns) + $row * ($y2 - $y0) / double($rows))}]]
                }
            }
        }
        foreach origin $origins {
            lassign $origin dx dy
            dict for {layer rects} $child {
                dict lappend layers $layer {*}[apply [list $mirror $quarter $magnification $dx $dy] $rects]
            }
        }
    }
    set flat($cell) $layers
    return $layers
}

proc gds::top {library} {
    set used {}
    dict for {name references} [dict get $library references] {
        foreach reference $references {
            dict set used [dict get $reference SNAME] 1
        }
    }
    set tops {}
    foreach name [dict keys [dict get $library shapes]] {
        if {![dict exists $used $name]} {
            lappend tops $name
        }
    }
    if {[llength $tops] != 1} {
        fail "[dict get $library path]: [llength $tops] top structures\
            ([join $tops {, }]), expected one"
    }
    return [lindex $tops 0]
}

# A region is a list of slabs {x0 x1 intervals}, in increasing x, where
# intervals is a flat sorted list y0 y1 y0 y1 of disjoint, non-touching
# spans. Neighbouring slabs that touch carry different intervals.
namespace eval region {}

proc region::append_slab {slabsVar x0 x1 intervals} {
    upvar 1 $slabsVar slabs
    if {[llength $intervals] == 0 || $x1 <= $x0} {
        return
    }
    if {[llength $slabs] > 0} {
        lassign [lindex $slabs end] last0 last1 last
        if {$last1 == $x0 && $last eq $intervals} {
            lset slabs end 1 $x1
            return
        }
    }
    lappend slabs [list $x0 $x1 $intervals]
}

# union of spans given as {y0 y1} pairs
proc region::merge_spans {spans} {
    set result {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span y0 y1
        if {[llength $result] > 0 && $y0 <= [lindex $result end]} {
            if {$y1 > [lindex $result end]} {
                lset result end $y1
            }
        } else {
            lappend result $y0 $y1
        }
    }
    return $result
}

proc region::from_rects {rects} {
    set starts {}
    set ends {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x0 >= $x1 || $y0 >= $y1} {
            continue
        }
        dict lappend starts $x0 [list $y0 $y1]
        dict lappend ends $x1 [list $y0 $y1]
    }
    set xs [lsort -integer -unique [concat [dict keys $starts] [dict keys $ends]]]
    set active {}
    set slabs {}
    set count [llength $xs]
    for {set k 0} {$k < $count - 1} {incr k} {
        set x [lindex $xs $k]
        if {[dict exists $ends $x]} {
            foreach span [dict get $ends $x] {
                dict incr active $span -1
                if {[dict get $active $span] == 0} {
                    dict unset active $span
                }
            }
        }
        if {[dict exists $starts $x]} {
            foreach span [dict get $starts $x] {
                dict incr active $span
            }
        }
        append_slab slabs $x [lindex $xs $k+1] [merge_spans [dict keys $active]]
    }
    return $slabs
}

proc region::rects {region} {
    set rects {}
    foreach slab $region {
        lassign $slab x0 x1 intervals
        foreach {y0 y1} $intervals {
            lappend rects [list $x0 $y0 $x1 $y1]
        }
    }
    return $rects
}

proc region::transpose {region} {
    set rects [lmap rect [rects $region] {
        lassign $rect x0 y0 x1 y1
        list $y0 $x0 $y1 $x1
    }]
    return [from_rects $rects]
}

# spans of a op b, with op one of and, or, not (a and not b)
proc region::span_op {a b op} {
    if {[llength $b] == 0} {
        if {$op eq "and"} {
            return {}
        }
        return $a
    }
    if {[llength $a] == 0} {
        if {$op eq "or"} {
            return $b
        }
        return {}
    }
    set points [lsort -integer -unique [concat $a $b]]
    set result {}
    set ia 0
    set ib 0
    set na [llength $a]
    set nb [llength $b]
    set count [llength $points]
    for {set k 0} {$k < $count - 1} {incr k} {
        set p [lindex $points $k]
        while {$ia < $na && [lindex $a $ia+1] <= $p} {
            incr ia 2
        }
        while {$ib < $nb && [lindex $b $ib+1] <= $p} {
            incr ib 2
        }
        set inside_a [expr {$ia < $na && [lindex $a $ia] <= $p}]
        set inside_b [expr {$ib < $nb && [lindex $b $ib] <= $p}]
        switch -- $op {
            and { set inside [expr {$inside_a && $inside_b}] }
            or { set inside [expr {$inside_a || $inside_b}] }
            not { set inside [expr {$inside_a && !$inside_b}] }
        }
        if {$inside} {
            set q [lindex $points $k+1]
            if {[llength $result] > 0 && [lindex $result end] == $p} {
                lset result end $q
            } else {
                lappend result $p $q
            }
        }
    }
    return $result
}

# elementary slabs of two regions on their common x breaks, as
# {x0 x1 intervals_a intervals_b}, wherever either is not empty
proc region::pairs {a b} {
    set xs {}
    foreach slab [concat $a $b] {
        lappend xs [lindex $slab 0] [lindex $slab 1]
    }
    set xs [lsort -integer -unique $xs]
    set result {}
    set ia 0
    set ib 0
    set na [llength $a]
    set nb [llength $b]
    set count [llength $xs]
    for {set k 0} {$k < $count - 1} {incr k} {
        set p [lindex $xs $k]
        while {$ia < $na && [lindex $a $ia 1] <= $p} {
            incr ia
        }
        while {$ib < $nb && [lindex $b $ib 1] <= $p} {
            incr ib
        }
        set spans_a [expr {$ia < $na && [lindex $a $ia 0] <= $p ? [lindex $a $ia 2] : {}}]
        set spans_b [expr {$ib < $nb && [lindex $b $ib 0] <= $p ? [lindex $b $ib 2] : {}}]
        if {[llength $spans_a] || [llength $spans_b]} {
            lappend result [list $p [lindex $xs $k+1] $spans_a $spans_b]
        }
    }
    return $result
}

proc region::boolean {a b op} {
    set slabs {}
    foreach pair [pairs $a $b] {
        lassign $pair x0 x1 spans_a spans_b
        append_slab slabs $x0 $x1 [span_op $spans_a $spans_b $op]
    }
    return $slabs
}

proc region::union {args} {
    set result {}
    foreach region $args {
        set result [boolean $result $region or]
    }
    return $result
}

# grow (positive) or shrink (negative) every span by distance in y
proc region::size_y {region distance} {
    set slabs {}
    foreach slab $region {
        lassign $slab x0 x1 intervals
        set spans {}
        foreach {y0 y1} $intervals {
            set y0 [expr {$y0 - $distance}]
            set y1 [expr {$y1 + $distance}]
            if {$y1 > $y0} {
                lappend spans [list $y0 $y1]
            }
        }
        append_slab slabs $x0 $x1 [merge_spans $spans]
    }
    return $slabs
}

# sizing by a square, as KLayout sizes Manhattan shapes: y, then x
proc region::size {region distance} {
    return [transpose [size_y [transpose [size_y $region $distance]] $distance]]
}

# parts of a region that a square of side width fits in, with width
# exactly equal to a line's own width removing it
proc region::wide {region width} {
    set half [expr {$width / 2}]
    return [size [size $region [expr {-$half}]] $half]
}

# strips of a region, grouped into pieces that touch along an edge
proc region::components {region} {
    set strips {}
    set first {}
    foreach slab $region {
        lassign $slab x0 x1 intervals
        lappend first [llength $strips]
        foreach {y0 y1} $intervals {
            lappend strips [list $x0 $y0 $x1 $y1]
        }
    }
    set parent {}
    for {set i 0} {$i < [llength $strips]} {incr i} {
        lappend parent $i
    }
    for {set k 0} {$k < [llength $region] - 1} {incr k} {
        lassign [lindex $region $k] left0 left1 left_spans
        lassign [lindex $region $k+1] right0 right1 right_spans
        if {$left1 != $right0} {
            continue
        }
        set i [lindex $first $k]
        set j [lindex $first $k+1]
        set i_end [expr {$i + [llength $left_spans] / 2}]
        set j_end [expr {$j + [llength $right_spans] / 2}]
        while {$i < $i_end && $j < $j_end} {
            set a0 [lindex $strips $i 1]
            set a1 [lindex $strips $i 3]
            set b0 [lindex $strips $j 1]
            set b1 [lindex $strips $j 3]
            if {max($a0, $b0) < min($a1, $b1)} {
                set root_i [find parent $i]
                set root_j [find parent $j]
                if {$root_i != $root_j} {
                    lset parent $root_i $root_j
                }
            }
            if {$a1 < $b1} {
                incr i
            } else {
                incr j
            }
        }
    }
    set groups {}
    for {set i 0} {$i < [llength $strips]} {incr i} {
        dict lappend groups [find parent $i] [lindex $strips $i]
    }
    return [dict values $groups]
}

proc region::find {parentVar i} {
    upvar 1 $parentVar parent
    while {[lindex $parent $i] != $i} {
        set next [lindex $parent $i]
        lset parent $i [lindex $parent $next]
        set i $next
    }
    return $i
}

proc region::empty {region} {
    return [expr {[llength $region] == 0}]
}

# LU.b
namespace eval latchup {
    variable cell 5000
}

proc latchup::index {ties} {
    variable cell
    variable grid
    variable rects
    variable extent
    array unset grid
    set rects $ties
    set extent {}
    set i 0
    foreach rect $ties {
        lassign $rect x0 y0 x1 y1
        for {set gx [expr {$x0 / $cell}]} {$gx <= ($x1 - 1) / $cell} {incr gx} {
            for {set gy [expr {$y0 / $cell}]} {$gy <= ($y1 - 1) / $cell} {incr gy} {
                lappend grid($gx,$gy) $i
            }
        }
        if {[llength $extent] == 0} {
            set extent [list [expr {$x0 / $cell}] [expr {$y0 / $cell}] \
                [expr {($x1 - 1) / $cell}] [expr {($y1 - 1) / $cell}]]
        } else {
            lassign $extent gx0 gy0 gx1 gy1
            set extent [list [expr {min($gx0, $x0 / $cell)}] [expr {min($gy0, $y0 / $cell)}] \
                [expr {max($gx1, ($x1 - 1) / $cell)}] [expr {max($gy1, ($y1 - 1) / $cell)}]]
        }
        incr i
    }
}

# distance from a point to the nearest tie, searched ring by ring
proc latchup::nearest {x y} {
    variable cell
    variable grid
    variable rects
    variable extent
    if {[llength $extent] == 0} {
        return Inf
    }
    lassign $extent gx0 gy0 gx1 gy1
    set cx [expr {int(floor($x / double($cell)))}]
    set cy [expr {int(floor($y / double($cell)))}]
    set reach [expr {max(abs($cx - $gx0), abs($cx - $gx1), abs($cy - $gy0), abs($cy - $gy1))}]
    set best Inf
    for {set ring 0} {$ring <= $reach} {incr ring} {
        set low [expr {max($cy - $ring, $gy0)}]
        set high [expr {min($cy + $ring, $gy1)}]
        for {set gx [expr {max($cx - $ring, $gx0)}]} {$gx <= min($cx + $ring, $gx1)} {incr gx} {
            if {abs($gx - $cx) == $ring} {
                set column {}
                for {set gy $low} {$gy <= $high} {incr gy} {
                    lappend column $gy
                }
            } else {
                set column [list [expr {$cy - $ring}] [expr {$cy + $ring}]]
            }
            foreach gy $column {
                if {![info exists grid($gx,$gy)]} {
                    continue
                }
                foreach i $grid($gx,$gy) {
                    lassign [lindex $rects $i] x0 y0 x1 y1
                    set distance [expr {hypot(max($x0 - $x, 0, $x - $x1), max($y0 - $y, 0, $y - $y1))}]
                    if {$distance < $best} {
                        set best $distance
                    }
                }
            }
        }
        if {$best <= $ring * $cell} {
            break
        }
    }
    return $best
}

# least over the ties of the largest distance from the box to that tie,
# which bounds the nearest-tie distance of every point in the box
proc latchup::bound {x0 y0 x1 y1} {
    variable cell
    variable grid
    variable rects
    variable extent
    set best [expr {[nearest [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
        + hypot($x1 - $x0, $y1 - $y0) / 2.0}]
    if {$best == Inf} {
        return Inf
    }
    lassign $extent left bottom right top
    set gx0 [expr {max($left, int(floor(($x0 - $best) / $cell)))}]
    set gx1 [expr {min($right, int(floor(($x1 + $best) / $cell)))}]
    set gy0 [expr {max($bottom, int(floor(($y0 - $best) / $cell)))}]
    set gy1 [expr {min($top, int(floor(($y1 + $best) / $cell)))}]
    for {set gx $gx0} {$gx <= $gx1} {incr gx} {
        for {set gy $gy0} {$gy <= $gy1} {incr gy} {
            if {![info exists grid($gx,$gy)]} {
                continue
            }
            foreach i $grid($gx,$gy) {
                lassign [lindex $rects $i] tx0 ty0 tx1 ty1
                set dx [expr {max($tx0 - $x0, 0, $x0 - $tx1, $tx0 - $x1, $x1 - $tx1)}]
                set dy [expr {max($ty0 - $y0, 0, $y0 - $ty1, $ty0 - $y1, $y1 - $ty1)}]
                set distance [expr {hypot($dx, $dy)}]
                if {$distance < $best} {
                    set best $distance
                }
            }
        }
    }
    return $best
}

# largest nearest-tie distance over the strips, by branch and bound: a box
# is split across whichever axis lowers the bounds of its halves more (the
# longer side when neither does), so a ridge of equal distance along x or y
# costs a few boxes instead of one per nanometre
proc latchup::farthest {strips floor limit budgetVar} {
    upvar 1 $budgetVar budget
    set tolerance 1.0
    set worst -1.0
    set place {}
    set boxes {}
    foreach strip $strips {
        lassign $strip x0 y0 x1 y1
        foreach {x y} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
            set distance [nearest $x $y]
            if {$distance > $worst} {
                set worst $distance
                set place [list $x $y]
            }
        }
        if {$worst == Inf} {
            return [list $worst $place]
        }
        lappend boxes [list $x0 $y0 $x1 $y1 [bound $x0 $y0 $x1 $y1]]
    }
    while {[llength $boxes] > 0} {
        if {[incr budget -1] < 0} {
            throw RULES "LU.b: the search for the farthest point did not\
                settle within its box budget"
        }
        set box [lindex $boxes end]
        set boxes [lreplace $boxes end end]
        lassign $box x0 y0 x1 y1 upper
        if {$upper <= $worst + $tolerance} {
            continue
        }
        if {$worst <= $limit && $upper <= $limit && $upper <= $floor + $tolerance} {
            continue
        }

        set xm [expr {($x0 + $x1) / 2.0}]
        set ym [expr {($y0 + $y1) / 2.0}]
        set vertical [list [list $x0 $y0 $xm $y1] [list $xm $y0 $x1 $y1]]
        set horizontal [list [list $x0 $y0 $x1 $ym] [list $x0 $ym $x1 $y1]]
        set scored {}
        foreach halves [list $vertical $horizontal] {
            set bounds {}
            foreach half $halves {
                lappend bounds [bound {*}$half]
            }
            lappend scored [list [tcl::mathfunc::max {*}$bounds] \
                [tcl::mathfunc::min {*}$bounds] $halves $bounds]
        }
        lassign $scored by_x by_y
        if {abs([lindex $by_x 0] - [lindex $by_y 0]) > 1e-6} {
            set choice [lindex [lsort -real -index 0 $scored] 0]
        } elseif {abs([lindex $by_x 1] - [lindex $by_y 1]) > 1e-6} {
            set choice [lindex [lsort -real -index 1 $scored] 0]
        } elseif {$x1 - $x0 >= $y1 - $y0} {
            set choice $by_x
        } else {
            set choice $by_y
        }
        foreach half [lindex $choice 2] upper [lindex $choice 3] {
            lassign $half hx0 hy0 hx1 hy1
            foreach {x y} [list [expr {($hx0 + $hx1) / 2.0}] [expr {($hy0 + $hy1) / 2.0}] \
                    $hx0 $hy0 $hx1 $hy0 $hx0 $hy1 $hx1 $hy1] {
                set distance [nearest $x $y]
                if {$distance > $worst} {
                    set worst $distance
                    set place [list $x $y]
                }
            }
            lappend boxes [list {*}$half $upper]
        }
    }
    return [list $worst $place]
}

proc latchup::check {layers limit} {
    foreach name {activ psd nsd_block nwell pwell_block cont metal1} {
        set $name [region::from_rects [dict get $layers $name]]
    }

    # The kit's derivations: pwell is everything outside NWell and
    # PWell:block, N+ is Activ without pSD or nSD:block. The 1 nm ring that
    # the deck also cuts from pwell inside the edge of DigiSub is left out.
    set outside [region::union $nwell $pwell_block]
    set nplus [region::boolean [region::boolean $activ [region::union $psd $nsd_block] not] $outside not]
    set ptap [region::boolean [region::boolean $activ $psd and] $outside not]

    # A P+ area counts as a tie only where a Cont under Metal1 lands on it.
    # The kit's deck takes every P+ area in pwell, contacted or not.
    set contacted [region::boolean [region::boolean $cont $metal1 and] $ptap and]
    set landed {}
    foreach rect [region::rects $contacted] {
        lassign $rect x0 y0 x1 y1
        lappend landed [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    }
    set ties {}
    set tie_count 0
    foreach piece [region::components $ptap] {
        set found 0
        foreach point $landed {
            lassign $point x y
            foreach strip $piece {
                lassign $strip x0 y0 x1 y1
                if {$x > $x0 && $x < $x1 && $y > $y0 && $y < $y1} {
                    set found 1
                    break
                }
            }
            if {$found} {
                break
            }
        }
        if {$found} {
            lappend ties {*}$piece
            incr tie_count
        }
    }
    index $ties

    # the kit's deck flags an N+ area only when all of it is beyond the
    # limit, this flags it when any point of it is
    set areas [region::components $nplus]
    set results {}
    set floor 0.0
    set budget 200000
    foreach piece $areas {
        lassign [farthest $piece $floor $limit budget] worst place
        lappend results [list $worst $place]
        set floor [expr {max($floor, $worst)}]
    }
    return [dict create areas [llength $areas] ties $tie_count results $results]
}

# spacing beside wide metal
namespace eval wide {}

# Gaps narrower than space between metal and the wide part of a line, in y,
# over a run longer than run. KLayout's sep(metal, wide) pairs an edge of
# metal with an edge of the wide part. Each side of a gap is taken as its
# own pair, and a gap that is wide on both sides over the same run counts
# once. Metal between the two edges shields them, as in KLayout.
proc wide::gaps_y {metal wide space run} {
    set found {}
    foreach pair [region::pairs $metal $wide] {
        lassign $pair x0 x1 spans wide_spans
        if {[llength $wide_spans] == 0} {
            continue
        }
        set tops {}
        set bottoms {}
        foreach {y0 y1} $wide_spans {
            dict set bottoms $y0 1
            dict set tops $y1 1
        }
        set count [llength $spans]
        for {set k 1} {$k < $count - 1} {incr k 2} {
            set below [lindex $spans $k]
            set above [lindex $spans $k+1]
            if {$above - $below >= $space} {
                continue
            }
            foreach side {below above} wide_edge [list [dict exists $tops $below] \
                    [dict exists $bottoms $above]] {
                if {$wide_edge} {
                    dict lappend found [list $below $above $side] [list $x0 $x1]
                }
            }
        }
    }

    set runs {}
    dict for {key ranges} $found {
        lassign $key below above
        set start ""
        foreach range [lsort -integer -index 0 $ranges] {
            lassign $range x0 x1
            if {$start ne "" && $x0 == $end} {
                set end $x1
                continue
            }
            if {$start ne "" && $end - $start > $run} {
                dict set runs [list $below $above $start $end] 1
            }
            set start $x0
            set end $x1
        }
        if {$start ne "" && $end - $start > $run} {
            dict set runs [list $below $above $start $end] 1
        }
    }
    return [dict keys $runs]
}

# violations as {x y space run} in nm, x and y at the middle of the gap
proc wide::check {metal wide space run} {
    set violations {}
    foreach gap [gaps_y $metal $wide $space $run] {
        lassign $gap below above start end
        lappend violations [list [expr {($start + $end) / 2.0}] [expr {($below + $above) / 2.0}] \
            [expr {$above - $below}] [expr {$end - $start}]]
    }
    foreach gap [gaps_y [region::transpose $metal] [region::transpose $wide] $space $run] {
        lassign $gap below above start end
        lappend violations [list [expr {($below + $above) / 2.0}] [expr {($start + $end) / 2.0}] \
            [expr {$above - $below}] [expr {$end - $start}]]
    }
    return [lsort -real -index 0 [lsort -real -index 1 $violations]]
}

# layer numbers from the kit's layer table, widths, spaces and runs in nm
set layers {
    activ 1/0 psd 14/0 nsd_block 7/21 nwell 31/0 pwell_block 46/21
    cont 6/0 metal1 8/0 metal2 10/0 metal3 30/0 metal4 50/0 metal5 67/0
    topmetal2 134/0 inductor 27/0
}
set metal_rules {
    Metal1 metal1 {{M1.e 300 220 1000} {M1.f 10000 600 10000}}
    Metal2 metal2 {{M2.e 390 240 1000} {M2.f 10000 600 10000}}
    Metal3 metal3 {{M3.e 390 240 1000} {M3.f 10000 600 10000}}
    Metal4 metal4 {{M4.e 390 240 1000} {M4.f 10000 600 10000}}
    Metal5 metal5 {{M5.e 390 240 1000} {M5.f 10000 600 10000}}
    TopMetal2 topmetal2 {{TM2.bR 5000 5000 50000}}
}
set latchup_limit 20000

proc um {nanometres} {
    return [format %.3f [expr {$nanometres / 1000.0}]]
}

proc rules {arguments} {
    global layers metal_rules latchup_limit
    if {[llength $arguments] != 1 || [string match -* [lindex $arguments 0]]} {
        throw RULES "usage: rules.tcl FILE.gds"
    }
    set library [gds::load [lindex $arguments 0]]
    set flat [gds::flatten $library [gds::top $library] [dict values $layers]]
    set shapes {}
    dict for {name layer} $layers {
        dict set shapes $name [expr {[dict exists $flat $layer] ? [dict get $flat $layer] : {}}]
    }

    set lines {}
    set details {}
    set latchup [latchup::check $shapes $latchup_limit]
    set count 0
    set worst 0.0
    foreach result [dict get $latchup results] {
        lassign $result distance place
        set worst [expr {max($worst, $distance)}]
        if {$distance > $latchup_limit} {
            incr count
            if {$distance == Inf} {
                lappend details [format "violation = LU.b Activ x %s y %s um, no tie at all" \
                    [um [lindex $place 0]] [um [lindex $place 1]]]
            } else {
                lappend details [format "violation = LU.b Activ x %s y %s um, %s um from the nearest tie" \
                    [um [lindex $place 0]] [um [lindex $place 1]] [um $distance]]
            }
        }
    }
    lappend lines "lu_b_nplus_areas = [dict get $latchup areas]"
    lappend lines "lu_b_ties = [dict get $latchup ties]"
    lappend lines "lu_b_violations = $count"
    lappend lines [format "lu_b_worst_um = %.6g" [expr {$worst / 1000.0}]]

    set count 0
    foreach {layer name rules} $metal_rules {
        set metal [region::from_rects [dict get $shapes $name]]
        if {[region::empty $metal]} {
            continue
        }
        set sized $metal
        if {$name eq "topmetal2"} {
            set sized [region::boolean $metal [region::from_rects [dict get $shapes inductor]] not]
        }
        foreach rule $rules {
            lassign $rule rule_name width space run
            foreach violation [wide::check $metal [region::wide $sized $width] $space $run] {
                lassign $violation x y gap length
                incr count
                lappend details "violation = $rule_name $layer x [um $x] y [um $y] um,\
                    space [um $gap] um over [um $length] um"
            }
        }
    }
    lappend lines "wide_metal_violations = $count"
    return [concat $lines $details]
}

# every figure is computed before any is printed, so a failure leaves stdout
# empty
try {
    set output [rules $argv]
} trap RULES message {
    puts stderr "rules.tcl: $message"
    exit 1
} trap WAVEFORM message {
    puts stderr "rules.tcl: $message"
    exit 1
} on error message {
    puts stderr "rules.tcl: internal error: [string map {\n { }} $message]"
    exit 1
}
puts [join $output \n]
