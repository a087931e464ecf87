# NETLIST READING
proc leaf_fail {cell message} {
    puts stderr "$cell: $message"
    exit 1
}

proc leaf_param {line key} {
    if {[regexp "(?:^|\\s)$key=(\[0-9.eE+-\]+)(?:\\s|$)" $line -> value]} { return $value }
    return ""
}

# Returns a dict with the subcircuit's ports and, in netlist order, one record
# per device: kind (n or p), pins (d g s b), w, l and nf.
proc read_leaf {path cell} {
    if {![file readable $path]} { leaf_fail $cell "can't read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text

    set ports ""
    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> names]} {
            set ports [regexp -all -inline {\S+} $names]
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {![regexp {^[Xx](\S+)\s+(.*)$} $line -> name rest]} continue

        set words [regexp -all -inline {\S+} $rest]
        set model [lindex $words 4]
        switch -- $model {
            sky130_fd_pr__nfet_01v8 { set kind n }
            sky130_fd_pr__pfet_01v8 { set kind p }
            default { leaf_fail $cell "$name: model $model is not drawn" }
        }
        foreach key {m mult} {
            set count [leaf_param $line $key]
            if {$count ne "" && $count != 1} { leaf_fail $cell "$name: $key=$count is not drawn" }
        }
        set nf [leaf_param $line nf]
        dict set devices $name [dict create kind $kind pins [lrange $words 0 3] \
            w [leaf_param $line W] l [leaf_param $line L] nf [expr {$nf eq "" ? 1 : $nf}]]
    }
    if {$ports eq ""} { leaf_fail $cell "no subcircuit $cell in $path" }
    return [dict create ports $ports devices $devices]
}
