set cell bagwin_core
set blocks {bagwin_ctrl bagwin_bias}
set outputs {hot*}  ;# array pins that leave at the top edge; other inner pins leave at the bottom

# GRID AND RULES
set column_width 0.4
set column_space 0.5
set power_width 2.0  ;# VDDA and VSSA columns, for the compete current with margin
set block_gap 2.0
set edge_margin 1.0
set escape_width 1.6
set escape_pad 1.5
set escape_space 1.6

# Column order from the blocks to the array. The bias lines sit between the two
# supply columns, so no control that switches during a decision runs beside them.
set column_order {
    sample compete pu boost ibias VSSA vbn vbp VDDA pu_b enable cmp_b s s_b pre_b cmp hold
}

proc fail {message} {
    puts stderr "bagwin_core: $message"
    exit 1
}

source layout/draw.tcl

proc via4_at {x y} {
    global escape_pad escape_width
    set half [expr {$escape_pad / 2.0}]
    rect m4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set half [expr {$escape_width / 2.0}]
    rect m5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# NETLIST READING
proc subckt_ports {name} {
    foreach path [list spice/$name.spice build/xschem/$name.spice] {
        if {![file exists $path]} continue
        foreach line [spice_lines $path] {
            if {[regexp -nocase "^\\s*\\.subckt\\s+$name\\s+(.*)$" $line -> ports]} {
                return [regexp -all -inline {\S+} $ports]
            }
        }
    }
    fail "no subcircuit $name"
}

# pins(net) holds {instance child port} for every instance pin on net.
set inside 0
foreach line [spice_lines spice/$cell.spice] {
    set line [string trim $line]
    if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> names]} {
        set core_ports [regexp -all -inline {\S+} $names]
        set inside 1
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set inside 0
    } elseif {$inside && [regexp {^([Xx]\S+)\s+(.*)$} $line -> instance rest]} {
        set words [regexp -all -inline {\S+} $rest]
        set child [lindex $words end]
        set child_of($instance) $child
        set ports [subckt_ports $child]
        if {[llength $ports] != [llength $words] - 1} { fail "$instance: port count of $child" }
        foreach net [lrange $words 0 end-1] port $ports { lappend pins($net) [list $instance $child $port] }
    }
}
if {![info exists core_ports]} { fail "no subcircuit $cell" }
foreach port $core_ports {
    if {![info exists pins($port)]} { fail "port $port reaches no instance" }
}

# CHILDREN
# Magic would reload a cell of the same name from an earlier run, so the core
# keeps its cells in a folder of its own.
file mkdir build/layout/$cell
cd build/layout/$cell
foreach stale [glob -nocomplain *.mag *.ext] { file delete $stale }
set children {}
foreach instance [array names child_of] { lappend children $child_of($instance) }
foreach child [lsort -unique $children] {
    if {![file exists ../$child.gds]} { fail "no layout of $child" }
    gds read ../$child.gds
}
units microns

proc child_bbox {child} {
    load $child
    select top cell
    return [select bbox]
}

# A pin is its label's centre, layer and box; every label spans its metal's width.
proc child_pin {child port} {
    load $child
    select top cell
    box 0 0 0 0
    findlabel $port
    lassign [box values] x1 y1 x2 y2
    if {$x1 == 0 && $y1 == 0 && $x2 == 0 && $y2 == 0} { fail "$child has no label $port" }
    select clear
    select area
    foreach entry [lindex [what -list] 1] {
        lassign $entry name layer
        if {$name eq $port} {
            return [list $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $x1 $y1 $x2 $y2]
        }
    }
    fail "$child: label $port has no layer"
}

# Queries on the array's flat copy: is any of the layers inside the box?
proc occupied {x1 y1 x2 y2 layers} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    select clear
    select area $layers
    return [expr {[lindex [what -list] 0] ne ""}]
}

if {![info exists child_of(xarray)]} { fail "$cell has no xarray" }
set array $child_of(xarray)
foreach child [concat $blocks $array] {
    if {$child ni $children} { fail "$cell has no $child" }
    set bbox($child) [child_bbox $child]
}
load $array
select top cell
flatten ${array}_flat

# PLACEMENT
# The blocks stand left of the array with their right edges aligned, ctrl at the
# bottom, bias above it; the channel between them carries one column per net.
lassign $bbox($array) ax1 ay1 ax2 ay2
set block_width 0
foreach child $blocks {
    lassign $bbox($child) x1 y1 x2 y2
    set block_width [expr {max($block_width, $x2 - $x1)}]
}
set blocks_right $block_width
set y $edge_margin
foreach child $blocks {
    lassign $bbox($child) x1 y1 x2 y2
    set offset($child) [list [expr {$blocks_right - $x2}] [expr {$y - $y1}]]
    set y [expr {$y + $y2 - $y1 + 2 * $block_gap}]
}
if {$y - 2 * $block_gap > $edge_margin + $ay2 - $ay1} { fail "the blocks are taller than the array" }

# Pins of the channel, by net: side (block or array), stub ends, track box.
proc place_pin {instance child port} {
    global offset
    lassign $offset($child) dx dy
    lassign [child_pin $child $port] layer x y x1 y1 x2 y2
    return [list $layer [expr {$x + $dx}] [expr {$y + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
        [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

set channel_nets {}
foreach net [lsort [array names pins]] {
    foreach pin $pins($net) {
        lassign $pin instance child port
        if {$child in $blocks} {
            set placed [place_pin $instance $child $port]
            lassign $bbox($child) x1 y1 x2 y2
            if {abs([lindex $placed 1] - [lindex $offset($child) 0] - $x2) > 0.5} {
                fail "$child: $port is not at the right edge"
            }
            lappend block_pins($net) $placed
            lappend channel_nets $net
        }
    }
}
set channel_nets [lsort -unique $channel_nets]
set columns [llength $channel_nets]

# Array pins are placed once the channel's width is known.
set channel_left [expr {$blocks_right + $block_gap}]
set channel_right $channel_left
foreach net $channel_nets {
    set width [expr {$net in {VDDA VSSA} ? $power_width : $column_width}]
    set channel_right [expr {$channel_right + $width + $column_space}]
}
foreach net [lsort [array names pins]] {
    foreach pin $pins($net) {
        lassign $pin instance child port
        if {$child ne $array} continue
        set offset($child) [list [expr {$channel_right + $block_gap - $ax1}] [expr {$edge_margin - $ay1}]]
        lappend array_pins($net) [place_pin $instance $child $port]
    }
}
lassign $offset($array) array_dx array_dy
set core_right [expr {$ax2 + $array_dx}]
set core_top [expr {$ay2 + $array_dy + $edge_margin}]

foreach net [array names array_pins] {
    foreach placed $array_pins($net) {
        lassign $placed layer x y
        if {$layer eq "metal2" && $x - $array_dx - $ax1 < 1.0} {
            if {$net ni $channel_nets} { fail "$net reaches the array's edge but no block" }
            lappend edge_pins($net) $placed
        } elseif {$layer eq "metal2"} {
            lappend inner_pins($net) $placed
        } elseif {$layer eq "metal4"} {
            lappend strap_pins($net) $placed
        } else {
            fail "array pin $net on $layer"
        }
    }
}

# COLUMN ORDER
# A block's stub runs right to its column and an array stub left to its own, so where
# two such stubs of different nets share a height, the block's column must come first.
proc overlap {a b} {
    lassign $a - - - - ya1 - ya2
    lassign $b - - - - yb1 - yb2
    return [expr {$ya1 < $yb2 + 0.3 && $yb1 < $ya2 + 0.3}]
}

foreach net $channel_nets { set before($net) {} }
foreach net_a [array names block_pins] {
    foreach net_b [array names edge_pins] {
        if {$net_a eq $net_b} continue
        foreach pin_a $block_pins($net_a) {
            foreach pin_b $edge_pins($net_b) {
                if {[overlap $pin_a $pin_b]} { lappend before($net_b) $net_a }
            }
        }
    }
}

proc rank {net} {
    global column_order
    set index [lsearch -exact $column_order $net]
    return [expr {$index < 0 ? [llength $column_order] : $index}]
}

set order {}
set left $channel_nets
while {[llength $left] > 0} {
    set ready {}
    foreach net $left {
        set waiting 0
        foreach other $before($net) { if {$other in $left} { set waiting 1 } }
        if {!$waiting} { lappend ready [list [rank $net] $net] }
    }
    if {[llength $ready] == 0} { fail "no column order for $left" }
    set net [lindex [lsort -index 0 -integer $ready] 0 1]
    lappend order $net
    set left [lsearch -all -inline -not -exact $left $net]
}
puts "bagwin_core: columns $order"

# DRAWING
load $cell
drc off
foreach child [concat $blocks $array] {
    lassign $offset($child) dx dy
    box [um $dx] [um $dy] [um $dx] [um $dy]
    getcell $child child 0 0 parent [um $dx] [um $dy]
}

proc stub {placed from to column_half net} {
    lassign $placed layer x y x1 y1 x2 y2
    set end [expr {$to + ($to > $from ? $column_half : -$column_half)}]
    rect m2 [expr {min($from, $end)}] $y1 [expr {max($from, $end)}] $y2
    if {$net in {VDDA VSSA}} {
        foreach step {-0.5 0 0.5} { via2_at [expr {$to + $step}] $y }
    } else {
        via2_at $to $y
    }
}

set x $channel_left
foreach net $order {
    set width [expr {$net in {VDDA VSSA} ? $power_width : $column_width}]
    set half [expr {$width / 2.0}]
    set x [expr {$x + $half}]
    set ys {}
    if {[info exists block_pins($net)]} {
        foreach placed $block_pins($net) {
            stub $placed [expr {[lindex $placed 5] - 0.3}] $x $half $net
            lappend ys [lindex $placed 2]
        }
    }
    if {[info exists edge_pins($net)]} {
        foreach placed $edge_pins($net) {
            stub $placed [expr {[lindex $placed 3] + 0.3}] $x $half $net
            lappend ys [lindex $placed 2]
        }
    }

    # Stubs of one net that nearly meet at the column are joined over it.
    set spans {}
    foreach placed [concat [array get block_pins $net] [array get edge_pins $net]] {
        if {$placed eq $net} continue
        foreach pin $placed { lappend spans [lrange $pin 4 6] }
    }
    set previous ""
    foreach span [lsort -real -index 0 $spans] {
        lassign $span y1 - y2
        if {$previous ne "" && $y1 > $previous && $y1 - $previous < 0.3} {
            rect m2 [expr {$x - $half}] $previous [expr {$x + $half}] $y1
        }
        set previous [expr {$previous eq "" ? $y2 : max($previous, $y2)}]
    }

    set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    if {$net in $core_ports} {
        set bottom 0
        set edge_at($net) [list metal3 [expr {$x - $half}] 0 [expr {$x + $half}] 0.5]
    }
    rect m3 [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    set x [expr {$x + $half + $column_space}]
}

# INNER PINS
# An inner pin leaves on metal5 from its own metal3 column, at the first height
# where the column has room for the via pad, the lowest for a pin leaving at the
# bottom edge and the highest for one leaving at the top.
proc column_of {placed} {
    global array_dx array_dy array
    lassign $placed layer x y
    set x [expr {$x - $array_dx}]
    set y [expr {$y - $array_dy}]
    box [um $x] [um $y] [um $x] [um $y]
    select clear
    select region metal2
    lassign [select bbox] x1 - x2 -
    for {set at $x1} {$at <= $x2} {set at [expr {$at + 0.05}]} {
        if {![occupied [expr {$at - 0.01}] [expr {$y - 0.01}] [expr {$at + 0.01}] [expr {$y + 0.01}] via2]} continue
        foreach side {0.3 -0.3} {
            box [um $at] [um [expr {$y + $side}]] [um $at] [um [expr {$y + $side}]]
            select clear
            select region metal3
            if {[lindex [what -list] 0] ne ""} { return [select bbox] }
        }
    }
    fail "inner pin at $x $y has no metal3 column"
}

load ${array}_flat
set escapes {}
foreach net [lsort [array names inner_pins]] {
    if {[llength $inner_pins($net)] != 1 || $net ni $core_ports} { fail "inner pin $net is not a lone core port" }
    set up 0
    foreach pattern $outputs { if {[string match $pattern $net]} { set up 1 } }
    lassign [column_of [lindex $inner_pins($net) 0]] cx1 cy1 cx2 cy2
    set cx [expr {($cx1 + $cx2) / 2.0}]
    set reach [expr {$escape_pad / 2.0 + 0.3}]
    set found ""
    for {set step 0} {$cy1 + 1.0 + $step * 0.25 <= $cy2 - 1.0} {incr step} {
        set cy [expr {$up ? $cy2 - 1.0 - $step * 0.25 : $cy1 + 1.0 + $step * 0.25}]
        if {[occupied [expr {$cx - $reach}] [expr {$cy - $reach}] [expr {$cx + $reach}] [expr {$cy + $reach}] \
            metal4,metal5]} continue
        if {[occupied [expr {$cx - 0.55}] [expr {$cy - 0.55}] [expr {$cx1 - 0.01}] [expr {$cy + 0.55}] metal3]} continue
        if {[occupied [expr {$cx2 + 0.01}] [expr {$cy - 0.55}] [expr {$cx + 0.55}] [expr {$cy + 0.55}] metal3]} continue
        set found $cy
        break
    }
    if {$found eq ""} { fail "no room on the column of $net ($cx1 $cy1 $cx2 $cy2)" }
    lappend escapes [list $net [expr {$cx + $array_dx}] [expr {$found + $array_dy}] $up]
}

# The vcom strap runs on to the core's right edge, where nothing else is on metal4.
foreach net [array names strap_pins] {
    if {$net ni $core_ports} { fail "array strap $net is not a core port" }
    lassign [lindex $strap_pins($net) 0] layer x y x1 y1 x2 y2
    set sx2 ""
    for {set at [expr {$x1 - $array_dx}]} {$at < $x2 - $array_dx + 1.0} {set at [expr {$at + 0.05}]} {
        box [um $at] [um [expr {$y - $array_dy}]] [um $at] [um [expr {$y - $array_dy}]]
        select clear
        select region metal4
        if {[lindex [what -list] 0] ne ""} {
            lassign [select bbox] sx1 sy1 sx2 sy2
            break
        }
    }
    if {$sx2 eq ""} { fail "no metal4 under the $net label" }
    if {[occupied [expr {$sx2 + 0.3}] [expr {$y1 - $array_dy - 0.3}] [expr {$ax2 + 0.01}] \
        [expr {$y2 - $array_dy + 0.3}] metal4]} {
        fail "metal4 stands between the $net strap and the right edge"
    }
    set straps($net) [list [expr {$sx2 + $array_dx - 0.3}] $y1 $y2]
}

load $cell
foreach escape $escapes {
    lassign $escape net x y up
    via3_at $x $y
    via4_at $x $y
    set half [expr {$escape_width / 2.0}]
    if {$up} {
        rect m5 [expr {$x - $half}] $y [expr {$x + $half}] $core_top
        set edge_at($net) [list metal5 [expr {$x - $half}] [expr {$core_top - 0.5}] [expr {$x + $half}] $core_top]
    } else {
        rect m5 [expr {$x - $half}] 0 [expr {$x + $half}] $y
        set edge_at($net) [list metal5 [expr {$x - $half}] 0 [expr {$x + $half}] 0.5]
    }
}
foreach first $escapes {
    foreach second $escapes {
        lassign $first net_a xa - up_a
        lassign $second net_b xb - up_b
        if {$net_a ne $net_b && $up_a == $up_b && abs($xa - $xb) < $escape_width + $escape_space} {
            fail "the metal5 of $net_a and $net_b are too close"
        }
    }
}
foreach net [array names straps] {
    lassign $straps($net) x1 y1 y2
    rect m4 $x1 $y1 $core_right $y2
    set edge_at($net) [list metal4 [expr {$core_right - 0.5}] $y1 $core_right $y2]
}

# PORTS
set number 1
foreach port $core_ports {
    if {![info exists edge_at($port)]} { fail "port $port does not reach the edge" }
    lassign $edge_at($port) layer x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $port c $layer
    port make $number
    port use [expr {$port eq "VDDA" ? "power" : ($port eq "VSSA" ? "ground" : "signal")}]
    incr number
}

# CHECKS AND OUTPUT
select top cell
lassign [select bbox] x1 y1 x2 y2
drc on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "bagwin_core: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um, [llength $order] columns, DRC errors $errors"
if {$errors > 0} {
    foreach {rule boxes} [drc listall why] { puts "  [llength $boxes] x $rule: [lrange [lindex $boxes 0] 0 3]" }
}
save $cell
gds write ../$cell.gds
property LEFclass BLOCK
lef write ../$cell.lef -hide
quit -noprompt
