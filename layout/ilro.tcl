# fielo_ilro layout, drawn by `make layout`

set out_dir build/layout
file mkdir $out_dir
load fielo_ilro
box 0 0 1um 1um
set grid_per_um [lindex [box values] 2]

set ports {vdd vss inj t0 t1 t2 t3 test_en ib out cnt}

# geometry in um
set track_pitch 0.5
set track_width 0.3
set stub_width 0.26
set spine_pitch 0.8
set spine_width 0.4

proc um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Device cells and their terminals

# terminals of a one-finger MOS cell in its own coordinates: diffusion, source, drain, gate pad
proc mos_terminals {cell} {
    global grid_per_um
    load $cell
    box -100um -100um 100um 100um
    select clear
    select area ndiff
    set diffusion [select bbox]
    if {[lindex $diffusion 2] - [lindex $diffusion 0] < 2} {
        select clear
        select area pdiff
        set diffusion [select bbox]
    }
    lassign $diffusion x1 y1 x2 y2
    set result {}
    foreach {name bx1 by1 bx2 by2} [list \
            s -100000 $y1 -1 $y2 \
            d 1 $y1 100000 $y2 \
            g -100000 [expr {$y2 + 4}] 100000 100000] {
        box $bx1 $by1 $bx2 $by2
        select clear
        select area metal1
        set um_box {}
        foreach value [select bbox] {lappend um_box [expr {double($value) / $grid_per_um}]}
        dict set result $name $um_box
    }
    select clear
    return $result
}

set cell_terminals {}
set devices {}

# A device: name, kit cell, parameters, nets of drain, gate and source
proc mos {name type w l drain gate source} {
    global cell_terminals devices
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf 1 guard 0 topc 1 botc 0]
    if {![dict exists $cell_terminals $cell]} {
        dict set cell_terminals $cell [mos_terminals $cell]
    }
    dict set devices $name [dict create kind mos cell $cell nets [list d $drain g $gate s $source]]
}

proc tap {name net} {
    global devices
    dict set devices $name [dict create kind tap nets [list s $net]]
}

# Rows are placed left to right at given x; each entry is a device name and its centre x
set rows {}
proc row {entries {well ""}} {
    global rows
    lappend rows [dict create entries $entries well $well]
}

# ---------------------------------------------------------------------------
# Trim array and tail diode: 5 x 7 units in common centroid, a ring of dummies round it
# D diode, B base, 0 to 3 the binary legs, x a dummy

set array_map {
    {x x x x x x x x x}
    {x B 3 B 2 B 3 B x}
    {x 3 B D 1 D B 3 x}
    {x B 2 B 0 B 2 B x}
    {x 3 B D 1 D B 3 x}
    {x B 3 B 2 B 3 B x}
    {x x x x x x x x x}
}
set unit_pitch 3.2
set array_drain {D ib B tail 0 leg0 1 leg1 2 leg2 3 leg3}
set count {}
set row_index 0
foreach map_row [lreverse $array_map] {
    set entries [list tapa_${row_index}_l -2.2]
    set column 0
    foreach symbol $map_row {
        dict incr count $symbol
        set number [dict get $count $symbol]
        set x [expr {$column * $unit_pitch}]
        if {$symbol eq "x"} {
            mos dummy$number nfet 1 2 vss vss vss
            lappend entries dummy$number $x
        } else {
            set drain [dict get $array_drain $symbol]
            set name [dict get {D diode B base 0 leg0_ 1 leg1_ 2 leg2_ 3 leg3_} $symbol]$number
            mos $name nfet 1 2 $drain ib vss
            lappend entries $name $x
        }
        incr column
    }
    lappend entries tapa_${row_index}_r [expr {8 * $unit_pitch + 2.2}]
    tap tapa_${row_index}_l vss
    tap tapa_${row_index}_r vss
    row $entries
    incr row_index
}

# Switches on the array's top edge, next to the spines that carry their legs
mos switch0 nfet 1 0.15 tail t0 leg0
mos switch1 nfet 2 0.15 tail t1 leg1
mos switch2 nfet 4 0.15 tail t2 leg2
mos switch3 nfet 8 0.15 tail t3 leg3
foreach name {taps_1 taps_2} {tap $name vss}
row {taps_1 25.8 switch0 28 switch1 31 switch2 34 switch3 37.5 taps_2 40}

# The ring has rows of its own, so that its channels carry few other nets. The stages
# stand in the order 1, 3, 2, so the node that closes the ring is as short as the other
# two, and each stage is a column: load, driver, PMOS.
mos load1 nfet 2 2 vss n1 vss
mos load2 nfet 2 2 vss n2 vss
mos load3 nfet 2 2 vss n3 vss
foreach name {tapl_1 tapl_2} {tap $name vss}
row {tapl_1 -1.2 load1 2 load3 6.5 load2 11 tapl_2 14.2}

# the 16 um injection devices are drawn as four 4 um fingers in parallel, beside stage 1,
# the NMOS under the PMOS
foreach finger {a b c d} {mos inject_$finger nfet 4 0.5 n1 ginj vss}
mos n1 nfet 1 0.3 n2 n1 tail
mos n2 nfet 1 0.3 n3 n2 tail
mos n3 nfet 1 0.3 n1 n3 tail
mos bufn1 nfet 0.42 1 buf1 n3 vss
foreach name {tapr_1 tapr_2} {tap $name vss}
row {tapr_1 -7.8 inject_a -6 inject_b -4.2 inject_c -2.4 inject_d -0.6 n1 2 n3 6.5 n2 11 bufn1 13.5
     tapr_2 15.5}

mos p1 pfet 1 0.3 n2 n1 vdd
mos p2 pfet 1 0.3 n3 n2 vdd
mos p3 pfet 0.42 1 n1 n3 vdd
mos bufp1 pfet 1 0.15 buf1 n3 vdd
foreach finger {a b c d} {mos injectp_$finger pfet 4 0.5 n1 ginjp vdd}
foreach name {tapq_1 tapq_2} {tap $name vdd}
row {tapq_1 -7.8 injectp_a -6 injectp_b -4.2 injectp_c -2.4 injectp_d -0.6 p1 2 p3 6.5 p2 11 bufp1 13.5
     tapq_2 15.5} nwell

# Injection bias, buffer and counter gate
mos sink nfet 1 2 pbias ib vss
mos vbias nfet 2 0.5 vbias vbias vss
mos sinkp nfet 1 2 vbiasp ib vss
mos bufn2 nfet 0.5 0.15 out buf1 vss
mos nandn1 nfet 0.42 0.15 gate out stack
mos nandn2 nfet 0.42 0.15 stack test_en vss
mos cntn nfet 0.42 0.15 cnt gate vss
foreach name {tapn_0 tapn_1 tapn_2 tapn_3} {tap $name vss}
row {tapn_0 -7.4 sinkp -5 tapn_1 20.2 sink 23 vbias 26 tapn_2 28.2 bufn2 33 nandn1 35.5 nandn2 38 cntn 40.5
     tapn_3 42.7}

mos pdiode pfet 1 2 pbias pbias vdd
mos pmirror pfet 1 2 vbias pbias vdd
mos vbiasp pfet 2 0.5 vbiasp vbiasp vdd
mos bufp2 pfet 1 0.15 out buf1 vdd
mos nandp1 pfet 0.42 0.15 gate out vdd
mos nandp2 pfet 0.42 0.15 gate test_en vdd
mos cntp pfet 0.42 0.15 cnt gate vdd
foreach name {tapp_0 tapp_1 tapp_2 tapp_3} {tap $name vdd}
row {tapp_0 -7.4 vbiasp -5 tapp_1 20.2 pdiode 23 pmirror 26.5 tapp_2 29.2 bufp2 33 nandp1 35.5 nandp2 38 cntp 40.5
     tapp_3 42.7} nwell

# Injection networks: each 300 kohm as ten 30 um strips in series, and a 12 x 12 um MIM
dict set devices rinj [dict create kind resistor nets {a vbias b ginj}]
dict set devices cinj [dict create kind mim nets {top ginj bottom inj}]
dict set devices rinjp [dict create kind resistor nets {a vbiasp b ginjp}]
dict set devices cinjp [dict create kind mim nets {top ginjp bottom inj}]
row {rinjp -6 rinj 4 cinj 20 cinjp 37}

# ---------------------------------------------------------------------------
# Placement: channel, row, channel, ... from the bottom up

load fielo_ilro
set resistor_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 30 nx 10 guard 0]
set mim_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 12 l 12]
load fielo_ilro

# drops: channel, track group, x and y where the stub leaves the device, terminal, net, layer
set drops {}

proc place_tap {name x y net well} {
    if {$well eq "nwell"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    rect $diffusion [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + 0.8}]
    rect locali [expr {$x - 0.15}] [expr {$y + 0.1}] [expr {$x + 0.15}] [expr {$y + 0.7}]
    square $contact $x [expr {$y + 0.4}] 0.17
    rect metal1 [expr {$x - 0.15}] [expr {$y + 0.1}] [expr {$x + 0.15}] [expr {$y + 0.7}]
    square mcon $x [expr {$y + 0.4}] 0.17
    return [list [list [list $x [expr {$y + 0.1}] s $net]] {}]
}

proc place_mos {name x y} {
    global devices cell_terminals
    set device [dict get $devices $name]
    set terminals [dict get $cell_terminals [dict get $device cell]]
    set bottom [lindex [dict get $terminals s] 1]
    set origin_y [expr {$y - $bottom}]
    box 0 0 0 0
    getcell [dict get $device cell] child 0 0 parent [um $x]um [um $origin_y]um
    identify x$name
    set down {}
    set up {}
    foreach side {s d} {
        lassign [dict get $terminals $side] x1 y1 x2 y2
        lappend down [list [expr {$x + ($x1 + $x2) / 2.0}] [expr {$origin_y + $y1}] $side \
            [dict get $device nets $side]]
    }
    lassign [dict get $terminals g] x1 y1 x2 y2
    lappend up [list [expr {$x + ($x1 + $x2) / 2.0}] [expr {$origin_y + $y2}] g \
        [dict get $device nets g]]
    return [list $down $up [expr {$origin_y + $y2}]]
}

# Resistor strips sit 0.83 um apart; metal1 links join them end to end
proc place_resistor {name x y} {
    global resistor_cell devices
    set origin_y [expr {$y + 17.08}]
    box 0 0 0 0
    getcell $resistor_cell child 0 0 parent [um $x]um [um $origin_y]um
    identify x$name
    set pads {}
    for {set strip 0} {$strip < 10} {incr strip} {
        lappend pads [expr {$x - 3.735 + 0.83 * $strip}]
    }
    for {set strip 0} {$strip < 9} {incr strip} {
        set left [expr {[lindex $pads $strip] - 0.125}]
        set right [expr {[lindex $pads [expr {$strip + 1}]] + 0.125}]
        if {$strip % 2 == 0} {
            rect metal1 $left [expr {$origin_y + 14.945}] $right [expr {$origin_y + 15.5}]
        } else {
            rect metal1 $left [expr {$origin_y - 15.5}] $right [expr {$origin_y - 14.945}]
        }
    }
    set pad_bottom [expr {$origin_y - 16.9}]
    set nets [dict get $devices $name nets]
    return [list [list [list [lindex $pads 0] $pad_bottom a [dict get $nets a]] \
        [list [lindex $pads 9] $pad_bottom b [dict get $nets b]]] {} [expr {$origin_y + 17.1}]]
}

# The MIM's top plate is taken down in metal4, clear of the bottom plate, to a metal3 pad
proc place_mim {name x y} {
    global mim_cell devices
    set origin_y [expr {$y + 8.4}]
    box 0 0 0 0
    getcell $mim_cell child 0 0 parent [um $x]um [um $origin_y]um
    identify x$name
    set top_x [expr {$x - 0.5}]
    rect metal4 [expr {$top_x - 0.4}] [expr {$origin_y - 8.1}] [expr {$top_x + 0.4}] [expr {$origin_y - 5.5}]
    square metal3 $top_x [expr {$origin_y - 7.8}] 0.6
    square via3 $top_x [expr {$origin_y - 7.8}] 0.32
    rect metal3 [expr {$x - 5.5}] [expr {$origin_y - 7.0}] [expr {$x - 4.9}] [expr {$origin_y - 6.2}]
    set nets [dict get $devices $name nets]
    return [list [list [list [expr {$x - 5.2}] [expr {$origin_y - 7.0}] bottom [dict get $nets bottom] m3] \
        [list $top_x [expr {$origin_y - 8.1}] top [dict get $nets top] m3]] {} [expr {$origin_y + 6.2}]]
}

# Each device drops its source and drain in metal1 to a metal2 track in the channel below
# its row and lifts its gate to a track in the channel above. Nets that leave a channel, and
# the ports, rise on metal3 spines.
set channel_nets {}
set row_drops {}
foreach row_spec $rows {
    set entries [dict get $row_spec entries]
    set well [dict get $row_spec well]
    set down_nets {}
    foreach {name x} $entries {
        set device [dict get $devices $name]
        foreach {terminal net} [dict get $device nets] {
            if {$terminal ne "g"} {lappend down_nets $net}
        }
    }
    lappend row_drops [list $entries $well [lsort -unique $down_nets]]
}

# The ring's nodes take the tracks nearest their devices, to keep their stubs short
proc near_first {nets} {
    set near {}
    set far {}
    foreach net $nets {
        if {$net in {n1 n2 n3}} {lappend near $net} else {lappend far $net}
    }
    return [concat $near $far]
}

# channel k holds the gates of row k - 1 below and the drains and sources of row k above
set gate_nets_below {}
set channel_bottom 0.0
set row_number 0
foreach row_spec $row_drops {
    lassign $row_spec entries well down_nets
    set lower [near_first [lsort -unique $gate_nets_below]]
    set upper [lreverse [near_first $down_nets]]
    set tracks {}
    set track_y [expr {$channel_bottom + 0.5}]
    foreach net $lower {
        dict set tracks lower,$net $track_y
        set track_y [expr {$track_y + $track_pitch}]
    }
    set track_y [expr {$track_y + 0.4}]
    foreach net $upper {
        dict set tracks upper,$net $track_y
        set track_y [expr {$track_y + $track_pitch}]
    }
    dict set channel_nets $row_number $tracks
    set row_bottom [expr {$track_y + 0.3}]

    set row_top $row_bottom
    set gate_nets_below {}
    set row_left 1e9
    set row_right -1e9
    foreach {name x} $entries {
        set kind [dict get $devices $name kind]
        switch $kind {
            mos {set result [place_mos $name $x $row_bottom]}
            tap {set result [place_tap $name $x $row_bottom [dict get $devices $name nets s] $well]}
            resistor {set result [place_resistor $name $x $row_bottom]}
            mim {set result [place_mim $name $x $row_bottom]}
        }
        lassign $result down up top
        if {$top eq ""} {set top [expr {$row_bottom + 0.8}]}
        if {$top > $row_top} {set row_top $top}
        foreach drop $down {lappend drops [list $row_number upper {*}$drop]}
        foreach drop $up {
            lappend drops [list [expr {$row_number + 1}] lower {*}$drop]
            lappend gate_nets_below [lindex $drop 3]
        }
        set row_left [expr {min($row_left, $x - 1.0)}]
        set row_right [expr {max($row_right, $x + 1.0)}]
    }
    if {$well eq "nwell"} {
        rect nwell [expr {$row_left - 0.8}] [expr {$row_bottom - 0.6}] \
            [expr {$row_right + 0.8}] [expr {$row_top + 0.3}]
    }
    set channel_bottom [expr {$row_top + 0.3}]
    incr row_number
}

# last channel, for the gates of the top row
if {[llength $gate_nets_below] > 0} {
    set tracks {}
    set track_y [expr {$channel_bottom + 0.5}]
    foreach net [near_first [lsort -unique $gate_nets_below]] {
        dict set tracks lower,$net $track_y
        set track_y [expr {$track_y + $track_pitch}]
    }
    dict set channel_nets $row_number $tracks
}

# ---------------------------------------------------------------------------
# Stubs and vias, then tracks and spines

# x extent of every track, and the channels each net uses
set track_span {}
set net_channels {}
foreach drop $drops {
    lassign $drop channel group x y terminal net layer
    set track_y [dict get $channel_nets $channel $group,$net]
    set half [expr {$stub_width / 2.0}]
    if {$layer eq "m3"} {
        if {$group eq "upper"} {
            rect metal3 [expr {$x - 0.3}] [expr {$track_y - 0.2}] [expr {$x + 0.3}] $y
        }
        square via2 $x $track_y 0.28
    } else {
        if {$group eq "upper"} {
            rect metal1 [expr {$x - $half}] [expr {$track_y - 0.2}] [expr {$x + $half}] $y
        } else {
            rect metal1 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$track_y + 0.2}]
        }
        square via1 $x $track_y 0.26
    }
    set key $channel,$group,$net
    if {[dict exists $track_span $key]} {
        lassign [dict get $track_span $key] low high
        dict set track_span $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set track_span $key [list $x $x]
    }
    dict lappend net_channels $net $key
}

# a net gets a spine when it has more than one track or is a port
set spine_nets {}
dict for {net keys} $net_channels {
    if {[llength [lsort -unique $keys]] > 1 || [lsearch $ports $net] >= 0} {
        lappend spine_nets $net
    }
}
set spine_nets [lsort $spine_nets]

# The ring's nodes and the injection gates rise beside the ring itself, because a run to the
# right-hand edge would add some 20 fF to each ring node. The PMOS injection bias has its
# devices and resistor at the left, so it rises there too.
set spine_x {vbiasp -8.6 ginjp -1.2 n1 2.8 ginj 4.4 n2 6.8 n3 9.2}
set spine_left 46.0
set index 0
foreach net $spine_nets {
    if {![dict exists $spine_x $net]} {
        dict set spine_x $net [expr {$spine_left + $index * $spine_pitch}]
        incr index
    }
}

set spine_extent {}
dict for {key span} $track_span {
    lassign [split $key ,] channel group net
    lassign $span low high
    set track_y [dict get $channel_nets $channel $group,$net]
    set half [expr {$track_width / 2.0}]
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        rect metal2 [expr {min($low, $sx) - 0.2}] [expr {$track_y - $half}] \
            [expr {max($high, $sx) + 0.2}] [expr {$track_y + $half}]
        square via2 $sx $track_y 0.28
        if {[dict exists $spine_extent $net]} {
            lassign [dict get $spine_extent $net] bottom top
            dict set spine_extent $net [list [expr {min($bottom, $track_y)}] [expr {max($top, $track_y)}]]
        } else {
            dict set spine_extent $net [list $track_y $track_y]
        }
    } else {
        rect metal2 [expr {$low - 0.2}] [expr {$track_y - $half}] [expr {$high + 0.2}] [expr {$track_y + $half}]
    }
}

set half [expr {$spine_width / 2.0}]
dict for {net extent} $spine_extent {
    lassign $extent bottom top
    set sx [dict get $spine_x $net]
    if {$top - $bottom < 2.0} {set top [expr {$bottom + 2.0}]}
    rect metal3 [expr {$sx - $half}] [expr {$bottom - 0.25}] [expr {$sx + $half}] [expr {$top + 0.25}]
}

# Port labels on the spines, in the schematic's order
set order 1
foreach net $ports {
    lassign [dict get $spine_extent $net] bottom top
    set sx [dict get $spine_x $net]
    box values [grid [expr {$sx - $half}]] [grid $bottom] [grid [expr {$sx + $half}]] [grid [expr {$bottom + 0.2}]]
    label $net c metal3
    port make $order
    incr order
}

# ---------------------------------------------------------------------------
select top cell
gds write $out_dir/fielo_ilro.gds
puts "fielo_ilro: [llength [dict keys $devices]] devices, [llength $spine_nets] spines"
quit -noprompt
