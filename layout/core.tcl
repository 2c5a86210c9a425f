# Bipolar core of alstherm_dem: pnp_quad and unit_array, written to build/layout as GDS

drc off
units internal
snap internal
set out build/layout
file mkdir $out

# drawing helpers, in um on Magic's 5 nm grid
proc nm {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [nm $x1] [nm $y1] [nm $x2] [nm $y2]
    paint $layer
}

proc hole {layer x1 y1 x2 y2} {
    box values [nm $x1] [nm $y1] [nm $x2] [nm $y2]
    erase $layer
}

proc place {cell name x y} {
    box values [nm $x] [nm $y] [nm $x] [nm $y]
    getcell $cell child 0 0
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    box values [nm $x1] [nm $y1] [nm $x2] [nm $y2]
    label $name c $layer
    port make
}

# a net name on a layer at (x, y), not a port
proc name {net layer x y} {
    box values [nm $x] [nm $y] [nm $x] [nm $y]
    label $net c $layer
}

# via1 and via2 with their landing pads, centred on (x, y)
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}


# pnp_quad

# The kit's W3p40L3p40 cell is 6.7 um square with its collector tap on the edge. A 7.1 um pitch
# keeps the p+ implants of neighbouring taps 0.38 um apart.
load pnp_quad -silent
set pnp sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
set pitch 7.1
set columns 6
set rows 4
set quad {{} {B A A B} {A B B A} {}}

# metal1 over the whole array is vss, with a window around each active emitter
set width [expr {($columns - 1) * $pitch + 6.7}]
set height [expr {($rows - 1) * $pitch + 6.7}]
rect metal1 0 0 $width $height

for {set j 0} {$j < $rows} {incr j} {
    for {set i 0} {$i < $columns} {incr i} {
        set x [expr {$i * $pitch}]
        set y [expr {$j * $pitch}]
        place $pnp q_${i}_$j $x $y

        # collector and base rings to metal1
        foreach {x1 y1 x2 y2} {0.2 0.2 0.55 6.5  6.15 0.2 6.5 6.5  0.2 0.2 6.5 0.55  0.2 6.15 6.5 6.5
                               1.0 1.0 1.25 5.7  5.45 1.0 5.7 5.7  1.0 1.0 5.7 1.25  1.0 5.45 5.7 5.7} {
            rect viali [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
        }

        set role [lindex [lindex $quad $j] [expr {$i - 1}]]
        if {$role eq ""} continue
        hole metal1 [expr {$x + 1.5}] [expr {$y + 1.5}] [expr {$x + 5.2}] [expr {$y + 5.2}]
        set track [expr {$role eq "A" ? 3.9 : 2.8}]
        rect via1 [expr {$x + 2.3}] [expr {$y + $track - 0.2}] [expr {$x + 4.4}] [expr {$y + $track + 0.2}]
    }
}

# emitter tracks: e1 joins on the left dummy column, e5 on the right
foreach j {1 2} {
    set y [expr {$j * $pitch}]
    set row [lindex $quad $j]
    set first_b [expr {[lsearch $row B] + 1}]
    set last_a [expr {[lindex [lsearch -all $row A] end] + 1}]
    rect metal2 2.0 [expr {$y + 3.55}] [expr {$last_a * $pitch + 4.7}] [expr {$y + 4.25}]
    rect metal2 [expr {$first_b * $pitch + 2.0}] [expr {$y + 2.45}] [expr {5 * $pitch + 4.7}] [expr {$y + 3.15}]
}
rect metal2 2.0 [expr {$pitch + 3.55}] 4.7 [expr {2 * $pitch + 4.25}]
rect metal2 [expr {5 * $pitch + 2.0}] [expr {$pitch + 2.45}] [expr {5 * $pitch + 4.7}] [expr {2 * $pitch + 3.15}]

pin e1 metal2 2.0 [expr {$pitch + 3.55}] 4.7 [expr {2 * $pitch + 4.25}]
pin e5 metal2 [expr {5 * $pitch + 2.0}] [expr {$pitch + 2.45}] [expr {5 * $pitch + 4.7}] [expr {2 * $pitch + 3.15}]
pin vss metal1 0 0 $width 1.0

select top cell
gds write $out/pnp_quad.gds


# unit_array

# one layout of each device from the kit's generator, placed below by its centre
set generated 0
proc device {type args} {
    global generated
    load generator_$generated -silent
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type generated {*}$args
    set cell [lindex [cellname list children generator_$generated] 0]
    incr generated
    return $cell
}

# Gate contacts only on top for the small devices, so their drains and sources run straight down.
set source_w 3.3
set source_l 15
set source_fet [device pfet_01v8 w $source_w l $source_l nf 1]
set cascode_fet [device pfet_01v8 w 4 l 2 nf 1 botc 0]
set switch_fet [device nfet_01v8 w 0.42 l 0.5 nf 1 botc 0]
set inverter_pfet [device pfet_01v8 w 0.84 l 0.15 nf 1 botc 0]
set inverter_nfet [device nfet_01v8 w 0.42 l 0.15 nf 1 botc 0]
load unit_array -silent

# source array: two series devices a row, the well taps of neighbours abutting, dummy rows at both ends
set half [expr {$source_l / 2.0}]
set edge [expr {$half + 0.8}]
set column_pitch [expr {2 * $edge}]
set row_pitch [expr {$source_w + 1.83}]
set strip [expr {$source_w / 2 + 0.205}]
set rail_x [expr {-$edge + 0.085}]
set right [expr {$column_pitch + $half + 0.26}]
set order {dummy 0 1 2 3 4 5 5 4 3 2 1 0 dummy}

# vertical metal3 of each unit from x = 26: six midpoint columns, then six u_c columns
set columns_x 26.0
for {set r 0} {$r < 14} {incr r} {
    set y [expr {$r * $row_pitch}]
    place $source_fet source_${r}_0 0 $y
    place $source_fet source_${r}_1 $column_pitch $y
    if {[lindex $order $r] eq "dummy"} {
        rect metal1 [expr {-$edge - 0.06}] [expr {$y - $strip - 0.23}] $right [expr {$y + $strip + 0.23}]
        continue
    }

    # the first half of a unit starts at vdd, the second half takes the midpoint on its left end
    set k [lindex $order $r]
    if {$r <= 6} {
        rect metal1 [expr {$rail_x + 0.145}] [expr {$y - 1.0}] [expr {-$half - 0.03}] [expr {$y + 1.0}]
    } else {
        set x [expr {-$half - 0.145}]
        via1 $x $y
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$columns_x + 0.8 * $k + 0.2}] [expr {$y + 0.16}]
    }
    rect metal1 [expr {$half + 0.03}] [expr {$y - 1.0}] [expr {$column_pitch - $half - 0.03}] [expr {$y + 1.0}]
    if {$r < 12} {
        set plate_y [expr {$y + $row_pitch / 2}]
        rect metal1 [expr {-$half + 0.02}] [expr {$y + $strip}] [expr {$column_pitch + $half - 0.02}] [expr {$y + $row_pitch - $strip}]
        via1 $edge $plate_y
        via2 $edge $plate_y
    }
}

# vdd rail on the left, tied to the well taps; vbp spine over the middle
set top [expr {13 * $row_pitch}]
rect viali [expr {-$edge}] [expr {0.1 - $row_pitch / 2}] [expr {-$edge + 0.17}] [expr {$top + $row_pitch / 2 - 0.1}]
rect metal1 [expr {-$edge - 0.06}] [expr {-$row_pitch / 2}] [expr {-$edge + 0.23}] [expr {$top + $row_pitch / 2}]
set spine_top [expr {$top + $row_pitch}]
rect metal3 [expr {$edge - 0.2}] [expr {1.5 * $row_pitch}] [expr {$edge + 0.2}] $spine_top
pin vbp metal3 [expr {$edge - 0.2}] [expr {$spine_top - 0.6}] [expr {$edge + 0.2}] $spine_top

# steering lanes, one per unit, right of the source array
set lane_x [expr {$columns_x + 10.1}]
# A lane's u_c track crosses the columns of other units, so it runs midway between source rows.
set lane_pitch [expr {3 * $row_pitch}]
set lane_y0 [expr {6.2 - 1.5 * $row_pitch}]
set upper {sel_on 3.0 sel_off 3.6 sel 4.2 vbpc 4.8}
set lower {u_d -3.2 out1 -3.8 out5 -4.4 sel_off -5.0 sel_on -5.6 u_c -6.2 vdd -6.8 vss -7.4}
set bus {vbpc 19.8 out1 20.8 out5 21.8 vdd 22.8 vss 23.8}
set link {sel_off 18.0 sel_on 18.8}

# Each device: its cell, centre x, source, drain and gate nets, then the x of its well tap (0 for
# none), the x of its source and drain metal, the bottom of that metal and the top of the gate
# contact, all from its centre. The source is tied to the well tap beside it.
set lane_devices [list \
    $cascode_fet  2.0   u_c u_d vbpc     1.8 1.26 -2.18 2.255 \
    $switch_fet   6.0   u_d out1 sel_on  0 0.51 -0.365 0.445 \
    $switch_fet   8.1   u_d out5 sel_off 0 0.51 -0.365 0.445 \
    $inverter_nfet 10.025 vss sel_off sel 0.875 0.335 -0.365 0.445 \
    $inverter_nfet 11.775 vss sel_on sel_off 0.875 0.335 -0.365 0.445 \
    $inverter_pfet 14.4  vdd sel_off sel 0.875 0.335 -0.6 0.675 \
    $inverter_pfet 16.15 vdd sel_on sel_off 0.875 0.335 -0.6 0.675]

proc track {tracks net} { return [dict get $tracks $net] }

set lane_bottom [expr {$lane_y0 - 7.6}]
set lane_top [expr {$lane_y0 + 5 * $lane_pitch + 5.0}]
for {set k 0} {$k < 6} {incr k} {
    set y0 [expr {$lane_y0 + $k * $lane_pitch}]
    set reach {}
    set n 0
    foreach {cell cx source drain gate tap terminal low gate_top} $lane_devices {
        set x [expr {$lane_x + $cx}]
        place $cell lane_${k}_$n $x $y0
        incr n
        set xs [expr {$x - $terminal + 0.115}]
        set xd [expr {$x + $terminal - 0.115}]

        if {$tap > 0} {
            rect metal1 [expr {$x - $tap - 0.06}] [expr {$y0 - 0.33}] $xs [expr {$y0 + 0.03}]
            rect viali [expr {$x - $tap}] [expr {$y0 - 0.3}] [expr {$x - $tap + 0.17}] $y0
        }
        foreach {xt net} [list $xs $source $xd $drain] {
            set yt [expr {$y0 + [track $lower $net]}]
            rect metal1 [expr {$xt - 0.115}] $yt [expr {$xt + 0.115}] [expr {$y0 + $low}]
            via1 $xt $yt
            dict lappend reach $net $xt
        }
        set yt [expr {$y0 + [track $upper $gate]}]
        rect metal1 [expr {$x - 0.145}] [expr {$y0 + $gate_top}] [expr {$x + 0.145}] $yt
        via1 $x $yt
        dict lappend reach g_$gate $x
    }

    # tracks run from their first terminal to their bus, link or column
    dict lappend reach g_vbpc [expr {$lane_x + [dict get $bus vbpc]}]
    foreach net {out1 out5 vdd vss} { dict lappend reach $net [expr {$lane_x + [dict get $bus $net]}] }
    foreach net {sel_off sel_on} {
        set xl [expr {$lane_x + [dict get $link $net]}]
        dict lappend reach $net $xl
        dict lappend reach g_$net $xl
        via2 $xl [expr {$y0 + [track $lower $net]}]
        via2 $xl [expr {$y0 + [track $upper $net]}]
        rect metal3 [expr {$xl - 0.17}] [expr {$y0 + [track $lower $net]}] [expr {$xl + 0.17}] [expr {$y0 + [track $upper $net]}]
    }
    set column [expr {$columns_x + 0.8 * (6 + $k)}]
    dict lappend reach u_c $column
    set port_end [expr {$lane_x + 25.0}]
    dict lappend reach g_sel $port_end
    dict for {net xs} $reach {
        if {[string match g_* $net]} {
            set yt [expr {$y0 + [track $upper [string range $net 2 end]]}]
        } else {
            set yt [expr {$y0 + [track $lower $net]}]
        }
        set xs [lsort -real $xs]
        rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$yt - 0.16}] [expr {[lindex $xs end] + 0.25}] [expr {$yt + 0.16}]
    }
    pin sel$k metal2 [expr {$port_end - 0.5}] [expr {$y0 + 4.04}] [expr {$port_end + 0.25}] [expr {$y0 + 4.36}]
    foreach net {vbpc out1 out5 vdd vss} {
        set table [expr {$net eq "vbpc" ? $upper : $lower}]
        via2 [expr {$lane_x + [dict get $bus $net]}] [expr {$y0 + [track $table $net]}]
    }

    # columns of the unit: the midpoint joins its two halves, u_c the second half and the cascode
    set ya [expr {(1 + $k) * $row_pitch}]
    set yb [expr {(12 - $k) * $row_pitch}]
    set mid [expr {$columns_x + 0.8 * $k}]
    rect metal1 [expr {$right - 0.23}] [expr {$ya - 0.16}] [expr {$mid + 0.13}] [expr {$ya + 0.16}]
    via1 $mid $ya
    via2 $mid $ya
    via2 $mid $yb
    rect metal3 [expr {$mid - 0.17}] $ya [expr {$mid + 0.17}] $yb
    set yl [expr {$y0 + [track $lower u_c]}]
    rect metal1 [expr {$right - 0.23}] [expr {$yb - 0.16}] [expr {$column + 0.13}] [expr {$yb + 0.16}]
    via1 $column $yb
    via2 $column $yb
    via2 $column $yl
    rect metal3 [expr {$column - 0.17}] [expr {min($yb, $yl)}] [expr {$column + 0.17}] [expr {max($yb, $yl)}]

    # Inner nets carry the schematic's names, so they keep them in an extraction that LVS can't pair
    # by name (two units wired alike), and the benches' starting guesses still find them.
    set between [expr {$column_pitch / 2}]
    name u${k}_a metal1 $between $ya
    name u${k}_b metal1 $between $yb
    name u${k}_m metal3 $mid [expr {($ya + $yb) / 2}]
    name u${k}_c metal3 $column $yb
    name u${k}_d metal2 [expr {$lane_x + 3.145}] [expr {$y0 + [track $lower u_d]}]
}

# global buses over the lanes, and vdd from the source rail along the bottom
set bottom [expr {$lane_bottom - 1.0}]
dict for {net x} $bus {
    set x [expr {$lane_x + $x}]
    set y1 [expr {$net eq "vdd" ? $bottom : $lane_bottom}]
    rect metal3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $lane_top
    pin $net metal3 [expr {$x - 0.17}] [expr {$lane_top - 0.6}] [expr {$x + 0.17}] $lane_top
}
rect metal1 [expr {-$edge - 0.06}] $bottom [expr {-$edge + 0.23}] [expr {-$row_pitch / 2}]
via1 $rail_x $bottom
via2 [expr {$lane_x + [dict get $bus vdd]}] $bottom
rect metal2 [expr {$rail_x - 0.2}] [expr {$bottom - 0.16}] [expr {$lane_x + [dict get $bus vdd] + 0.2}] [expr {$bottom + 0.16}]

select top cell
gds write $out/unit_array.gds

quit -noprompt
