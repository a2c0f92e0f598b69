# ----------------------------------------------------------------------------
# doubler.tcl
# Layout of the push-push doubler
# ----------------------------------------------------------------------------

set base_length  3.6
set feed_width   10
set feed_length  3.6
set tune_size    12.2

set cell    doubler
set pcells  build/layout/pcells
set prefix  doubler

# ---------------------------------------------------------------- helpers
# Kit PCells are read after "gds readonly true", so that Magic writes their
# layers back unchanged. Coordinates are in um.

gds readonly true
set port_index 0
file delete -force build/layout/$cell.gds

proc pcell {name device args} {
    global pcells prefix
    set file $pcells/${prefix}_$name.gds
    file mkdir $pcells
    exec -ignorestderr $::env(PYTHON_EXE) layout/pcell.py $device $file {*}$args
    gds read $file
}

# Puts the PCell's own origin at x y; "h" mirrors it left to right.
proc place {name x y {orient ""}} {
    global prefix
    box $x $y $x $y
    if {$orient eq ""} {
        getcell ${prefix}_$name child 0 0
    } else {
        getcell ${prefix}_$name $orient child 0 0
    }
}

proc rect {layers x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    foreach layer $layers {
        paint $layer
    }
}

# Metal from m$low to m$high with a via array on every level between,
# inset so that each metal encloses its cuts. Metal6 is TopMetal1.
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= [expr {min($high, 5)}]} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < [expr {min($high, 5)}]} {incr level} {
        rect via$level [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    }
    if {$high == 6} {
        rect via5 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
        rect metal6 [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    global port_index
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr port_index]
}

proc label_net {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# ---------------------------------------------------------------- devices
# The npn13G2 cells carry a 0.5 um substrate ring with no contacts, which
# LU.d1 refuses. A ptap1 strip as wide as the ring is laid over each side.

pcell q3   npn13G2  Nx=3
pcell q1   npn13G2  Nx=1
pcell tap  ptap1    w=0.5u            l=6.71u
pcell rb   rppd     w=0.5u            l=${base_length}u  b=0
pcell rf   rppd     w=${feed_width}u  l=${feed_length}u  b=0
pcell cin  cmim     w=18u             l=18u
pcell cf   cmim     w=36u             l=36u
pcell ct   cmim     w=${tune_size}u   l=${tune_size}u

load $cell

# ---------------------------------------------------------------- floorplan
# The col line is x = 0. Cp and Cn sit at the bottom, the bias band with
# R1, Qr and R2 above them, the pair above that, and Ct beside the col
# line at the top. Cf and Rf form a column on the right. Every y below
# follows from the bias bus, so that a longer base resistor moves the pair
# up.

set cap_gap   2.0
set bus_y     22.5
set trunk_x1  6.5
set trunk_x2  8.0
set res_x     5.3
set ring_x    7.05

set res_top   [expr {$bus_y + 0.28 + $base_length + 0.61}]
set replica_y [expr {$bus_y + 3.9}]
set pair_y    [expr {max($replica_y + 7.11, $res_top + 0.5 + 3.33)}]
set stack_y   [expr {$pair_y + 3.9}]
set tune_y    [expr {$stack_y + 3.5}]
set top_y     [expr {$tune_y + $tune_size + 0.6}]
set feed_x    [expr {$cap_gap / 2 + 19.2 + $cap_gap}]
set feed_top  [expr {$top_y - $feed_length - 1.72}]

# ---------------------------------------------------------------- input caps
set plate_x [expr {$cap_gap / 2 + 18.6}]
place cin [expr {-$plate_x}] 0.6
place cin $plate_x 0.6 h

foreach side {-1 1} {
    set centre [expr {$side * ($cap_gap / 2 + 9.6)}]
    set name   [expr {$side < 0 ? "inp" : "inn"}]
    pin $name metal6 [expr {$centre - 1.5}] 0 [expr {$centre + 1.5}] 2.0
}

# ---------------------------------------------------------------- bias band
place q1 0 $replica_y
place tap -3.15 [expr {$replica_y - 3.13}]
place tap  2.65 [expr {$replica_y - 3.13}]

foreach side {-1 1} {
    set inner [expr {$side * 0.62}]
    set outer [expr {$side * 0.925}]

    # collector to base inside the ring, clear of the emitter pad
    rect metal1 [expr {min($inner, $outer)}] [expr {$replica_y - 1.26}] \
        [expr {max($inner, $outer)}] [expr {$replica_y + 1.25}]

    set strip [expr {$side > 0 ? 2.65 : -3.15}]
    rect metal1 $strip [expr {$replica_y - 3.13}] [expr {$strip + 0.5}] [expr {$replica_y + 3.58}]
    rect metal2 [expr {min($strip, 0)}] [expr {$replica_y - 0.785}] \
        [expr {max($strip + 0.5, 0)}] [expr {$replica_y + 0.77}]
    rect via1 $strip [expr {$replica_y - 0.6}] [expr {$strip + 0.5}] [expr {$replica_y + 0.6}]
}

# replica ground to the pair's centre strip
rect metal1 -3.15 [expr {$replica_y + 3.08}] 3.15 [expr {$replica_y + 3.58}]
rect metal1 -0.7 [expr {$replica_y + 3.08}] 0.7 [expr {$pair_y - 3.0}]

# ibias bus, replica base and the port between the input caps
rect metal1 [expr {-$res_x - 0.2}] [expr {$bus_y - 0.25}] [expr {$res_x + 0.2}] [expr {$bus_y + 0.25}]
rect metal1 -0.5 [expr {$bus_y}] 0.5 [expr {$replica_y - 1.02}]
rect via1 -0.4 [expr {$bus_y - 0.25}] 0.4 [expr {$bus_y + 0.25}]
rect metal2 -0.4 0 0.4 [expr {$bus_y + 0.25}]

foreach side {-1 1} {
    set x [expr {$side * $res_x}]
    set orient [expr {$side < 0 ? "" : "h"}]
    place rb $x [expr {$bus_y + 0.28}] {*}$orient
}

# ---------------------------------------------------------------- pair
place q3 [expr {-$ring_x}] $pair_y
place q3 $ring_x $pair_y h

foreach side {-1 1} {
    set near   [expr {$side * $trunk_x1}]
    set far    [expr {$side * $trunk_x2}]
    set x1     [expr {min($near, $far)}]
    set x2     [expr {max($near, $far)}]

    # substrate strips, emitters to them
    foreach strip [list [expr {$side * 0.2}] [expr {$side * 9.7}]] {
        set sx1 [expr {min($strip, $strip + $side * 0.5)}]
        rect metal1 $sx1 [expr {$pair_y - 3.13}] [expr {$sx1 + 0.5}] [expr {$pair_y + 3.58}]
        rect via1 $sx1 [expr {$pair_y - 0.6}] [expr {$sx1 + 0.5}] [expr {$pair_y + 0.6}]
        place tap $sx1 [expr {$pair_y - 3.13}]
    }

    # base trunk from the coupling cap's bottom plate
    rect metal5 $x1 18.9 $x2 21.6
    stack 1 5 $x1 19.6 $x2 21.6
    rect metal1 $x1 19.6 $x2 [expr {$pair_y - 1.02}]

    # base resistor: top end to the trunk, bottom end on the bus
    set res_end [expr {$bus_y + 0.28 + $base_length}]
    set rx1 [expr {min($side * $res_x, $side * ($res_x - 0.5))}]
    rect metal1 [expr {min($rx1, $x1)}] [expr {$res_end + 0.13}] \
        [expr {max($rx1 + 0.5, $x2)}] [expr {$res_end + 0.43}]

    # collector up over the ring
    set cx1 [expr {min($side * 2.425, $side * 7.975)}]
    rect metal1 $cx1 [expr {$pair_y + 1.02}] [expr {$cx1 + 5.55}] [expr {$pair_y + 4.6}]
}

rect metal1 -0.7 [expr {$pair_y - 3.13}] 0.7 [expr {$pair_y + 3.58}]
rect metal2 -10.2 [expr {$pair_y - 0.785}] 10.2 [expr {$pair_y + 0.77}]
rect metal1 -7.975 [expr {$pair_y + 3.9}] 7.975 [expr {$pair_y + 4.6}]

label_net b1 metal1 [expr {-$trunk_x2}] [expr {$bus_y + 0.5}] [expr {-$trunk_x1}] [expr {$bus_y + 1.5}]
label_net b2 metal1 $trunk_x1 [expr {$bus_y + 0.5}] $trunk_x2 [expr {$bus_y + 1.5}]

# ---------------------------------------------------------------- tuning cap
stack 1 6 -1.2 $stack_y 1.2 [expr {$stack_y + 2.4}]
place ct [expr {-$tune_size - 1.2}] $tune_y
rect metal6 -1.7 [expr {$stack_y - 0.5}] 1.7 $top_y

# ---------------------------------------------------------------- feed
place cf [expr {$feed_x + 0.6}] [expr {$feed_top - 36.6}]
set feed_y [expr {$top_y - $feed_length - 0.61}]
place rf [expr {$feed_x + 5.0}] $feed_y

set vx1 [expr {$feed_x + 1.0}]
set vx2 [expr {$feed_x + 3.4}]
stack 1 6 $vx1 [expr {$feed_top + 0.6}] $vx2 [expr {$feed_top + 3.0}]
rect metal6 [expr {$vx1 - 0.5}] [expr {$feed_top - 1.2}] [expr {$vx2 + 0.5}] $top_y
rect metal1 $vx1 [expr {$feed_y - 0.43}] [expr {$feed_x + 5.5}] [expr {$feed_y - 0.13}]

# ---------------------------------------------------------------- ground
# Cf's bottom plate meets the emitters on the col line only, so that both
# halves of the pair see the same return path. Ct's bottom plate goes
# straight to Cf's on Metal5, which keeps the tank current out of the
# emitter straps.
set gx1 [expr {$feed_x - 3.0}]
set gx2 [expr {$feed_x - 0.6}]
rect via2 -0.5 [expr {$pair_y - 0.6}] 0.5 [expr {$pair_y + 0.6}]
rect metal3 -0.5 [expr {$pair_y - 0.785}] $gx1 [expr {$pair_y + 0.77}]
stack 3 5 $gx1 [expr {$pair_y - 1.2}] $gx2 [expr {$pair_y + 1.2}]
rect metal5 $gx1 [expr {$pair_y - 1.2}] [expr {$feed_x + 0.3}] [expr {$pair_y + 1.2}]
rect metal5 -1.0 [expr {$tune_y}] [expr {$feed_x + 0.3}] [expr {$tune_y + 4.6}]

# ---------------------------------------------------------------- ports
pin col    metal6 -1.7 [expr {$top_y - 2.0}] 1.7 $top_y
pin vfeed  metal6 [expr {$vx1 - 0.5}] [expr {$top_y - 2.0}] [expr {$vx2 + 0.5}] $top_y
pin ibias  metal2 -0.4 0 0.4 1.0
pin vcc    metal1 [expr {$feed_x + 5.02}] [expr {$top_y - 0.48}] [expr {$feed_x + $feed_width + 4.98}] [expr {$top_y - 0.18}]
pin gnd    metal3 12.0 [expr {$pair_y - 0.785}] 14.0 [expr {$pair_y + 0.77}]

# ---------------------------------------------------------------- output
gds write build/layout/$cell.gds
quit -noprompt
