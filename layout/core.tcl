# Bipolar core of alstherm_dem: pnp_quad and unit_array, written to build/layout as GDS

drc off
units internal
snap internal
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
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

proc place {cell name x y {orient 0}} {
    box values [nm $x] [nm $y] [nm $x] [nm $y]
    getcell $cell $orient child 0 0
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    box values [nm $x1] [nm $y1] [nm $x2] [nm $y2]
    label $name c $layer
    port make
}

# via1 and via2 with their landing pads, centred on (x, y)
proc via1 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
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
    set first_b [expr {[lsearch [lindex $quad $j] B] + 1}]
    set last_a [expr {[lsearch -all [lindex $quad $j] A]}]
    set last_a [expr {[lindex $last_a end] + 1}]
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

quit -noprompt
