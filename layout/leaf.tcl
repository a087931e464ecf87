proc fail {message} {
    global cell
    puts stderr "$cell: $message"
    exit 1
}

source layout/draw.tcl

# NETLIST READING
# Returns a dict with the subcircuit's ports and, in netlist order, one record
# per device: kind (n or p), pins (d g s b), w, l and nf.
proc read_leaf {path cell} {
    set ports ""
    set devices [dict create]
    set inside 0
    foreach line [spice_lines $path] {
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
            default { fail "$name: model $model is not drawn" }
        }
        foreach key {m mult} {
            set count [param $line $key]
            if {$count ne "" && $count != 1} { fail "$name: $key=$count is not drawn" }
        }
        set nf [param $line nf]
        dict set devices $name [dict create kind $kind pins [lrange $words 0 3] \
            w [param $line W] l [param $line L] nf [expr {$nf eq "" ? 1 : $nf}]]
    }
    if {$ports eq ""} { fail "no subcircuit $cell in $path" }
    return [dict create ports $ports devices $devices]
}

# LEAF
# The calling script sets cell, row_n, row_p and shielded before it sources this file.
set leaf [read_leaf build/xschem/$cell.spice $cell]
set ports [dict get $leaf ports]
set devices [dict get $leaf devices]

# GRID AND RULES
set track_width 0.3
set power_width 0.8
set track_space 0.3
set strap_width 0.23
set column_width 0.4
set column_pitch 0.9
set diff_space 0.3
set tap_width 0.5
set tap_height 1.0
set tap_space 0.45

proc width_of {net} {
    global track_width power_width
    return [expr {$net in {VDDA VSSA} ? $power_width : $track_width}]
}

# ROWS
# Each row item gets its x; a device item also gets the nets of its left
# diffusion, gate and right diffusion.
proc pack_row {names kind} {
    global devices diff_space tap_width tap_space cell
    set x 0.6
    set previous ""
    set items {}
    foreach name $names {
        if {$name eq "tap"} {
            set half [expr {$tap_width / 2.0}]
            set item [dict create tap 1 net [expr {$kind eq "n" ? "VSSA" : "VDDA"}]]
        } else {
            if {![dict exists $devices $name]} { fail "placement names $name, which the netlist lacks" }
            set device [dict get $devices $name]
            if {[dict get $device kind] ne $kind} { fail "$name is not in the $kind row" }
            if {[dict get $device nf] != 1} { fail "$name: nf [dict get $device nf] is not drawn" }
            lassign [dict get $device pins] drain gate source body
            set half [expr {[dict get $device l] / 2.0 + 0.29}]
            set item [dict create name $name w [dict get $device w] l [dict get $device l] \
                left $source gate $gate right $drain body $body]
        }
        if {$previous ne ""} {
            set x [expr {$x + ($previous eq "tap" || $name eq "tap" ? $tap_space : $diff_space)}]
        }
        set x [expr {$x + $half}]
        dict set item x $x
        lappend items $item
        set x [expr {$x + $half}]
        set previous [expr {$name eq "tap" ? "tap" : "mos"}]
    }
    return [list $items $x]
}

lassign [pack_row $row_n n] items_n width_n
lassign [pack_row $row_p p] items_p width_p
set placed [concat $row_n $row_p]
dict for {name device} $devices {
    if {$name ni $placed} { fail "$name has no place in a row" }
}
set width [expr {max($width_n, $width_p) + 0.6}]

# CHANNELS
# c1 holds the n row's diffusions, c2 its gates, c3 the p row's diffusions and c4 its gates.
proc channel_nets {items diff_channel gate_channel} {
    global channel_of
    foreach item $items {
        if {[dict exists $item tap]} {
            lappend channel_of([dict get $item net]) $diff_channel
            continue
        }
        lappend channel_of([dict get $item left]) $diff_channel
        lappend channel_of([dict get $item right]) $diff_channel
        lappend channel_of([dict get $item gate]) $gate_channel
        if {[dict get $item body] ni {VDDA VSSA}} { fail "[dict get $item name]: body is not a supply" }
    }
}
channel_nets $items_n c1 c2
channel_nets $items_p c3 c4
if {$shielded ne ""} {
    lappend channel_of(VSSA) c2
    lappend channel_of(VDDA) c4
}
foreach net [array names channel_of] { set channel_of($net) [lsort -unique $channel_of($net)] }
foreach port $ports {
    if {![info exists channel_of($port)]} { fail "port $port reaches no device" }
}

# Shielded lines take the bottom of each channel with a supply track above them,
# so no gate line that switches runs beside them.
proc stack_channel {channel y} {
    global channel_of track_y track_space shielded
    set nets {}
    set groups [expr {$shielded eq "" ? {{}} : [list $shielded {VSSA VDDA} {}]}]
    foreach group $groups {
        foreach net [lsort [array names channel_of]] {
            if {$channel ni $channel_of($net) || $net in $nets} continue
            if {$group eq "" || $net in $group} { lappend nets $net }
        }
    }
    foreach net $nets {
        set half [expr {[width_of $net] / 2.0}]
        set track_y($channel,$net) [expr {$y + $half}]
        set y [expr {$y + 2 * $half + $track_space}]
    }
    return $y
}

set max_w_n 0
foreach item $items_n { if {[dict exists $item w]} { set max_w_n [expr {max($max_w_n, [dict get $item w])}] } }
set max_w_p 0
foreach item $items_p { if {[dict exists $item w]} { set max_w_p [expr {max($max_w_p, [dict get $item w])}] } }

set y [stack_channel c1 0.5]
set row_n_top [expr {$y + 0.9 + $max_w_n}]
set y [stack_channel c2 [expr {$row_n_top + 0.9}]]
set y [stack_channel c3 [expr {$y + 0.6}]]
set row_p_top [expr {$y + 1.2 + $max_w_p}]
set y [stack_channel c4 [expr {$row_p_top + 1.0}]]
set height [expr {$y + 0.2}]

# Links on metal3 join a net's channels, each column near the middle of its terminals.
proc terminal_x {net} {
    global items_n items_p
    set xs {}
    foreach item [concat $items_n $items_p] {
        if {[dict exists $item tap]} continue
        set offset [expr {[dict get $item l] / 2.0 + 0.145}]
        if {[dict get $item left] eq $net} { lappend xs [expr {[dict get $item x] - $offset}] }
        if {[dict get $item right] eq $net} { lappend xs [expr {[dict get $item x] + $offset}] }
        if {[dict get $item gate] eq $net} { lappend xs [dict get $item x] }
    }
    if {[llength $xs] == 0} { return 1.0 }
    return [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
}

set taken {}
foreach net [lsort [array names channel_of]] {
    if {[llength $channel_of($net)] < 2} continue
    set target [terminal_x $net]
    for {set step 0} {$step < 2000} {incr step} {
        set x [expr {round(($target + ($step % 2 ? -1 : 1) * ($step / 2) * 0.05) * 200.0) / 200.0}]
        if {$x < 0.6 || $x > $width - 0.6} continue
        set free 1
        foreach other $taken { if {abs($x - $other) < $column_pitch} { set free 0; break } }
        if {$free} break
    }
    if {!$free} { fail "no room for the $net column" }
    set link_x($net) $x
    lappend taken $x
}

# DRAWING
# Magic would reload a cell of the same name from an earlier run, so each
# leaf keeps its cells in a folder of its own.
file mkdir build/layout/$cell
cd build/layout/$cell
foreach stale [glob -nocomplain *.mag *.ext] { file delete $stale }
load $cell
drc off

# The generators draw around the edit cell's origin, so each size is a subcell.
proc device_draw {kind x y w l} {
    global cell
    set name ${cell}_${kind}_w[string map {. p} $w]_l[string map {. p} $l]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        load $name
        set generator [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8} $kind]
        set parameters [sky130::${generator}_defaults]
        foreach {key value} [list w $w l $l nf 1 guard 0 topc 1 botc 0] { dict set parameters $key $value }
        sky130::${generator}_draw $parameters
        save $name
        load $cell
    }
    box [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0 parent [um $x] [um $y]
}

proc strap {x y_from channel net} {
    global track_y strap_width
    set y_to $track_y($channel,$net)
    set half [expr {$strap_width / 2.0}]
    rect m1 [expr {$x - $half}] [expr {min($y_from, $y_to)}] [expr {$x + $half}] [expr {max($y_from, $y_to)}]
    via1_at $x $y_to
}

proc tap_draw {kind x y_top net channel} {
    global tap_width tap_height
    set half [expr {$tap_width / 2.0}]
    set y_bottom [expr {$y_top - $tap_height}]
    rect [expr {$kind eq "n" ? "psd" : "nsd"}] [expr {$x - $half}] $y_bottom [expr {$x + $half}] $y_top
    rect [expr {$kind eq "n" ? "psc" : "nsc"}] [expr {$x - 0.085}] [expr {$y_bottom + 0.13}] \
        [expr {$x + 0.085}] [expr {$y_top - 0.13}]
    rect li [expr {$x - 0.085}] [expr {$y_bottom + 0.05}] [expr {$x + 0.085}] [expr {$y_top - 0.05}]
    set y_mid [expr {($y_top + $y_bottom) / 2.0}]
    rect mcon [expr {$x - 0.085}] [expr {$y_mid - 0.085}] [expr {$x + 0.085}] [expr {$y_mid + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y_mid - 0.145}] [expr {$x + 0.115}] [expr {$y_mid + 0.145}]
    strap $x $y_mid $channel $net
}

# The top of each diffusion is on the row line; the generator centres the device
# with its diffusion shifted down by the gate contact.
proc row_draw {items kind row_top diff_channel gate_channel} {
    set shift [expr {$kind eq "n" ? 0.155 : 0.18}]
    foreach item $items {
        set x [dict get $item x]
        if {[dict exists $item tap]} {
            tap_draw $kind $x $row_top [dict get $item net] $diff_channel
            continue
        }
        set w [dict get $item w]
        set l [dict get $item l]
        set y [expr {$row_top - $w / 2.0 + $shift}]
        device_draw $kind $x $y $w $l
        set offset [expr {$l / 2.0 + 0.145}]
        strap [expr {$x - $offset}] $y $diff_channel [dict get $item left]
        strap [expr {$x + $offset}] $y $diff_channel [dict get $item right]
        strap $x [expr {$y + $w / 2.0 + 0.13}] $gate_channel [dict get $item gate]
    }
}

row_draw $items_n n $row_n_top c1 c2
row_draw $items_p p $row_p_top c3 c4
rect nwell 0.1 [expr {$row_p_top - $max_w_p - 0.8}] [expr {$width_p + 0.5}] [expr {$row_p_top + 0.8}]

foreach key [array names track_y] {
    set half [expr {[width_of [lindex [split $key ,] 1]] / 2.0}]
    rect m2 0 [expr {$track_y($key) - $half}] $width [expr {$track_y($key) + $half}]
}

foreach net [array names link_x] {
    set ys {}
    foreach channel $channel_of($net) {
        lappend ys $track_y($channel,$net)
        via2_at $link_x($net) $track_y($channel,$net)
    }
    set half [expr {$column_width / 2.0}]
    rect m3 [expr {$link_x($net) - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$link_x($net) + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# PORTS
# Each port is labelled at the right end of its lowest track, where the core connects.
set order 1
foreach port $ports {
    set y $track_y([lindex $channel_of($port) 0],$port)
    set half [expr {[width_of $port] / 2.0}]
    box [um [expr {$width - 0.3}]] [um [expr {$y - $half}]] [um $width] [um [expr {$y + $half}]]
    label $port c metal2
    port make $order
    port use [expr {$port eq "VDDA" ? "power" : ($port eq "VSSA" ? "ground" : "signal")}]
    incr order
}

# CHECKS AND OUTPUT
select top cell
drc on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "$cell: [format %.2f $width] x [format %.2f $height] um, DRC errors $errors"
if {$errors > 0} {
    foreach {rule boxes} [drc listall why] { puts "  [llength $boxes] x $rule: [lrange [lindex $boxes 0] 0 3]" }
}
save $cell
gds write ../$cell.gds
quit -noprompt
