set cells 8
set out_dir build/layout
set leaf_dir build/xschem

# GRID AND RULES
set track_width 0.3
set track_space 0.3
set wide_tracks {VSSA 0.8 VDDA 0.8}
set vcom_space 1.2  ;# keeps the supply rails off the winner loop's node
set held_space 1.2
set held_pitch 2.7
set vcom_width 0.4
set strap_width 0.23
set column_width 0.4
set column_pitch 0.9
set strap_clearance 0.41  ;# via1 pads of two straps at one x

# vh floats in hold and vb has only a weak sink, so a loser's g_b rising beside
# them lifts the pair's input back toward vcom. Their tracks and columns keep
# clear of every net but the supplies and biases.
set held_nets {vh vb}
set quiet_nets {VSSA VDDA vbn vbp}
set diff_space 0.3
set tap_width 0.5
set tap_height 1.0
set tap_space 0.45
set well_margin 0.5

proc fail {message} {
    puts stderr "bagwin_array: $message"
    exit 1
}

source layout/draw.tcl

# NETLIST READING

# Each leaf device becomes a dict: kind, pins, w, l, nf (MOS) or w, l (capacitor and resistor).
proc read_leaf {leaf} {
    global leaf_dir leaf_ports devices
    set lines [spice_lines $leaf_dir/bagwin_$leaf.spice]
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
    foreach line [spice_lines spice/bagwin_cell.spice] {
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
# Rows from the bottom up, each an n or a p row listed from the left. "tap" is a
# body tie, "gap" separates two n-wells, and "pair" is the OTA input pair.
set rows {
    n {
        tap ota.Mclamp ota.Mne ota.Mon0 ota.Mon1 ota.Mdp ota.Mdph tap ota.Mtailh tap
        ota.Mdnh ota.Mdn ota.Mmn0 ota.Mmn1 tap
    }
    p {
        tap follower.Mbd sampler.Mdummyp sampler.Mgatep sampler.Mprep sampler.Mprei squarer.Mload tap
        ota.Mtail0 ota.Mtail1 ota.Mtail2 ota.Mtsw0 ota.Mtsw1 ota.Mtsw2 tap ota.Mop0 ota.Mop1 ota.Mpe ota.Mpmh
        ota.Mdpp0 ota.Mdpp1 tap
    }
    p {
        tap squarer.Moutp squarer.Mweak1 squarer.Mweak0 tap gap pair
    }
    n {
        tap follower.Mvch follower.Msc follower.Mf follower.Mvbl tap follower.Msb0 follower.Mb tap follower.Msb1
        sampler.Mdummyn sampler.Mgaten sampler.Mpren sampler.Mprein squarer.Moutn squarer.Mtrip tap
    }
}
set pair {ota.Minp ota.Minn}
set bottom {sampler.Chold ota.Ccomp ota.Rcomp}
set dummy_devices {follower.Mb follower.Mf}

# Track order in every channel from the bottom, vcom and the bias lines aside.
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

proc device_nets {name} {
    set leaf [lindex [split $name .] 0]
    set nets {}
    foreach pin [dict get [take $name] pins] { lappend nets [cell_net $leaf $pin] }
    return $nets
}

# A unit is one call of the kit's generator: nf fingers of width w in one
# diffusion, the nets of its nf + 1 contacts from the left and each finger's gate.
proc finger_pitch {l} { return [expr {$l + 0.29}] }

proc unit {name kind w l contacts gates {ties {}}} {
    set nf [llength $gates]
    if {[llength $contacts] != $nf + 1} { fail "$name: $nf fingers need [expr {$nf + 1}] contacts" }
    set half [expr {($nf * [finger_pitch $l] + 0.29) / 2.0}]
    return [dict create device $name kind $kind w $w l $l nf $nf contacts $contacts gates $gates ties $ties half $half]
}

# Gates of the unit's fingers that go to a channel, as index and net.
proc strapped_gates {item} {
    set result {}
    set index 0
    foreach net [dict get $item gates] {
        if {$index ni [dict get $item ties]} { lappend result $index $net }
        incr index
    }
    return $result
}

proc mos_unit {name} {
    set device [take $name]
    lassign [device_nets $name] drain gate source body
    set nf [dict get $device nf]
    set contacts {}
    set gates {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend contacts [expr {$index % 2 == 0 ? $source : $drain}]
        if {$index < $nf} { lappend gates $gate }
    }
    return [unit $name [dict get $device kind] [expr {[dict get $device w] / $nf}] [dict get $device l] $contacts $gates]
}

# The pair shares its source contacts. Each half runs A B B A A B ... with the
# drains alternating between the sides, the right half mirrors the left, and a
# dummy finger closes each end of a half on the drain it stands beside, so dp
# and dn see the same diffusion. A dummy's gate is tied to that drain inside the
# unit, which leaves it shorted for LVS and keeps the drains out of the gate channel.
proc pair_units {} {
    global pair
    lassign $pair name_a name_b
    set device_a [take $name_a]
    set device_b [take $name_b]
    lassign [device_nets $name_a] drain_a gate_a source body
    lassign [device_nets $name_b] drain_b gate_b source_b body_b
    set nf [dict get $device_a nf]
    foreach key {w l nf kind} {
        if {[dict get $device_a $key] != [dict get $device_b $key]} { fail "pair differs in $key" }
    }
    if {$source ne $source_b || $body ne $body_b || $nf % 2} { fail "pair can't share its sources" }
    set w [expr {[dict get $device_a w] / $nf}]
    set l [dict get $device_a l]

    set contacts {}
    set gates {}
    set count_a 0
    for {set index 0} {$index <= $nf} {incr index} {
        if {$index % 2} {
            lappend contacts $source
        } else {
            lappend contacts [expr {($index / 2) % 2 == 0 ? $drain_a : $drain_b}]
        }
    }
    for {set index 0} {$index < $nf} {incr index} {
        set drain [lindex $contacts [expr {$index % 2 ? $index + 1 : $index}]]
        lappend gates [expr {$drain eq $drain_a ? $gate_a : $gate_b}]
        if {$drain eq $drain_a} { incr count_a }
    }
    if {$count_a * 2 != $nf} { fail "pair halves are not balanced" }
    set contacts [list [lindex $contacts 0] {*}$contacts [lindex $contacts end]]
    set gates [list [lindex $contacts 0] {*}$gates [lindex $contacts end]]
    set ties [list 0 [expr {[llength $gates] - 1}]]
    set left [unit pair [dict get $device_a kind] $w $l $contacts $gates $ties]
    set right [unit pair [dict get $device_a kind] $w $l [lreverse $contacts] [lreverse $gates] $ties]
    set tap [dict create tap 1 net $body]
    return [list $tap $left $tap $right $tap]
}

# Items of one row: units, taps and gaps, with x positions packed from the left.
proc pack_row {row kind start} {
    global diff_space tap_width tap_space well_margin devices
    set items {}
    foreach entry $row {
        switch -- $entry {
            tap { lappend items [dict create tap 1 net [expr {$kind eq "n" ? "VSSA" : "VDDA"}]] }
            gap { lappend items [dict create gap 1] }
            pair { lappend items {*}[pair_units] }
            default {
                if {![info exists devices($entry)]} {
                    puts "bagwin_array: $entry is not in the netlist, left out"
                    continue
                }
                set item [mos_unit $entry]
                if {[dict get $item kind] ne $kind} { fail "$entry is no $kind device" }
                lappend items $item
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
            dict set item half $half
        } else {
            set half [dict get $item half]
            set space [expr {$previous eq "tap" ? $tap_space : $diff_space}]
        }
        if {$previous in {"" gap}} { set space 0 }
        set x [expr {$x + $space + $half}]
        dict set item x $x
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
            dict set item contacts [lrepeat [llength [dict get $item contacts]] $net]
            dict set item gates [lrepeat [llength [dict get $item gates]] $net]
        }
        lappend result $item
    }
    return $result
}

set row_count 0
foreach {kind entries} $rows {
    incr row_count
    set row_kind($row_count) $kind
    lassign [pack_row $entries $kind 0.8] row_items($row_count) row_width($row_count)
}
foreach name [lsort [array names devices]] {
    if {[dict get $devices($name) kind] in {n p} && $name ni $drawn} { fail "$name has no place in the rows" }
}

# The end dummies copy the pair's n-well, the n-row taps and the listed devices.
for {set r 1} {$r <= $row_count} {incr r} {
    set in_pair 0
    set marked {}
    foreach item $row_items($r) {
        if {[dict exists $item gap]} { set in_pair 1 }
        if {$row_kind($r) eq "p"} {
            if {$in_pair && ![dict exists $item gap]} { dict set item well pair; dict set item keep 1 }
        } elseif {[dict exists $item tap] || ([dict exists $item device] && [dict get $item device] in $dummy_devices)} {
            dict set item keep 1
        }
        lappend marked $item
    }
    set row_items($r) $marked
    set rail [expr {$row_kind($r) eq "n" ? "VSSA" : "VDDA"}]
    set dummy_items($r) [dummy_row $marked $rail VDDA]
}

# BOTTOM DEVICES
set x 1.0
set bottom_items {}
set bottom_height 0
foreach name $bottom {
    set device [take $name]
    set nets [device_nets $name]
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
# Channel c0 lies under row 1 and takes its diffusions and the bottom devices;
# channel cN takes the gates of row N and the diffusions of row N + 1.
proc channel_nets {items diff_channel gate_channel} {
    global channel_of gate_nets
    foreach item $items {
        if {[dict exists $item gap]} continue
        if {[dict exists $item tap]} {
            lappend channel_of([dict get $item net]) $diff_channel
            continue
        }
        foreach net [dict get $item contacts] { lappend channel_of($net) $diff_channel }
        foreach {index net} [strapped_gates $item] {
            lappend channel_of($net) $gate_channel
            lappend gate_nets($gate_channel) $net
        }
    }
}
for {set r 1} {$r <= $row_count} {incr r} {
    channel_nets $row_items($r) c[expr {$r - 1}] c$r
}
foreach device $bottom_items {
    foreach net [dict get $device nets] { lappend channel_of($net) c0 }
}

# Every channel with a bias line also carries that line's supply, which shields it.
set shields {}
foreach {supply bias} {VSSA vbn VDDA vbp} {
    if {![info exists channel_of($bias)]} continue
    foreach channel $channel_of($bias) {
        lappend channel_of($supply) $channel
        lappend shields $channel,$supply
    }
}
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

proc space_of {net} {
    global vcom_space held_space held_nets track_space
    if {$net eq "vcom"} { return $vcom_space }
    if {[short_name $net] in $held_nets} { return $held_space }
    return $track_space
}

proc track_width_of {net} {
    global wide_tracks track_width
    if {[dict exists $wide_tracks $net]} { return [dict get $wide_tracks $net] }
    return $track_width
}

# Strap ends per channel, from the cells and the end dummies: lower ones rise
# from the gates of the row under the channel, upper ones drop from the
# diffusions and taps of the row over it.
proc collect_straps {items_name tag} {
    upvar #0 $items_name items
    global row_count straps
    for {set r 1} {$r <= $row_count} {incr r} {
        set diff_channel c[expr {$r - 1}]
        foreach item $items($r) {
            if {[dict exists $item gap]} continue
            set x [dict get $item x]
            if {[dict exists $item tap]} {
                lappend straps($diff_channel,upper) [list [dict get $item net] $x $tag]
                continue
            }
            set pitch [finger_pitch [dict get $item l]]
            set nf [dict get $item nf]
            set index 0
            foreach net [dict get $item contacts] {
                lappend straps($diff_channel,upper) [list $net [expr {$x + ($index - $nf / 2.0) * $pitch}] $tag]
                incr index
            }
            foreach {index net} [strapped_gates $item] {
                lappend straps(c$r,lower) [list $net [expr {$x + ($index - ($nf - 1) / 2.0) * $pitch}] $tag]
            }
        }
    }
}
collect_straps row_items cell
collect_straps dummy_items dummy

# Stack the channels and rows upward; track_y(channel,net) is a track's centre.
proc stack_channel {channel y} {
    global channel_of gate_nets track_y straps bridges strap_clearance
    set nets {}
    foreach net [array names channel_of] {
        if {$channel in $channel_of($net)} { lappend nets $net }
    }
    set nets [lsort -command by_order $nets]

    # Nets that only rise from the row under the channel come first and those
    # that only drop from the row over it last, the most strapped nearest their
    # row, which keeps the straps short where they run side by side.
    foreach net $nets { set rise_count($net) 0; set drop_count($net) 0 }
    foreach {direction counter} {lower rise_count upper drop_count} {
        if {![info exists straps($channel,$direction)]} continue
        foreach strap_end $straps($channel,$direction) {
            lassign $strap_end net x tag
            if {$tag eq "cell" && $net in $nets} { incr ${counter}($net) }
        }
    }
    set keyed {}
    foreach net $nets {
        if {$rise_count($net) && !$drop_count($net)} {
            set key [expr {-1000 - $rise_count($net)}]
        } elseif {$drop_count($net) && !$rise_count($net)} {
            set key [expr {1000 + $drop_count($net)}]
        } else {
            set key 0
        }
        lappend keyed [list $net $key]
    }
    set nets {}
    foreach entry [lsort -integer -index 1 $keyed] { lappend nets [lindex $entry 0] }

    # vcom takes the track next to the row it serves, which keeps its straps short.
    set vcom_first 0
    if {"vcom" in $nets} {
        set vcom_first [expr {[info exists gate_nets($channel)] && "vcom" in $gate_nets($channel)}]
        set nets [lsearch -all -inline -not -exact $nets vcom]
        set nets [expr {$vcom_first ? [linsert $nets 0 vcom] : [linsert $nets end vcom]}]
    }

    # A bias line takes an edge of the channel behind its supply track, so no
    # control that switches during a decision runs beside it: the bottom edge
    # where it rises from the gates under the channel, unless vcom is there.
    set biases {}
    foreach {supply bias} {VSSA vbn VDDA vbp} {
        if {$bias ni $nets} continue
        lappend biases $bias $supply
        set nets [lsearch -all -inline -not -exact $nets $supply]
        set nets [lsearch -all -inline -not -exact $nets $bias]
        set rising [expr {[info exists gate_nets($channel)] && $bias in $gate_nets($channel)}]
        if {!$vcom_first && ($rising || "vcom" in $nets)} {
            set nets [linsert $nets 0 $bias $supply]
        } else {
            lappend nets $supply $bias
        }
    }

    # A strap rising to a track must end under any strap of another net that
    # drops beside it; straps of one net that meet beside each other are bridged.
    set under {}
    set bridges($channel) {}
    if {[info exists straps($channel,lower)] && [info exists straps($channel,upper)]} {
        foreach lower $straps($channel,lower) {
            lassign $lower net_low x_low tag_low
            foreach upper $straps($channel,upper) {
                lassign $upper net_up x_up tag_up
                if {$tag_low ne $tag_up || abs($x_low - $x_up) >= $strap_clearance} continue
                if {$net_low eq $net_up} {
                    lappend bridges($channel) [list $net_low $x_low $x_up $tag_low]
                } else {
                    lappend under [list $net_low $net_up]
                }
            }
        }
    }
    set placed {}
    while {[llength $nets]} {
        set chosen ""
        foreach net $nets {
            set ready 1
            foreach pair $under {
                lassign $pair low high
                if {$high eq $net && $low ni $placed} { set ready 0; break }
            }
            if {$ready} { set chosen $net; break }
        }
        if {$chosen eq ""} { fail "$channel: straps cross in a cycle among $nets" }
        lappend placed $chosen
        set nets [lsearch -all -inline -not -exact $nets $chosen]
    }
    set last [expr {[llength $placed] - 1}]
    foreach {bias supply} $biases {
        set index [lsearch -exact $placed $bias]
        if {$index ni [list 0 $last] || abs($index - [lsearch -exact $placed $supply]) != 1} {
            set blocking {}
            foreach pair $under { if {[lindex $pair 1] in [list $bias $supply]} { lappend blocking $pair } }
            fail "$channel: $bias lost its place at the edge behind $supply, held by [lsort -unique $blocking]"
        }
    }

    set previous ""
    foreach net $placed {
        if {$previous ne ""} { set y [expr {$y + max([space_of $previous], [space_of $net])}] }
        set width [track_width_of $net]
        set track_y($channel,$net) [expr {$y + $width / 2.0}]
        set y [expr {$y + $width}]
        set previous $net
    }
    return [expr {$y + [space_of $previous]}]
}

for {set r 1} {$r <= $row_count} {incr r} {
    set max_w($r) 0
    foreach item $row_items($r) {
        if {[dict exists $item w]} { set max_w($r) [expr {max($max_w($r), [dict get $item w])}] }
    }
}

set bottom_base 0.6
set y [expr {$bottom_base + $bottom_height + 1.6}]  ;# MIM spacing to the link columns
set y [stack_channel c0 $y]
for {set r 1} {$r <= $row_count} {incr r} {
    set below [expr {$row_kind($r) eq "p" ? 1.2 : 0.9}]
    set above [expr {$row_kind($r) eq "p" ? 1.0 : 0.9}]
    set row_top($r) [expr {$y + $below + $max_w($r)}]
    set y [stack_channel c$r [expr {$row_top($r) + $above}]]
}
set height [expr {$y + 0.5}]

# The vcom strap runs on metal4 over the row above vcom's lowest channel, where
# only the rows' vertical straps lie beneath it.
set vcom_channels [lsort $channel_of(vcom)]
set vcom_row [expr {min([string range [lindex $vcom_channels 0] 1 end] + 1, $row_count)}]
set vcom_y [expr {$row_top($vcom_row) - $max_w($vcom_row) / 2.0}]

# Vertical links on metal3, one column for each net in more than one channel
# and one for vcom, which reaches its strap.
set link_nets {}
foreach net [lsort -command by_order [array names channel_of]] {
    if {[llength $channel_of($net)] > 1 || $net eq "vcom"} { lappend link_nets $net }
}
set cell_width $width_bottom
for {set r 1} {$r <= $row_count} {incr r} { set cell_width [expr {max($cell_width, $row_width($r))}] }

# The rows' end wells must clear the next cell's wells by the n-well spacing.
set pitch [expr {$cell_width + 2.2}]

# Terminal positions of each net in a cell, the bottom devices' metal3 included.
proc terminal_positions {} {
    global row_items row_count bottom_items terminals keepout
    array unset terminals
    set keepout {}
    for {set r 1} {$r <= $row_count} {incr r} {
        foreach item $row_items($r) {
            if {[dict exists $item gap]} continue
            set x [dict get $item x]
            if {[dict exists $item tap]} {
                lappend terminals([dict get $item net]) $x
                continue
            }
            set pitch [finger_pitch [dict get $item l]]
            set nf [dict get $item nf]
            set index 0
            foreach net [dict get $item contacts] {
                lappend terminals($net) [expr {$x + ($index - $nf / 2.0) * $pitch}]
                incr index
            }
            foreach {index net} [strapped_gates $item] {
                lappend terminals($net) [expr {$x + ($index - ($nf - 1) / 2.0) * $pitch}]
            }
        }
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
# and at its column gap from every column already placed.
proc column_gap {net other} {
    global column_pitch held_pitch held_nets quiet_nets
    foreach {a b} [list $net $other $other $net] {
        if {[short_name $a] in $held_nets && [short_name $b] ni $quiet_nets} { return $held_pitch }
    }
    return $column_pitch
}

proc nearest_free {net target taken} {
    global keepout column_width pitch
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
            foreach {other other_x} $taken {
                if {abs($x - $other_x) < [column_gap $net $other]} { set free 0; break }
            }
            if {$free} { return [expr {round($x * 200.0) / 200.0}] }
        }
    }
    fail "no room for a link column near $target"
}

# Each column stands near the middle of its net's terminals, so its tracks stay
# short. Nets with more terminals choose first, vcom before all.
terminal_positions
set taken {}
set order {}
foreach net $link_nets {
    if {![info exists terminals($net)]} { fail "link net $net has no terminal" }
    set xs $terminals($net)
    set count [expr {$net eq "vcom" ? 1000 : [llength $xs]}]
    lappend order [list $net $count [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
}
foreach entry [lsort -integer -decreasing -index 1 $order] {
    lassign $entry net count centre
    set link_x($net) [nearest_free $net $centre $taken]
    lappend taken $net $link_x($net)
}

# DRAWING
# The generators draw around the origin of the edit cell, so each size gets
# its own subcell, placed by its origin.
proc device_draw {kind x y args} {
    set name $kind
    foreach {key value} $args { append name _$key[string map {. p + b} $value] }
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

# Units stand with the top of their diffusion on the row line and the gate
# contacts above it. The generator centres a device on its box, with the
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
        set nf [dict get $item nf]
        set pitch [finger_pitch $l]
        set y [expr {$row_top - $w / 2.0 + $shift}]
        device_draw $kind $x $y w $w l $l nf $nf guard 0 topc 1 botc 0 viasrc +5 viadrn +5
        set index 0
        foreach net [dict get $item contacts] {
            strap [expr {$x + ($index - $nf / 2.0) * $pitch}] [expr {$row_top - $w + 0.2}] $diff_channel $net
            incr index
        }
        foreach {index net} [strapped_gates $item] {
            strap [expr {$x + ($index - ($nf - 1) / 2.0) * $pitch}] [expr {$y + $w / 2.0 + 0.13}] $gate_channel $net
        }

        # A tied finger's gate contact drops on local interconnect to a bar across
        # its two diffusion contacts, which carry metal only at their bottom.
        foreach index [dict get $item ties] {
            set x_gate [expr {$x + ($index - ($nf - 1) / 2.0) * $pitch}]
            set x_left [expr {$x + ($index - $nf / 2.0) * $pitch}]
            rect li [expr {$x_left - 0.085}] [expr {$row_top - 0.4}] [expr {$x_left + $pitch + 0.085}] [expr {$row_top - 0.1}]
            rect li [expr {$x_gate - 0.085}] [expr {$row_top - 0.4}] [expr {$x_gate + 0.085}] [expr {$row_top + 0.3}]
        }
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
            set y_to $track_y(c0,$top_net)
            rect m4 [expr {$plate_x - 0.5}] $y [expr {$plate_x + 0.5}] [expr {$y_to + 0.25}]
            via3_at $plate_x $y_to
            via2_at $plate_x $y_to
            lappend attach(c0,$top_net) $plate_x
            set side_x [expr {$x + $w / 2.0 + 0.53}]
            set y_to $track_y(c0,$bottom_net)
            rect m3 [expr {$side_x - 0.4}] [expr {$y + $l / 2.0}] [expr {$side_x + 0.4}] [expr {$y_to + 0.2}]
            via2_at $side_x $y_to
            lappend attach(c0,$bottom_net) $side_x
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
                set y_to $track_y(c0,$net)
                rect m3 [expr {$x_end - 0.2}] $y_via [expr {$x_end + 0.2}] $y_to
                via2_at $x_end $y_to
                lappend attach(c0,$net) $x_end
            }
        }
    }
}

# One cell: rows, wells, bottom devices, links and its local tracks.
proc cell_draw {kind x0 items items_bottom renames} {
    global row_count row_kind row_top max_w attach track_y channel_of link_x rails shields bridges
    global column_width track_space label_at vcom_y vcom_taps
    array unset attach
    array set row $items
    for {set r 1} {$r <= $row_count} {incr r} {
        row_draw $row($r) $row_kind($r) $x0 $row_top($r) c[expr {$r - 1}] c$r
        if {$row_kind($r) eq "p"} { wells_draw $row($r) $x0 $row_top($r) $max_w($r) }
    }
    bottom_draw $items_bottom $x0
    foreach channel [array names bridges] {
        foreach bridge $bridges($channel) {
            lassign $bridge net x_a x_b tag
            if {$tag ne $kind} continue
            set y $track_y($channel,$net)
            rect m1 [expr {$x0 + min($x_a, $x_b) - 0.13}] [expr {$y - 0.16}] [expr {$x0 + max($x_a, $x_b) + 0.13}] [expr {$y + 0.16}]
        }
    }

    # A link joins the channels where the net has terminals in this cell; a
    # global net is always present in its home channel, the lowest.
    foreach net [lsort [array names link_x]] {
        set channels {}
        foreach channel $channel_of($net) {
            set home [expr {($net in $rails && $channel eq [lindex $channel_of($net) 0]) || "$channel,$net" in $shields}]
            if {$home || [info exists attach($channel,$net)]} { lappend channels $channel }
        }
        if {[llength $channels] < ($net eq "vcom" ? 1 : 2)} continue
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
        if {($net in $rails && $channel eq [lindex $channel_of($net) 0]) || $key in $shields} continue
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

set total [expr {($cells + 2) * $pitch}]
set vcom_taps {}
for {set slot 0} {$slot < $cells + 2} {incr slot} {
    set x0 [expr {$slot * $pitch}]
    if {$slot == 0 || $slot == $cells + 1} {
        cell_draw dummy $x0 [array get dummy_items] {} {}
    } else {
        set k [expr {$slot - 1}]
        cell_draw cell $x0 [array get row_items] $bottom_items [list vin vin$k hot hot$k]
    }
}

# Rails run the whole row in their home channel, and so do the supply tracks
# that shield the bias lines. The vcom strap joins only the columns of the eight cells.
set full_tracks {}
foreach net $rails {
    if {![info exists channel_of($net)] || [llength $channel_of($net)] == 0} continue
    lappend full_tracks [lindex $channel_of($net) 0],$net
}
lappend full_tracks {*}$shields
foreach key $full_tracks {
    set net [lindex [split $key ,] 1]
    set width [track_width_of $net]
    set y $track_y($key)
    rect m2 0 [expr {$y - $width / 2.0}] $total [expr {$y + $width / 2.0}]
    if {![info exists label_at($net)]} { set label_at($net) [list 0 $y $width metal2] }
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
set widths {}
for {set r 1} {$r <= $row_count} {incr r} { lappend widths [format %.1f $row_width($r)] }
puts "bagwin_array: rows [join $widths { }], bottom [format %.1f $width_bottom], [llength $link_nets] links"
puts "bagwin_array: pitch [format %.2f $pitch] um, array [format %.2f $total] x [format %.2f $height] um, DRC errors $errors"
if {$errors > 0} {
    foreach {rule boxes} [drc listall why] {
        puts "  [llength $boxes] x $rule: [lrange [lindex $boxes 0] 0 3]"
    }
}
save bagwin_array
gds write bagwin_array.gds
quit -noprompt
