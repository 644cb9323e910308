# Magic LEF writer for one row cell

proc fail {message} {
    puts stderr "lef_write: $message"
    exit 1
}

# ports in order, each NAME:DIRECTION as the CDL reader gives them
proc read_ports {text} {
    set order {}
    set direction [dict create]
    foreach item $text {
        if {![regexp {^([^:]+):(input|output|inout)$} $item -> name kind]} {
            fail "bad port entry '$item'"
        }
        lappend order $name
        dict set direction $name [dict get {input input output output inout bidirectional} $kind]
    }
    if {[llength $order] == 0} { fail "no ports" }
    return [list $order $direction]
}

# check what Magic wrote
proc check_lef {path cell ports} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    if {![regexp "MACRO $cell\n" $text]} { fail "$path has no MACRO $cell" }
    foreach line {"CLASS CORE ;" "SITE CoreSite ;" "SYMMETRY X Y ;"} {
        if {[string first $line $text] < 0} { fail "$path lacks '$line'" }
    }
    if {![regexp {SIZE [0-9.]+ BY [0-9.]+ ;} $text]} { fail "$path has no SIZE" }
    set found [regexp -all -inline -line {^  PIN (\S+)$} $text]
    if {[llength $found] == 0} { fail "$path has no pins" }
    foreach name $ports {
        if {![regexp "\n  PIN $name\n(.*?)\n  END $name\n" $text -> body]} {
            fail "$path has no pin $name"
        }
        if {![regexp {RECT|POLYGON} $body]} { fail "pin $name in $path has no shape" }
    }
    foreach {name use} {VDD POWER VSS GROUND} {
        if {[lsearch -exact $ports $name] < 0} continue
        if {![regexp "\n  PIN $name\n\[^\n\]*\n    USE $use ;" $text]} {
            fail "pin $name in $path is not USE $use"
        }
    }
}

if {[catch {
    foreach name {CELL GDS PORTS LEF} {
        if {![info exists env(LEF_WRITE_$name)]} { fail "LEF_WRITE_$name is not set" }
    }
    set cell $env(LEF_WRITE_CELL)
    set lef $env(LEF_WRITE_LEF)
    lassign [read_ports $env(LEF_WRITE_PORTS)] order direction

    # read the GDS
    drc off
    gds read $env(LEF_WRITE_GDS)
    if {[cellname list exists $cell] eq "0"} { fail "no cell $cell in $env(LEF_WRITE_GDS)" }
    load $cell
    select top cell
    if {[catch {property FIXED_BBOX} bbox] || $bbox eq ""} { fail "$cell has no prBoundary" }

    # Ports are the labels that sit on pin shapes (8/2, 10/2).
    set labelled {}
    set first [port first]
    set last [port last]
    if {$first >= 0} {
        for {set index $first} {$index <= $last} {incr index} {
            if {[catch {port $index name} name] || $name eq ""} continue
            if {[lsearch -exact $labelled $name] < 0} { lappend labelled $name }
        }
    }
    if {[llength $labelled] == 0} { fail "$cell has no pin labels" }
    foreach name $labelled {
        if {[lsearch -exact $order $name] < 0} { fail "pin $name of the layout is not a port of the subcircuit" }
    }
    foreach name $order {
        if {[lsearch -exact $labelled $name] < 0} { fail "port $name has no pin label in the layout" }
    }

    # set direction, use and order from the subcircuit
    set index 1
    foreach name $order {
        port $name index $index
        port $name class [dict get $direction $name]
        switch -- $name {
            VDD { port $name use power; port $name shape abutment }
            VSS { port $name use ground; port $name shape abutment }
            default { port $name use signal }
        }
        incr index
    }

    # write the macro
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
    lef write $lef -pinonly
    check_lef $lef $cell $order
} problem]} {
    fail $problem
}
puts "lef_write: wrote $lef"
exit 0
