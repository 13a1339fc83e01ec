set table layout/crosstap_unit_array_placement.txt
set output build/gds/crosstap_unit_array.gds

# GATE PAD, as the crosstap_switch_pad subcircuit
set pad_w 1         ;# switch width (um)
set pad_net vss     ;# net of the pads' source and drain

# PITCHES AND HEIGHTS (um, from the base of a row)
set cell_w 7.4      ;# unit and dummy cell
set cell_h 18.45
set slot_w 2.6      ;# one gate pad pair
set switch_x 1.0    ;# switch gates either side of the cell's centre line
set switch_top 9.0
set outn_y 6.55     ;# output rails, one either side of the switches
set outp_y 9.45
set rail_w 0.14
set track_y0 11.47  ;# first tap-line track
set track_pitch 0.9
set track_w 0.2
set column_top 18.0 ;# gate columns rise through every track
set trunk_w 0.4
set shield_w 0.3    ;# vss shields beside the tap-line trunks
set shield_gap 1.3  ;# from a trunk's centre to its shield's

# GROUND MESH (um)
set strap_y0 0.1    ;# metal 3 strap over each row's vss rail, from the row's base
set strap_y1 1.9
set via2_y 0.94     ;# centre of the via 2 strip, above the via 1 strip on the rail
set bus_w 4.0       ;# vss bus on either side, metal 3 and 4
set bus_gap 0.9     ;# from the bias trunks on the left
set outn_gap 3.0    ;# from the outn trunk on the right, which runs beside the bus its whole length

drc off
snap internal

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc via2 {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    box values [expr {$x - 0.16}]um [expr {$y - 0.16}]um [expr {$x + 0.16}]um [expr {$y + 0.16}]um
    sky130::via3_draw
}

# Metal 2 up to metal 4, stacked
proc via23 {x y} {
    via2 $x $y
    via3 $x $y
}

# Draws one device in a cell of its own and returns the centre of its gate, which the generator
# moves off the origin when a poly contact is left out.
proc nfet {name w l args} {
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [dict create w $w l $l guard 0] $args]
    box values -20um -20um 20um 20um
    select area nfet
    set gate [select bbox]
    select clear
    return [list [magic::i2u [expr {([lindex $gate 0] + [lindex $gate 2]) / 2}]] \
        [magic::i2u [expr {([lindex $gate 1] + [lindex $gate 3]) / 2}]]]
}

# Places a device by the centre of its gate. Turned devices keep both gate contacts, so their gate sits on the origin.
proc place {cell x y {turn 0}} {
    global gate_offset
    if {$turn} {
        getcell $cell 90 child 0 0 parent ${x}um ${y}um
    } else {
        set x [expr {$x - [lindex $gate_offset($cell) 0]}]
        set y [expr {$y - [lindex $gate_offset($cell) 1]}]
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
}

proc port_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Vss rail with a substrate tap along the bottom of a cell
proc tie_row {width} {
    rect m1 0 0.1 $width 0.5
    box values 0.4um 0.215um [expr {$width - 0.4}]um 0.385um
    sky130::subconn_draw
    rect mcon 0.5 0.215 [expr {$width - 0.5}] 0.385
}

# DEVICES
# Source and cascode are turned so that their 6 um run along the row and share the mid diffusion.
set gate_offset(crosstap_source) [nfet crosstap_source 6 3]
set gate_offset(crosstap_cascode) [nfet crosstap_cascode 6 0.5]
# The switches' contacts cover the middle 40% of each strip and their metal 1 the middle 20%, because
# full-length strips 0.21 um apart added about 0.3 fF per cell to each output.
set gate_offset(crosstap_switch) [nfet crosstap_switch 2 0.15 botc 0 diffcov 40 viasrc 20 viadrn 20]
set gate_offset(crosstap_pad_switch) [nfet crosstap_pad_switch $pad_w 0.15 botc 0]

# Source at 2.5 um, cascode 2.04 um above it so that their mid contacts coincide, switches above
set xc [expr {$cell_w / 2}]
set switch_y [expr {$switch_top - 1.0}]

proc devices {} {
    global xc switch_y switch_x
    place crosstap_source $xc 2.5 1
    place crosstap_cascode $xc 4.54 1
    place crosstap_switch [expr {$xc - $switch_x}] $switch_y
    place crosstap_switch [expr {$xc + $switch_x}] $switch_y
}

# UNIT CELL
load crosstap_unit -silent
tie_row $cell_w
devices
rect m1 [expr {$xc - 3}] 0.1 [expr {$xc + 3}] 0.97                 ;# source to vss
rect m1 0 2.3 $cell_w 2.7                                          ;# vbn over the source gate
rect m1 0 4.425 $cell_w 4.655                                      ;# vbc over the cascode gate
rect m2 0 [expr {$outn_y - $rail_w / 2}] $cell_w [expr {$outn_y + $rail_w / 2}]
rect m2 0 [expr {$outp_y - $rail_w / 2}] $cell_w [expr {$outp_y + $rail_w / 2}]
foreach side {-1 1} {
    set inner [expr {$xc + $side * ($switch_x - 0.22)}]
    rect m1 [expr {$inner - 0.115}] 4.82 [expr {$inner + 0.115}] [expr {$switch_top - 1.2}]   ;# switch sources to the cascode drain
    set gate [expr {$xc + $side * $switch_x}]
    rect m1 [expr {$gate - 0.13}] [expr {$switch_top + 0.16}] [expr {$gate + 0.13}] $column_top
}
# Each drain reaches its rail by a via at the middle of the strip and a mirrored metal 2 stub, so
# both outputs are wired alike.
set outer [expr {$switch_x + 0.22}]
via1 [expr {$xc - $outer}] $switch_y
rect m2 [expr {$xc - $outer - 0.13}] $switch_y [expr {$xc - $outer + 0.13}] $outp_y
via1 [expr {$xc + $outer}] $switch_y
rect m2 [expr {$xc + $outer - 0.13}] $outn_y [expr {$xc + $outer + 0.13}] $switch_y

# DUMMY CELL, every terminal on vss
load crosstap_dummy -silent
tie_row $cell_w
devices
rect m1 [expr {$xc - 3}] 0.1 [expr {$xc + 3}] 0.97
foreach side {-1 1} {
    set edge [expr {$xc + $side * 3.275}]
    rect m1 [expr {$edge - 0.115}] 0.1 [expr {$edge + 0.115}] 5.05  ;# gate pads down to the rail
    set edge [expr {$xc + $side * 3.05}]
    rect m1 [expr {$edge - 0.15}] 4.03 [expr {$edge + 0.15}] 5.05   ;# mid and common to the gate pads
    set gate [expr {$xc + $side * $switch_x}]
    rect m1 [expr {$gate - 0.4}] 4.9 [expr {$gate + 0.4}] [expr {$switch_top + 0.45}]
}

# GATE PAD PAIR
if {$pad_net ne "vss"} {
    error "the pads' source and drain are drawn on vss only"
}
load crosstap_pad -silent
tie_row $slot_w
foreach x {0.7 1.9} {
    place crosstap_pad_switch $x [expr {$switch_top - $pad_w / 2.0}]
    rect m1 [expr {$x - 0.13}] [expr {$switch_top + 0.16}] [expr {$x + 0.13}] $column_top
}
rect m1 0.365 0.1 2.235 [expr {$switch_top - $pad_w + 0.2}]        ;# sources and drains to vss

# PLACEMENT TABLE
# Rows top first: ten grid entries (tap or D), '|', eight pad slots (tap or -)
set rows {}
set file [open $table]
foreach line [split [read $file] "\n"] {
    if {[string trim $line] ne "" && [string index $line 0] ne "#"} {
        set rows [linsert $rows 0 $line]
    }
}
close $file
if {[llength $rows] != 10} {
    error "$table holds [llength $rows] rows, not 10"
}

# TOP CELL
# From the left: the vbn and vbc trunks, pad slots, the grid, then the outp and outn trunks, so that
# no output runs beside a bias line. The 32 tap-line trunks run in metal 4 over the pads and the
# grid, each between vss shields.
load crosstap_unit_array -silent
set pads_x0 3.4
set grid_x0 [expr {$pads_x0 + 8 * $slot_w}]
set grid_x1 [expr {$grid_x0 + 10 * $cell_w}]
set core_x0 [expr {$grid_x0 + $cell_w}]
set core_x1 [expr {$grid_x1 - $cell_w}]
set bottom $cell_h
set top [expr {9 * $cell_h}]
set sides [list vbn 0.65 2.5 vbc 2.15 4.54 outp [expr {$grid_x1 + 1.0}] $outp_y outn [expr {$grid_x1 + 4.0}] $outn_y]

# Trunks in line order dp0 to dp15, then dn0 to dn15, one pad slot apart or more, each kept 0.6 um
# from the gate columns so that its via pads never crowd a gate's via on the same track
set columns {}
for {set slot 0} {$slot < 8} {incr slot} {
    lappend columns [expr {$pads_x0 + $slot * $slot_w + 0.7}] [expr {$pads_x0 + $slot * $slot_w + 1.9}]
}
for {set column 1} {$column < 9} {incr column} {
    lappend columns [expr {$grid_x0 + ($column + 0.5) * $cell_w - $switch_x}] [expr {$grid_x0 + ($column + 0.5) * $cell_w + $switch_x}]
}
set trunks {}
set x [expr {$pads_x0 + $slot_w / 2}]
for {set line 0} {$line < 32} {incr line} {
    if {$line > 0} {
        set x [expr {[lindex $trunks end] + $slot_w}]
    }
    foreach column $columns {
        if {abs($x - $column) < 0.6} {
            set x [expr {$column + 0.6}]
        }
    }
    lappend trunks $x
}
if {[lindex $trunks end] > $core_x1 - 1.0} {
    error "the tap-line trunks run past the core"
}
proc trunk_x {tap polarity} {
    global trunks
    return [lindex $trunks [expr {16 * $polarity + $tap}]]
}

for {set row 0} {$row < 10} {incr row} {
    set entries [lindex $rows $row]
    set base [expr {$row * $cell_h}]
    set slots [lrange $entries 11 18]
    for {set column 0} {$column < 10} {incr column} {
        set tap [lindex $entries $column]
        set x [expr {$grid_x0 + $column * $cell_w}]
        getcell [expr {$tap eq "D" ? "crosstap_dummy" : "crosstap_unit"}] child 0 0 parent ${x}um ${base}um
        # The first cell of each tap stands for its Xtap..._u0, whose common node the benches probe.
        if {$tap ne "D" && ![info exists named($tap)]} {
            set named($tap) 1
            set strip [expr {$x + $xc - $switch_x + 0.22}]
            rect m1 [expr {$strip - 0.115}] [expr {$base + 5.7}] [expr {$strip + 0.115}] [expr {$base + 6.1}]
            port_label [format "xtap%02d_u0_common" $tap] m1 $strip [expr {$base + 5.9}]
        }
    }
    if {$row == 0 || $row == 9} continue

    # tracks of the row: dp of its four taps, then their dn, between vss shields. The first shield
    # lies as far above outp as the extra one lies below outn.
    set shields [list [expr {$outn_y - ($track_y0 - $track_pitch / 2 - $outp_y)}]]
    for {set shield 0} {$shield <= 8} {incr shield} {
        lappend shields [expr {$track_y0 + ($shield - 0.5) * $track_pitch}]
    }
    # The shield below outn passes the vbc line at the left, so it is tied at the right only.
    foreach y $shields {
        set y [expr {$base + $y}]
        rect m2 [expr {$pads_x0 - 0.3}] [expr {$y - 0.07}] [expr {$grid_x1 + 0.3}] [expr {$y + 0.07}]
        if {$y > $base + $outn_y} {
            via1 [expr {$pads_x0 - 0.2}] $y
        }
        via1 [expr {$grid_x1 + 0.2}] $y
    }
    set taps [lsort -integer -unique [concat [lsearch -all -inline -not [lrange $entries 0 9] D] \
        [lsearch -all -inline -not $slots -]]]
    set track 0
    foreach polarity {0 1} {
        foreach tap $taps {
            set y [expr {$base + $track_y0 + $track * $track_pitch}]
            set track_at($tap,$polarity) $y
            rect m2 [expr {$pads_x0 + 0.1}] [expr {$y - $track_w / 2}] $core_x1 [expr {$y + $track_w / 2}]
            via23 [trunk_x $tap $polarity] $y
            incr track
        }
    }

    # every gate column meets its own track
    set gates {}
    for {set column 1} {$column < 9} {incr column} {
        lappend gates [lindex $entries $column] [expr {$grid_x0 + ($column + 0.5) * $cell_w - $switch_x}] \
            [expr {$grid_x0 + ($column + 0.5) * $cell_w + $switch_x}]
    }
    for {set slot 0} {$slot < 8} {incr slot} {
        set tap [lindex $slots $slot]
        if {$tap ne "-"} {
            set x [expr {$pads_x0 + $slot * $slot_w}]
            getcell crosstap_pad child 0 0 parent ${x}um ${base}um
            lappend gates $tap [expr {$x + 0.7}] [expr {$x + 1.9}]
        }
    }
    foreach {tap xp xn} $gates {
        via1 $xp $track_at($tap,0)
        via1 $xn $track_at($tap,1)
    }
    array unset track_at

    # vbn and vbc out to the left, outp and outn out to the right over equal lengths, to metal 4 trunks
    foreach {name x y} $sides {
        set y [expr {$base + $y}]
        if {$name in {outp outn}} {
            rect m2 [expr {$core_x1 - 0.6}] [expr {$y - $rail_w / 2}] [expr {$grid_x1 + 4.25}] [expr {$y + $rail_w / 2}]
        } else {
            via1 [expr {$core_x0 + 0.4}] $y
            rect m2 [expr {$x - 0.25}] [expr {$y - 0.18}] [expr {$core_x0 + 0.53}] [expr {$y + 0.18}]
        }
        via23 $x $y
    }
}

# TRUNKS AND VSS SPINES
for {set tap 0} {$tap < 16} {incr tap} {
    foreach polarity {0 1} {
        set x [trunk_x $tap $polarity]
        rect m4 [expr {$x - $trunk_w / 2}] $bottom [expr {$x + $trunk_w / 2}] $top
    }
}
# A vss shield runs shield_gap from either side of every tap-line trunk, so that each line sees the
# same neighbours whatever the other taps do. Bare trunks left the ends and the dp15/dn0 boundary
# loaded unlike the rest, and taps 0 and 15 crossed late. Shields that would crowd each other merge.
set edges [list [expr {[lindex $trunks 0] - $shield_gap}]]
for {set line 0} {$line < 31} {incr line} {
    set left [expr {[lindex $trunks $line] + $shield_gap}]
    set right [expr {[lindex $trunks [expr {$line + 1}]] - $shield_gap}]
    if {$right - $left < $shield_w + 0.3} {
        lappend edges [list $left $right]
    } else {
        lappend edges $left $right
    }
}
lappend edges [expr {[lindex $trunks end] + $shield_gap}]
foreach edge $edges {
    set x0 [expr {[lindex $edge 0] - $shield_w / 2}]
    set x1 [expr {[lindex $edge end] + $shield_w / 2}]
    rect m4 $x0 $bottom $x1 $top
    for {set row 1} {$row < 9} {incr row} {
        via3 [expr {($x0 + $x1) / 2}] [expr {$row * $cell_h + 1.0}]
    }
}
# Each side trunk runs from its stub in the first core row to the one in the last.
foreach {name x y} $sides {
    rect m4 [expr {$x - 0.25}] [expr {$bottom + $y - 0.25}] [expr {$x + 0.25}] [expr {$top - $cell_h + $y + 0.25}]
}
rect m1 [expr {$pads_x0 - 0.4}] 0.1 $pads_x0 [expr {10 * $cell_h - 0.1}]
rect m1 $grid_x1 0.1 [expr {$grid_x1 + 0.4}] [expr {10 * $cell_h - 0.1}]

# GROUND MESH
# Each row's vss rail runs unbroken from spine to spine in metal 1, climbs through a via 1 strip
# along its whole length and a via 2 strip just above it, and meets a metal 3 strap that ends on
# a bus at either side. Empty pad slots leave gaps in the cells' own rails, which the row's rail
# in the top cell closes.
set bus_left_x1 [expr {[lindex $sides 1] - 0.25 - $bus_gap}]
set bus_left_x0 [expr {$bus_left_x1 - $bus_w}]
set bus_right_x0 [expr {[lindex $sides 10] + 0.25 + $outn_gap}]
set bus_right_x1 [expr {$bus_right_x0 + $bus_w}]
set mesh_x0 [expr {$pads_x0 - 0.3}]
set mesh_x1 [expr {$grid_x1 + 0.3}]
for {set row 0} {$row < 10} {incr row} {
    set base [expr {$row * $cell_h}]
    rect m1 [expr {$pads_x0 - 0.4}] [expr {$base + 0.1}] [expr {$grid_x1 + 0.4}] [expr {$base + 0.5}]
    box values ${mesh_x0}um [expr {$base + 0.17}]um ${mesh_x1}um [expr {$base + 0.43}]um
    sky130::via1_draw
    rect m2 $mesh_x0 [expr {$base + 0.12}] $mesh_x1 [expr {$base + $via2_y + 0.19}]
    box values ${mesh_x0}um [expr {$base + $via2_y - 0.14}]um ${mesh_x1}um [expr {$base + $via2_y + 0.14}]um
    sky130::via2_draw
    rect m3 $bus_left_x0 [expr {$base + $strap_y0}] $bus_right_x1 [expr {$base + $strap_y1}]
}
set mesh_y0 $strap_y0
set mesh_y1 [expr {9 * $cell_h + $strap_y1}]
foreach {x0 x1} [list $bus_left_x0 $bus_left_x1 $bus_right_x0 $bus_right_x1] {
    rect m3 $x0 $mesh_y0 $x1 $mesh_y1
    rect m4 $x0 $mesh_y0 $x1 $mesh_y1
    box values [expr {$x0 + 0.3}]um [expr {$mesh_y0 + 0.3}]um [expr {$x1 - 0.3}]um [expr {$mesh_y1 - 0.3}]um
    sky130::via3_draw
}

# PORTS
for {set tap 0} {$tap < 16} {incr tap} {
    port_label dp$tap m4 [trunk_x $tap 0] [expr {$top - 0.3}]
    port_label dn$tap m4 [trunk_x $tap 1] [expr {$top - 0.3}]
}
foreach {name x y} $sides {
    port_label $name m4 $x [expr {$top - $cell_h + $y}]
}
# one vss port at the middle of each bus
port_label vss m4 [expr {($bus_left_x0 + $bus_left_x1) / 2}] [expr {($mesh_y0 + $mesh_y1) / 2}]
port_label vss m4 [expr {($bus_right_x0 + $bus_right_x1) / 2}] [expr {($mesh_y0 + $mesh_y1) / 2}]

# OUTPUT
select top cell
file mkdir [file dirname $output]
gds write $output
puts "wrote $output"
quit -noprompt
