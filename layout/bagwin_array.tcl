set cells 8
set out_dir build/layout
set leaf_dir build/xschem

# GRID AND RULES
set track_width 0.3
set track_space 0.3
set wide_tracks {VSSA 0.8 VDDA 0.8}
set vcom_space 1.2  ;# keeps the supply rails off the winner loop's node
set vcom_width 0.4
set vcom_band 2.4  ;# empty band between c2 and c3 for the vcom strap
set strap_width 0.23
set column_width 0.4
set column_pitch 0.9
set diff_space 0.3
set tap_width 0.5
set tap_height 1.0
set tap_space 0.45
set well_margin 0.5

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc fail {message} {
    puts stderr "bagwin_array: $message"
    exit 1
}

# NETLIST READING
proc read_spice {path} {
    if {![file readable $path]} { fail "can't read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    return [split $text \n]
}

proc param {line key} {
    if {[regexp "(?:^|\\s)$key=(\[0-9.eE+-\]+)(?:\\s|$)" $line -> value]} { return $value }
    return ""
}

# Each leaf device becomes a dict: kind, pins, w, l, nf (MOS) or w, l (capacitor and resistor).
proc read_leaf {leaf} {
    global leaf_dir leaf_ports devices
    set lines [read_spice $leaf_dir/bagwin_$leaf.spice]
    set found 0
    foreach line $lines {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+bagwin_$leaf\\s+(.*)$" $line -> ports]} {
            set leaf_ports($leaf) [regexp -all -inline {\S+} $ports]
            set found 1
            continue
        }
        if {![regexp {^[Xx](\S+)\s+(.*)$} $line -> name rest]} continue
        set words [regexp -all -inline {\S+} $rest]
        set index [lsearch -glob $words sky130_fd_pr__*]
        if {$index < 0} { fail "$leaf: no kit model on $name" }
        set model [lindex $words $index]
        set pins [lrange $words 0 [expr {$index - 1}]]
        foreach key {m mult MF} {
            set count [param $line $key]
            if {$count ne "" && $count != 1} { fail "$leaf.$name: $key=$count is not drawn" }
        }
        set device [dict create pins $pins w [param $line W] l [param $line L]]
        switch -glob $model {
            *nfet_01v8 { dict set device kind n }
            *pfet_01v8 { dict set device kind p }
            *cap_mim_m3_1 { dict set device kind cap }
            *res_high_po { dict set device kind res }
            default { fail "$leaf.$name: model $model is not drawn" }
        }
        if {[dict get $device kind] in {n p}} {
            set nf [param $line nf]
            dict set device nf [expr {$nf eq "" ? 1 : $nf}]
            if {[llength $pins] != 4} { fail "$leaf.$name: expected d g s b" }
        }
        set devices($leaf.$name) $device
    }
    if {!$found} { fail "no subcircuit bagwin_$leaf" }
}

# Leaf ports map to the cell's nets; inner nets keep the leaf's name as a prefix.
proc read_cell {} {
    global cell_ports leaf_nets
    foreach line [read_spice spice/bagwin_cell.spice] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+bagwin_cell\s+(.*)$} $line -> ports]} {
            set cell_ports [regexp -all -inline {\S+} $ports]
        } elseif {[regexp {^[Xx]\S+\s+(.*)$} $line -> rest]} {
            set words [regexp -all -inline {\S+} $rest]
            set leaf [string range [lindex $words end] 7 end]
            set leaf_nets($leaf) [lrange $words 0 end-1]
        }
    }
    if {![info exists cell_ports]} { fail "no subcircuit bagwin_cell" }
}

proc cell_net {leaf net} {
    global leaf_ports leaf_nets
    set index [lsearch -exact $leaf_ports($leaf) $net]
    if {$index >= 0} { return [lindex $leaf_nets($leaf) $index] }
    return $leaf.$net
}

read_cell
foreach leaf {sampler follower ota squarer} {
    if {![info exists leaf_nets($leaf)]} { fail "bagwin_cell has no bagwin_$leaf" }
    read_leaf $leaf
    if {[llength $leaf_ports($leaf)] != [llength $leaf_nets($leaf)]} { fail "bagwin_cell: port count of bagwin_$leaf" }
}
set globals {}
foreach port $cell_ports {
    if {$port ni {vin hot}} { lappend globals $port }
}

# vcom is the winner loop's common node. It runs on its own metal4 strap
# rather than a full-length track, so it is no rail of the channels.
set rails [lsearch -all -inline -not -exact $globals vcom]

# PLACEMENT
# Rows from left to right. "tap" is a body tie, "gap" separates two n-wells,
# and "pair" interleaves the OTA input pair with a dummy finger at each end.
set row_n {
    tap sampler.Mdummyn sampler.Mgaten sampler.Mpren sampler.Mprein tap squarer.Moutn squarer.Mtrip tap
    follower.Mb follower.Msb0 follower.Msb1 follower.Mvbl tap follower.Mf follower.Msc follower.Mvch tap
    ota.Mclamp ota.Mne ota.Mon0 ota.Mon1 ota.Mmn0 ota.Mmn1 tap ota.Mdp ota.Mdph ota.Mtailh ota.Mdnh ota.Mdn tap
}
set row_p {
    tap sampler.Mdummyp sampler.Mgatep sampler.Mprep sampler.Mprei tap squarer.Moutp squarer.Mload
    squarer.Mweak1 squarer.Mweak0 tap follower.Mbd ota.Mop0 ota.Mop1 ota.Mpe tap ota.Mpmh ota.Mdpp0 ota.Mdpp1 tap
    ota.Mtail0 ota.Mtail1 ota.Mtail2 ota.Mtsw0 ota.Mtsw1 ota.Mtsw2 tap gap pair
}
set pair {ota.Minp ota.Minn}
set bottom {sampler.Chold ota.Ccomp ota.Rcomp}
set dummy_devices {follower.Mb follower.Mf pair}

# Track order in every channel from the bottom, vcom aside. The hold capacitors sit below
# the first channel, and s and s_b take the row side of the gate channels while
# g takes the far side, so neither comes near the switch controls.
set track_order {
    VSSA VDDA s s_b pre_b vcom cmp_b cmp enable pu_b hold vbn vbp vin vh mbd sb vb tail tsrc tsrc2 dp dn pm pout nout cz
    weak pre OTHER g_b hot g
}

set drawn {}
proc take {name} {
    global devices drawn
    if {![info exists devices($name)]} { fail "placement names $name, which no leaf has" }
    lappend drawn $name
    return $devices($name)
}

# A finger: kind, w, l, and the nets of its left diffusion, gate and right diffusion.
proc mos_fingers {name} {
    set device [take $name]
    lassign [dict get $device pins] drain gate source body
    set leaf [lindex [split $name .] 0]
    set nets {}
    foreach net [list $drain $gate $source $body] { lappend nets [cell_net $leaf $net] }
    lassign $nets drain gate source body
    set nf [dict get $device nf]
    set fingers {}
    for {set index 0} {$index < $nf} {incr index} {
        if {$index % 2 == 0} { set left $source; set right $drain } else { set left $drain; set right $source }
        lappend fingers [dict create device $name kind [dict get $device kind] w [expr {[dict get $device w] / $nf}] \
            l [dict get $device l] left $left gate $gate right $right body $body]
    }
    return $fingers
}

proc pair_fingers {} {
    global pair
    lassign $pair name_a name_b
    set fingers_a [mos_fingers $name_a]
    set fingers_b [mos_fingers $name_b]
    if {[llength $fingers_a] != [llength $fingers_b]} { fail "pair fingers differ" }
    set body [dict get [lindex $fingers_a 0] body]
    set dummy [lindex $fingers_a 0]
    foreach key {left gate right} { dict set dummy $key $body }
    set fingers [list [dict create tap 1 net $body] $dummy]

    # A wide pair gets a well tap at its centre, which keeps every finger within
    # the latch-up distance of a tap and leaves the pattern symmetric.
    set count [llength $fingers_a]
    set index 0
    foreach finger_a $fingers_a finger_b $fingers_b {
        if {$index % 2 == 0} {
            lappend fingers $finger_a $finger_b
        } else {
            lappend fingers $finger_b $finger_a
        }
        incr index
        if {$count > 6 && $index == $count / 2} {
            lappend fingers $dummy [dict create tap 1 net $body] $dummy
        }
    }
    lappend fingers $dummy [dict create tap 1 net $body]
    return $fingers
}

# Items of one row: fingers, taps and gaps, with x positions packed from the left.
proc pack_row {row kind start} {
    global diff_space tap_width tap_space well_margin
    set items {}
    foreach entry $row {
        switch -- $entry {
            tap { lappend items [dict create tap 1 net [expr {$kind eq "n" ? "VSSA" : "VDDA"}]] }
            gap { lappend items [dict create gap 1] }
            pair { lappend items {*}[pair_fingers] }
            default {
                global devices
                if {![info exists devices($entry)]} {
                    puts "bagwin_array: $entry is not in the netlist, left out"
                    continue
                }
                lappend items {*}[mos_fingers $entry]
            }
        }
    }
    set x $start
    set previous ""
    set placed {}
    foreach item $items {
        if {[dict exists $item gap]} {
            set x [expr {$x + 2 * $well_margin + 1.4}]
            dict set item x $x
            lappend placed $item
            set previous gap
            continue
        }
        if {[dict exists $item tap]} {
            set half [expr {$tap_width / 2.0}]
            set space $tap_space
        } else {
            set half [expr {[dict get $item l] / 2.0 + 0.29}]
            set space [expr {$previous eq "tap" ? $tap_space : $diff_space}]
        }
        if {$previous in {"" gap}} { set space 0 }
        set x [expr {$x + $space + $half}]
        dict set item x $x
        dict set item half $half
        lappend placed $item
        set x [expr {$x + $half}]
        set previous [expr {[dict exists $item tap] ? "tap" : "mos"}]
    }
    return [list $placed $x]
}

proc dummy_row {placed rail well_rail} {
    set result {}
    foreach item $placed {
        if {[dict exists $item gap]} { lappend result $item; continue }
        if {![dict exists $item keep]} continue
        set net [expr {[dict exists $item well] && [dict get $item well] eq "pair" ? $well_rail : $rail}]
        if {[dict exists $item tap]} {
            dict set item net $net
        } else {
            foreach key {left gate right body} { dict set item $key $net }
        }
        lappend result $item
    }
    return $result
}

lassign [pack_row $row_n n 0.8] cell_n width_n
lassign [pack_row $row_p p 0.8] cell_p width_p
foreach name [lsort [array names devices]] {
    if {[dict get $devices($name) kind] in {n p} && $name ni $drawn} { fail "$name has no place in the rows" }
}

# Mark the pair's n-well and the fingers that the end dummies copy.
set in_pair 0
set marked {}
foreach item $cell_p {
    if {[dict exists $item gap]} { set in_pair 1 }
    if {$in_pair && ![dict exists $item gap]} { dict set item well pair; dict set item keep 1 }
    lappend marked $item
}
set cell_p $marked
set marked {}
foreach item $cell_n {
    if {[dict exists $item tap] || ([dict exists $item device] && [dict get $item device] in $dummy_devices)} {
        dict set item keep 1
    }
    lappend marked $item
}
set cell_n $marked

# BOTTOM DEVICES
set x 1.0
set bottom_items {}
set bottom_height 0
foreach name $bottom {
    set device [take $name]
    set leaf [lindex [split $name .] 0]
    set nets {}
    foreach pin [dict get $device pins] { lappend nets [cell_net $leaf $pin] }
    set w [dict get $device w]
    set l [dict get $device l]
    if {[dict get $device kind] eq "cap"} {
        set half_x [expr {$w / 2.0 + 0.93}]
        set height [expr {$l + 0.4}]
    } else {
        set segments 4
        set segment_l [expr {double($l) / $segments}]
        set half_x [expr {0.415 * $segments + 0.22}]
        set height [expr {$segment_l + 4.6 + 1.2}]
        dict set device segments $segments
        dict set device segment_l $segment_l
    }
    set x [expr {$x + $half_x}]
    dict set device x $x
    dict set device nets $nets
    dict set device name $name
    lappend bottom_items $device
    set x [expr {$x + $half_x + 1.5}]
    set bottom_height [expr {max($bottom_height, $height)}]
}
set width_bottom $x
foreach name [lsort [array names devices]] {
    if {$name ni $drawn} { fail "$name has no place in the cell" }
}

# CHANNELS
# c1 takes the n-row diffusions and the bottom devices, c2 the n-row gates,
# c3 the p-row diffusions and c4 the p-row gates.
proc channel_nets {items diff_channel gate_channel} {
    global channel_of
    foreach item $items {
        if {[dict exists $item gap]} continue
        if {[dict exists $item tap]} {
            lappend channel_of([dict get $item net]) $diff_channel
            continue
        }
        lappend channel_of([dict get $item left]) $diff_channel
        lappend channel_of([dict get $item right]) $diff_channel
        lappend channel_of([dict get $item gate]) $gate_channel
    }
}
channel_nets $cell_n c1 c2
channel_nets $cell_p c3 c4
foreach device $bottom_items {
    foreach net [dict get $device nets] { lappend channel_of($net) c1 }
}
lappend channel_of(VSSA) c1 c2
lappend channel_of(VDDA) c1 c3 c4
foreach net $globals { lappend channel_of($net) }
foreach net [array names channel_of] { set channel_of($net) [lsort -unique $channel_of($net)] }

proc short_name {net} { return [lindex [split $net .] end] }

proc order_index {net} {
    global track_order
    set index [lsearch -exact $track_order [short_name $net]]
    if {$index < 0} { set index [lsearch -exact $track_order OTHER] }
    return $index
}

proc by_order {a b} {
    set difference [expr {[order_index $a] - [order_index $b]}]
    if {$difference != 0} { return $difference }
    return [string compare $a $b]
}

proc track_width_of {net} {
    global wide_tracks track_width
    if {[dict exists $wide_tracks $net]} { return [dict get $wide_tracks $net] }
    return $track_width
}

# Stack the channels and rows upward; track_y(channel,net) is a track's centre.
set max_w_n 0
foreach item $cell_n { if {[dict exists $item w]} { set max_w_n [expr {max($max_w_n, [dict get $item w])}] } }
set max_w_p 0
foreach item $cell_p { if {[dict exists $item w]} { set max_w_p [expr {max($max_w_p, [dict get $item w])}] } }

proc stack_channel {channel y} {
    global channel_of track_y track_space channel_top vcom_space
    set nets {}
    foreach net [array names channel_of] {
        if {$channel in $channel_of($net)} { lappend nets $net }
    }
    set nets [lsort -command by_order $nets]

    # A bias line takes the far side of its gate channel behind its supply track,
    # so no control that switches during a decision runs beside it.
    foreach {supply bias} {VSSA vbn VDDA vbp} {
        if {$bias in $nets && $supply in $nets && $channel in {c2 c4}} {
            set nets [lsearch -all -inline -not -exact $nets $supply]
            set nets [lsearch -all -inline -not -exact $nets $bias]
            lappend nets $supply $bias
        }
    }

    # vcom takes the track next to the row it serves, which keeps its
    # straps and its column short.
    if {"vcom" in $nets} {
        set nets [lsearch -all -inline -not -exact $nets vcom]
        set nets [expr {$channel eq "c4" ? [linsert $nets 0 vcom] : [linsert $nets end vcom]}]
    }
    foreach net $nets {
        set width [track_width_of $net]
        set space [expr {$net eq "vcom" ? $vcom_space : $track_space}]
        if {$net eq "vcom"} { set y [expr {$y + $vcom_space - $track_space}] }
        set track_y($channel,$net) [expr {$y + $width / 2.0}]
        set y [expr {$y + $width + $space}]
    }
    set channel_top($channel) $y
    return $y
}

set bottom_base 0.6
set y [expr {$bottom_base + $bottom_height + 1.0}]
set y [stack_channel c1 $y]
set row_n_top [expr {$y + 0.9 + $max_w_n}]
set y [stack_channel c2 [expr {$row_n_top + 0.9}]]
set vcom_y [expr {$y + $vcom_band / 2.0}]
set y [stack_channel c3 [expr {$y + $vcom_band}]]
set row_p_top [expr {$y + 1.2 + $max_w_p}]
set y [stack_channel c4 [expr {$row_p_top + 1.0}]]
set height [expr {$y + 0.5}]

# Vertical links on metal3, one column for each net in more than one channel.
set link_nets {}
foreach net [lsort -command by_order [array names channel_of]] {
    if {[llength $channel_of($net)] > 1} { lappend link_nets $net }
}
set row_width [expr {max($width_n, $width_p, $width_bottom)}]

# The rows' end wells must clear the next cell's wells by the n-well spacing.
set pitch [expr {$row_width + 2.2}]

# Terminal positions of each net in a cell, the bottom devices' metal3 included.
proc terminal_positions {} {
    global cell_n cell_p bottom_items terminals keepout
    array unset terminals
    set keepout {}
    foreach item [concat $cell_n $cell_p] {
        if {[dict exists $item gap]} continue
        set x [dict get $item x]
        if {[dict exists $item tap]} {
            lappend terminals([dict get $item net]) $x
            continue
        }
        set offset [expr {[dict get $item l] / 2.0 + 0.145}]
        lappend terminals([dict get $item left]) [expr {$x - $offset}]
        lappend terminals([dict get $item right]) [expr {$x + $offset}]
        lappend terminals([dict get $item gate]) $x
    }
    foreach device $bottom_items {
        set x [dict get $device x]
        if {[dict get $device kind] eq "cap"} {
            lassign [dict get $device nets] top_net bottom_net
            set plate_x [expr {$x - 0.73}]
            set side_x [expr {$x + [dict get $device w] / 2.0 + 0.53}]
            lappend terminals($top_net) $plate_x
            lappend terminals($bottom_net) $side_x
            lappend keepout [list $plate_x 0.25] [list $side_x 0.4]
        } else {
            set segments [dict get $device segments]
            foreach index [list 0 [expr {$segments - 1}]] net [lrange [dict get $device nets] 0 1] {
                set x_end [expr {$x + ($index - ($segments - 1) / 2.0) * 0.83}]
                lappend terminals($net) $x_end
                lappend keepout [list $x_end 0.2]
            }
        }
    }
}

# The free column position nearest target: clear of the bottom devices' metal3
# and one column pitch from every column already placed.
proc nearest_free {target taken} {
    global keepout column_width column_pitch pitch
    set best ""
    for {set step 0} {$step < 4000} {incr step} {
        foreach sign {1 -1} {
            set x [expr {$target + $sign * $step * 0.05}]
            if {$x < 0.6 || $x > $pitch - 0.8} continue
            set free 1
            foreach zone $keepout {
                lassign $zone centre half
                if {abs($x - $centre) < $half + 0.3 + $column_width / 2.0} { set free 0; break }
            }
            foreach other $taken {
                if {abs($x - $other) < $column_pitch} { set free 0; break }
            }
            if {$free} { return [expr {round($x * 200.0) / 200.0}] }
        }
    }
    fail "no room for a link column near $target"
}

# Each column stands near the middle of its net's terminals, so its tracks stay
# short. vcom takes the place nearest the gap before the input pair, where
# neither row has a device. Nets with more terminals choose first.
terminal_positions
foreach item $cell_p {
    if {[dict exists $item gap]} { set gap_x [expr {[dict get $item x] - $well_margin - 0.7}] }
}
set taken {}
if {"vcom" in $link_nets} {
    set link_x(vcom) [nearest_free $gap_x $taken]
    lappend taken $link_x(vcom)
}
set order {}
foreach net $link_nets {
    if {$net eq "vcom"} continue
    if {![info exists terminals($net)]} { fail "link net $net has no terminal" }
    set xs $terminals($net)
    lappend order [list $net [llength $xs] [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
}
foreach entry [lsort -integer -decreasing -index 1 $order] {
    lassign $entry net count centre
    set link_x($net) [nearest_free $centre $taken]
    lappend taken $link_x($net)
}

# DRAWING
# The generators draw around the origin of the edit cell, so each size gets
# its own subcell, placed by its origin.
proc device_draw {kind x y args} {
    set name $kind
    foreach {key value} $args { append name _$key[string map {. p} $value] }
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        load $name
        set generator [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8 \
            cap sky130_fd_pr__cap_mim_m3_1 res sky130_fd_pr__res_high_po_0p35} $kind]
        set parameters [sky130::${generator}_defaults]
        foreach {key value} $args { dict set parameters $key $value }
        sky130::${generator}_draw $parameters
        save $name
        load bagwin_array
    }
    box [um $x] [um $y] [um $x] [um $y]
    set instance [getcell $name child 0 0 parent [um $x] [um $y]]

    # Magic writes no RPM implant for a resistor inside a subcell, and without
    # it the resistor reads back from GDS as generic poly; so it is flattened.
    if {$kind eq "res"} {
        flatten -doinplace $instance
        select clear
    }
}

# Attachment points per track: attach(channel,net) holds x positions.
proc via1_at {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_at {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc strap {x y_from channel net} {
    global track_y strap_width attach
    if {![info exists track_y($channel,$net)]} { fail "no track for $net in $channel" }
    set y_to $track_y($channel,$net)
    set half [expr {$strap_width / 2.0}]
    rect m1 [expr {$x - $half}] [expr {min($y_from, $y_to)}] [expr {$x + $half}] [expr {max($y_from, $y_to)}]
    via1_at $x $y_to
    lappend attach($channel,$net) $x
}

proc tap_draw {kind x y_top net diff_channel} {
    global tap_width tap_height
    set half [expr {$tap_width / 2.0}]
    set y_bottom [expr {$y_top - $tap_height}]
    set diff [expr {$kind eq "n" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    rect $diff [expr {$x - $half}] $y_bottom [expr {$x + $half}] $y_top
    rect $contact [expr {$x - 0.085}] [expr {$y_bottom + 0.13}] [expr {$x + 0.085}] [expr {$y_top - 0.13}]
    rect li [expr {$x - 0.085}] [expr {$y_bottom + 0.05}] [expr {$x + 0.085}] [expr {$y_top - 0.05}]
    set y_mid [expr {($y_top + $y_bottom) / 2.0}]
    rect mcon [expr {$x - 0.085}] [expr {$y_mid - 0.085}] [expr {$x + 0.085}] [expr {$y_mid + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y_mid - 0.145}] [expr {$x + 0.115}] [expr {$y_mid + 0.145}]
    strap $x $y_mid $diff_channel $net
}

# Fingers stand with the top of their diffusion on the row line and the gate
# contact above it. The generator centres a device on its box, with the
# diffusion shifted down by the gate contact (0.155 um for nfets, 0.18 um for pfets).
proc row_draw {items kind x0 row_top diff_channel gate_channel} {
    set shift [expr {$kind eq "n" ? 0.155 : 0.18}]
    foreach item $items {
        if {[dict exists $item gap]} continue
        set x [expr {$x0 + [dict get $item x]}]
        if {[dict exists $item tap]} {
            tap_draw $kind $x $row_top [dict get $item net] $diff_channel
            continue
        }
        set w [dict get $item w]
        set l [dict get $item l]
        set y [expr {$row_top - $w / 2.0 + $shift}]
        device_draw $kind $x $y w $w l $l nf 1 guard 0 topc 1 botc 0
        set offset [expr {$l / 2.0 + 0.145}]
        strap [expr {$x - $offset}] $y $diff_channel [dict get $item left]
        strap [expr {$x + $offset}] $y $diff_channel [dict get $item right]
        strap $x [expr {$y + $w / 2.0 + 0.13}] $gate_channel [dict get $item gate]
    }
}

proc wells_draw {items x0 row_top max_w} {
    global well_margin
    set y_bottom [expr {$row_top - $max_w - 0.8}]
    set y_top [expr {$row_top + 0.8}]
    set start ""
    foreach item [concat $items [list [dict create gap 1]]] {
        if {[dict exists $item gap]} {
            if {$start ne ""} {
                rect nwell [expr {$x0 + $start - $well_margin}] $y_bottom [expr {$x0 + $end + $well_margin}] $y_top
            }
            set start ""
            continue
        }
        set left [expr {[dict get $item x] - [dict get $item half]}]
        set right [expr {[dict get $item x] + [dict get $item half]}]
        if {$start eq ""} { set start $left }
        set end $right
    }
}

proc bottom_draw {items x0} {
    global bottom_base bottom_height track_y attach
    foreach device $items {
        set x [expr {$x0 + [dict get $device x]}]
        set w [dict get $device w]
        set l [dict get $device l]
        if {[dict get $device kind] eq "cap"} {
            lassign [dict get $device nets] top_net bottom_net
            set y [expr {$bottom_base + $bottom_height - $l / 2.0 - 0.2}]
            device_draw cap $x $y w $w l $l
            set plate_x [expr {$x - 0.73}]
            set y_to $track_y(c1,$top_net)
            rect m4 [expr {$plate_x - 0.5}] $y [expr {$plate_x + 0.5}] [expr {$y_to + 0.25}]
            via3_at $plate_x $y_to
            via2_at $plate_x $y_to
            lappend attach(c1,$top_net) $plate_x
            set side_x [expr {$x + $w / 2.0 + 0.53}]
            set y_to $track_y(c1,$bottom_net)
            rect m3 [expr {$side_x - 0.4}] [expr {$y + $l / 2.0}] [expr {$side_x + 0.4}] [expr {$y_to + 0.2}]
            via2_at $side_x $y_to
            lappend attach(c1,$bottom_net) $side_x
        } else {
            lassign [dict get $device nets] end_a end_b
            set segments [dict get $device segments]
            set segment_l [dict get $device segment_l]
            set y [expr {$bottom_base + 1.2 + $segment_l / 2.0 + 2.3}]
            device_draw res $x $y l $segment_l nx $segments guard 0
            set pad_top [expr {$y + $segment_l / 2.0 + 1.0}]
            set pad_bottom [expr {$y - $segment_l / 2.0 - 1.0}]
            for {set index 0} {$index < $segments - 1} {incr index} {
                set x_left [expr {$x + ($index - ($segments - 1) / 2.0) * 0.83}]
                set y_join [expr {$index % 2 == 0 ? $pad_bottom : $pad_top}]
                rect m1 [expr {$x_left - 0.125}] [expr {$y_join - 0.15}] [expr {$x_left + 0.955}] [expr {$y_join + 0.15}]
            }
            set y_via [expr {$y + $segment_l / 2.0 + 2.5}]
            foreach index [list 0 [expr {$segments - 1}]] net [list $end_a $end_b] {
                set x_end [expr {$x + ($index - ($segments - 1) / 2.0) * 0.83}]
                rect m1 [expr {$x_end - 0.125}] $pad_top [expr {$x_end + 0.125}] $y_via
                via1_at $x_end $y_via
                via2_at $x_end $y_via
                set y_to $track_y(c1,$net)
                rect m3 [expr {$x_end - 0.2}] $y_via [expr {$x_end + 0.2}] $y_to
                via2_at $x_end $y_to
                lappend attach(c1,$net) $x_end
            }
        }
    }
}

# One cell: rows, wells, bottom devices, links and its local tracks.
proc cell_draw {x0 items_n items_p items_bottom renames} {
    global row_n_top row_p_top max_w_n max_w_p attach track_y channel_of link_x rails
    global column_width track_space label_at vcom_y vcom_taps
    array unset attach
    row_draw $items_n n $x0 $row_n_top c1 c2
    row_draw $items_p p $x0 $row_p_top c3 c4
    wells_draw $items_p $x0 $row_p_top $max_w_p
    bottom_draw $items_bottom $x0

    # A link joins the channels where the net has terminals in this cell; a
    # global net is always present in its home channel, the lowest.
    foreach net [lsort [array names link_x]] {
        set channels {}
        foreach channel $channel_of($net) {
            set home [expr {$net in $rails && $channel eq [lindex $channel_of($net) 0]}]
            if {$home || [info exists attach($channel,$net)]} { lappend channels $channel }
        }
        if {[llength $channels] < 2} continue
        set x [expr {$x0 + $link_x($net)}]
        set ys {}
        foreach channel $channels {
            lappend ys $track_y($channel,$net)
            via2_at $x $track_y($channel,$net)
            lappend attach($channel,$net) $x
        }
        if {$net eq "vcom"} {
            lappend ys $vcom_y
            lappend vcom_taps $x
        }
        set half [expr {$column_width / 2.0}]
        rect m3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }

    # Track pieces inside the cell; the home tracks of global nets come later.
    foreach key [array names attach] {
        lassign [split $key ,] channel net
        if {$net in $rails && $channel eq [lindex $channel_of($net) 0]} continue
        set width [track_width_of $net]
        set xs $attach($key)
        set y $track_y($key)
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $width / 2.0}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $width / 2.0}]
        if {[dict exists $renames $net] && ![info exists label_at([dict get $renames $net])]} {
            set label_at([dict get $renames $net]) [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] $y $width metal2]
        }
    }
}

# ARRAY
# Magic would load a cell of the same name from an earlier run and draw over it.
file mkdir $out_dir
cd $out_dir
foreach stale [glob -nocomplain *.mag *.ext] { file delete $stale }
load bagwin_array
drc off

set dummy_n [dummy_row $cell_n VSSA VDDA]
set dummy_p [dummy_row $cell_p VDDA VDDA]
set total [expr {($cells + 2) * $pitch}]
set vcom_taps {}
for {set slot 0} {$slot < $cells + 2} {incr slot} {
    set x0 [expr {$slot * $pitch}]
    if {$slot == 0 || $slot == $cells + 1} {
        cell_draw $x0 $dummy_n $dummy_p {} {}
    } else {
        set k [expr {$slot - 1}]
        cell_draw $x0 $cell_n $cell_p $bottom_items [list vin vin$k hot hot$k]
    }
}

# Rails run the whole row in their home channel. The vcom strap joins only
# the columns of the eight cells.
foreach net $rails {
    if {![info exists channel_of($net)] || [llength $channel_of($net)] == 0} continue
    set key [lindex $channel_of($net) 0],$net
    set width [track_width_of $net]
    set y $track_y($key)
    rect m2 0 [expr {$y - $width / 2.0}] $total [expr {$y + $width / 2.0}]
    set label_at($net) [list 0 $y $width metal2]
}
if {[llength $vcom_taps] != $cells} { fail "vcom reaches [llength $vcom_taps] of $cells cells" }
set vcom_left [expr {[tcl::mathfunc::min {*}$vcom_taps] - 0.25}]
rect m4 $vcom_left [expr {$vcom_y - $vcom_width / 2.0}] [expr {[tcl::mathfunc::max {*}$vcom_taps] + 0.25}] \
    [expr {$vcom_y + $vcom_width / 2.0}]
foreach x $vcom_taps { via3_at $x $vcom_y }
set label_at(vcom) [list $vcom_left $vcom_y $vcom_width metal4]

# PORTS
set array_ports {VDDA VSSA}
for {set k 0} {$k < $cells} {incr k} { lappend array_ports vin$k }
for {set k 0} {$k < $cells} {incr k} { lappend array_ports hot$k }
foreach net $globals { if {$net ni $array_ports} { lappend array_ports $net } }
set order 1
foreach net $array_ports {
    if {![info exists label_at($net)]} { fail "port $net has no metal" }
    lassign $label_at($net) x y width layer
    box [um $x] [um [expr {$y - $width / 2.0}]] [um [expr {$x + 0.3}]] [um [expr {$y + $width / 2.0}]]
    label $net c $layer
    port make $order
    port use [expr {$net in {VDDA} ? "power" : ($net eq "VSSA" ? "ground" : "signal")}]
    incr order
}

# CHECKS AND OUTPUT
select top cell
drc on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "bagwin_array: rows [format %.1f $width_n] [format %.1f $width_p], bottom [format %.1f $width_bottom], [llength $link_nets] links"
puts "bagwin_array: pitch [format %.2f $pitch] um, array [format %.2f $total] x [format %.2f $height] um, DRC errors $errors"
if {$errors > 0} {
    foreach {rule boxes} [drc listall why] {
        puts "  [llength $boxes] x $rule: [lrange [lindex $boxes 0] 0 3]"
    }
}
save bagwin_array
gds write bagwin_array.gds
quit -noprompt
