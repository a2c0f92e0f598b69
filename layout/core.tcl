# ----------------------------------------------------------------------------
# core.tcl
# Doubler and quad layouts of the tripler core
# ----------------------------------------------------------------------------
# Run by make from the project root. Lengths are in um. Each cell is written
# to build/layout/CELL.gds, with its kit PCells under build/layout/pcells.

# ---------------------------------------------------------------- doubler sizes
set base_length  3.6
set feed_width   10
set feed_length  3.6
set tune_size    12.2

# ---------------------------------------------------------------- quad sizes
set couple_side  25.0
set bypass_side  20.0
set tune_side     1.35
set trap_side    11.4
set load_w        4.0
set load_l        2.81
set bias_w        0.5
set bias_l        4.0
set switch_w     40
set switch_ng     8

# ============================================================================
# Helpers
# ============================================================================
# Kit PCells are read after "gds readonly true", so that Magic writes their
# layers back unchanged.
gds readonly true
set pcells build/layout/pcells

# Starts a new top cell; every PCell it reads carries its name as prefix.
proc begin {name} {
    global cell prefix scratch pcells port_index
    set cell       $name
    set prefix     $name
    set scratch    $pcells/${name}_tmp
    set port_index 0
    file delete -force build/layout/$name.gds
    file mkdir $scratch
}

# The kit's PCell library writes preprocessed sources under TMPDIR and then
# deletes them, so each layout gets its own folder. Two layouts built at
# the same time otherwise delete each other's files.
proc pcell {name device args} {
    global pcells prefix scratch
    set file $pcells/${prefix}_$name.gds
    exec env TMPDIR=$scratch $::env(PYTHON_EXE) layout/pcell.py $device $file {*}$args 2>@ stderr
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

# Metal on every level from low to high and the vias between, all over the
# same box. Magic centres the cuts, so each metal encloses them.
proc via_stack {low high x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    for {set level $low} {$level <= $high} {incr level} {
        paint m$level
    }
    for {set level $low} {$level < $high} {incr level} {
        paint via$level
    }
}

# Metal over a transistor's 0.5 um substrate ring, and contacts down its
# two sides, which keeps every part of the ring within 6 um of a contact.
proc tie_ring {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    box [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
    erase m1
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.23}] [expr {$x1 + 0.4}] [expr {$y2 - 0.23}]
    rect psc [expr {$x2 - 0.4}] [expr {$y1 + 0.23}] [expr {$x2 - 0.1}] [expr {$y2 - 0.23}]
}

# ============================================================================
# Doubler
# ============================================================================
begin doubler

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

# ============================================================================
# Quad
# ============================================================================
begin quad

# ---------------------------------------------------------------- quad devices
pcell q2   npn13G2  Nx=2
pcell q1   npn13G2  Nx=1
pcell cc   cmim     w=${couple_side}u  l=${couple_side}u
pcell cb   cmim     w=${bypass_side}u  l=${bypass_side}u
pcell ct   cmim     w=${tune_side}u    l=${tune_side}u
pcell ctr  cmim     w=${trap_side}u    l=${trap_side}u
pcell rl   rppd     w=${load_w}u       l=${load_l}u  b=0
pcell rb   rppd     w=${bias_w}u       l=${bias_l}u  b=0
pcell mt   nmos     w=120u             l=0.25u       ng=24
pcell md   nmos     w=6u               l=0.25u       ng=2
pcell ms   nmosHV   w=${switch_w}u     l=0.45u       ng=$switch_ng

load $cell -silent

# ---------------------------------------------------------------- switching quad
# One row in the order Q1 Q3 Q4 Q2: the ea pair at the ends, the eb pair in
# the middle. The mirror about x = 0 swaps outp with outn and bp with bn.
# Each entry gives the centre, the collector rail and the emitter rail.
set pitch 8.55
set row [list \
    Q1 [expr {-1.5 * $pitch}] low  ea \
    Q3 [expr {-0.5 * $pitch}] high eb \
    Q4 [expr { 0.5 * $pitch}] high eb \
    Q2 [expr { 1.5 * $pitch}] low  ea]

set low_rail   {5.0 5.8}
set high_rail  {7.4 8.2}
set base_rail  {-4.9 -4.1}
set eb_rail    {-6.6 -5.8}
set ea_rail    {-8.4 -7.6}

foreach {name c collector emitter} $row {
    place q2 [expr {$c - 0.925}] 0
    tie_ring [expr {$c - 4.075}] -3.13 [expr {$c + 4.075}] 3.58

    # collector
    lassign [set ${collector}_rail] bottom top
    rect m1 [expr {$c - 0.6}] 1.02 [expr {$c + 0.6}] 2.6
    via_stack 1 2 [expr {$c - 0.4}] 1.8 [expr {$c + 0.4}] 2.4
    rect m2 [expr {$c - 0.4}] 1.7 [expr {$c + 0.4}] $top
    via_stack 2 3 [expr {$c - 0.3}] [expr {$bottom + 0.1}] [expr {$c + 0.3}] [expr {$top - 0.1}]

    # base
    rect m1 [expr {$c - 0.6}] -2.4 [expr {$c + 0.6}] -1.02
    via_stack 1 2 [expr {$c - 0.4}] -2.2 [expr {$c + 0.4}] -1.6
    rect m2 [expr {$c - 0.4}] [lindex $base_rail 0] [expr {$c + 0.4}] -1.5

    # emitter, one strap from each end of its Metal2
    set bottom [lindex [set ${emitter}_rail] 0]
    foreach {x1 x2} [list [expr {$c - 1.8}] [expr {$c - 1.0}] [expr {$c + 1.0}] [expr {$c + 1.8}]] {
        via_stack 2 3 [expr {$x1 + 0.05}] -0.685 [expr {$x2 - 0.05}] 0.67
        rect m3 $x1 $bottom $x2 0.72
    }
}

# ground between neighbouring rings
for {set k -1} {$k <= 1} {incr k} {
    set x [expr {$k * $pitch}]
    rect m1 [expr {$x - $pitch / 2 + 3.575}] -3.13 [expr {$x + $pitch / 2 - 3.575}] 3.58
}

# ---------------------------------------------------------------- collector rails
# The rails change places at the axis, so each output takes an end
# transistor from the low rail and a middle one from the high rail, and
# outn crosses outp once on Metal4.
set ends   [expr {1.5 * $pitch + 0.4}]
set middle [expr {0.5 * $pitch + 0.4}]
rect m3 -$ends    5.0  -0.6     5.8
rect m3 -1.4      5.0  -0.6     8.2
rect m3 -1.4      7.4  $middle  8.2
rect m3 -$middle  7.4  -2.2     8.2
rect m3  0.2      5.0  $ends    5.8
via_stack 3 4 -3.0 7.5 -2.3 8.1
rect m4 -3.0 6.1 -2.3 8.1
rect m4 -3.0 6.1  0.9 6.8
rect m4  0.2 5.1  0.9 6.8
via_stack 3 4 0.25 5.1 0.85 5.7

# ---------------------------------------------------------------- base and emitter rails
set base_end 17.6
rect m2 -$base_end -4.9 [expr {-0.5 * $pitch + 0.4}] -4.1
rect m2 [expr {0.5 * $pitch - 0.4}] -4.9 $base_end -4.1
rect m3 [expr {-0.5 * $pitch - 1.8}] -6.6 [expr {0.5 * $pitch + 1.8}] -5.8
rect m3 [expr {-1.5 * $pitch - 1.8}] -8.4 [expr {1.5 * $pitch + 1.8}] -7.6

# ---------------------------------------------------------------- coupling capacitors and base resistors
set bottom_edge  -22.0
set plate_edge    19.6
set plate        [expr {$couple_side + 1.2}]
set west_edge    [expr {-$plate_edge - $plate}]
set east_edge    [expr { $plate_edge + $plate}]

place cc [expr {-$plate_edge - 0.6 - $couple_side}] [expr {$bottom_edge + 0.6}]
place cc [expr { $plate_edge + 0.6}] [expr {$bottom_edge + 0.6}]

# bottom plates to the base rails
foreach side {-1 1} {
    set tab [lsort -real [list [expr {$side * $plate_edge}] [expr {$side * 16.9}]]]
    set via [lsort -real [list [expr {$side * 17.6}] [expr {$side * 17.0}]]]
    rect m5 [lindex $tab 0] -5.0 [lindex $tab 1] -4.0
    via_stack 2 5 [lindex $via 0] -4.8 [lindex $via 1] -4.2
}

# Rp and Rn from the vbq rail up to the base rails
set bias_origin -10.2
set bias_top    [expr {$bias_origin + $bias_l + 0.13}]
foreach x {-16.0 16.0} {
    place rb [expr {$x - $bias_w / 2}] $bias_origin
    rect m1 [expr {$x - 0.3}] $bias_top [expr {$x + 0.3}] -4.1
    via_stack 1 2 [expr {$x - 0.2}] -4.8 [expr {$x + 0.2}] -4.2
    rect m1 [expr {$x - 0.3}] -11.1 [expr {$x + 0.3}] [expr {$bias_origin - 0.13}]
    via_stack 1 2 [expr {$x - 0.2}] -11.0 [expr {$x + 0.2}] -10.5
}
rect m2 -16.3 -11.2 18.9 -10.4

# ---------------------------------------------------------------- tail sink
# Mt's fingers alternate source and drain at a 0.63 um pitch, sources first.
set sink_x   -7.71
set sink_y  -18.5
set diode_x -10.6

place mt $sink_x  $sink_y
place md $diode_x $sink_y

for {set k 0} {$k <= 24} {incr k} {
    set x [expr {$sink_x + 0.15 + 0.63 * $k}]
    if {$k % 2 == 0} {
        rect m1 [expr {$x - 0.08}] -19.3 [expr {$x + 0.08}] $sink_y
    } else {
        rect m1 [expr {$x - 0.105}] -17.9 [expr {$x + 0.105}] -14.1
        rect via1 [expr {$x - 0.1}] -17.8 [expr {$x + 0.1}] -14.2
    }
}
rect m2 -7.3 -18.0 7.3 -14.0

# gate strap above the fingers
set strap [expr {$sink_y + 5.1}]
rect poly [expr {$sink_x + 0.34}] $strap [expr {$sink_x + 15.08}] [expr {$strap + 0.8}]
rect pc   [expr {$sink_x + 0.44}] [expr {$strap + 0.35}] [expr {$sink_x + 14.98}] [expr {$strap + 0.65}]
rect m1   [expr {$sink_x + 0.34}] [expr {$strap + 0.2}] [expr {$sink_x + 15.08}] [expr {$strap + 0.8}]
via_stack 1 2 -7.4 [expr {$strap + 0.2}] -6.8 [expr {$strap + 0.8}]

# Md, gate and drain on one strap
foreach k {0 2} {
    set x [expr {$diode_x + 0.15 + 0.63 * $k}]
    rect m1 [expr {$x - 0.08}] -19.3 [expr {$x + 0.08}] $sink_y
}
set strap [expr {$sink_y + 3.1}]
rect poly [expr {$diode_x + 0.34}] $strap [expr {$diode_x + 1.22}] [expr {$strap + 0.8}]
rect pc   [expr {$diode_x + 0.44}] [expr {$strap + 0.35}] [expr {$diode_x + 1.12}] [expr {$strap + 0.65}]
rect m1   [expr {$diode_x + 0.1}] [expr {$strap + 0.2}] [expr {$diode_x + 1.46}] [expr {$strap + 0.8}]
rect m1   [expr {$diode_x + 0.7}] [expr {$sink_y + 3.0}] [expr {$diode_x + 0.86}] [expr {$strap + 0.2}]
via_stack 1 2 -10.2 [expr {$strap + 0.2}] -9.6 [expr {$strap + 0.8}]
rect m2 -10.2 [expr {$strap + 0.2}] -9.6 -12.6
rect m2 -10.2 -13.2 -6.8 -12.6

# ground bar and its substrate tie, and ground up both sides to the row;
# each side joins its end ring over the ring's full height, because a slit
# beside the 0.6 um side would need 0.22 um (M1.e)
rect m1  -17.7 -19.9   17.7 -19.3
rect psd -17.7 -19.85  17.7 -19.35
rect psc -17.5 -19.75  17.5 -19.45
rect m1  -17.7 -19.9  -17.1  3.58
rect m1   17.1 -19.9   17.7 21.2
rect m1  -17.7 -3.13 [expr {-1.5 * $pitch - 3.575}] 3.58
rect m1  [expr {1.5 * $pitch + 3.575}] -3.13 17.7 3.58

# ---------------------------------------------------------------- load, tuning and trap
set load_y     11.0
set load_top   [expr {$load_y + $load_l + 0.43}]
set vcc_bottom [expr {$load_top + 0.36}]
set vcc_top    [expr {$load_top + 1.16}]
set top_edge   35.0
set tap        [expr {0.5 * $pitch}]

# RLn and RLp over the middle pair, supply contacts at both ends of each
foreach c [list -$tap $tap] {
    place rl [expr {$c - $load_w / 2}] $load_y
    rect m1 [expr {$c - 0.6}] 9.9 [expr {$c + 0.6}] [expr {$load_y - 0.13}]
    via_stack 1 3 [expr {$c - 0.4}] 10.0 [expr {$c + 0.4}] 10.6
    foreach x [list [expr {$c - $load_w / 2 + 0.3}] [expr {$c + $load_w / 2 - 0.9}]] {
        rect m1 [expr {$x - 0.05}] [expr {$load_top - 0.3}] [expr {$x + 0.65}] $vcc_top
        via_stack 1 2 $x [expr {$vcc_bottom + 0.1}] [expr {$x + 0.6}] [expr {$vcc_top - 0.1}]
    }
}

# outputs from the high rail to the top edge
rect m3 [expr {-$tap - 0.4}] 7.4 [expr {-$tap + 0.4}] $top_edge
rect m3 [expr { $tap - 0.4}] 7.4 [expr { $tap + 0.4}] $top_edge

# Ct in two halves on the axis above the supply rail. The lower half has
# its top plate on outp and the upper half on outn, so that each output
# carries one top and one bottom plate.
set tune_gap  2.4
set tune_y    [expr {$vcc_top + 1.1}]
set tune_low  [expr {$tune_y + $tune_side / 2}]
set tune_high [expr {$tune_low + $tune_side + $tune_gap}]
set plate_x   [expr {$tune_side / 2 + 0.3}]
place ct [expr {-$tune_side / 2}] $tune_y
place ct [expr {-$tune_side / 2}] [expr {$tune_y + $tune_side + $tune_gap}]

foreach {side centre} [list 1 $tune_low -1 $tune_high] {
    set top    [expr { $side * $tap}]
    set bottom [expr {-$side * $tap}]

    # top plate to its own output on TopMetal1
    via_stack 3 5 [expr {$top - 0.4}] [expr {$centre - 0.5}] [expr {$top + 0.4}] [expr {$centre + 0.5}]
    rect m5 [expr {$top - 0.525}] [expr {$centre - 0.6}] [expr {$top + 0.525}] [expr {$centre + 0.6}]
    rect {m6 via5} [expr {$top - 0.425}] [expr {$centre - 0.5}] [expr {$top + 0.425}] [expr {$centre + 0.5}]
    set near [expr {-$side * $tune_side / 2}]
    set far  [expr {$top + $side * 0.8}]
    rect m6 [expr {min($near, $far)}] [expr {$centre - 0.9}] [expr {max($near, $far)}] [expr {$centre + 0.9}]

    # bottom plate to the other output on Metal5
    via_stack 3 5 [expr {$bottom - 0.4}] [expr {$centre - 0.5}] [expr {$bottom + 0.4}] [expr {$centre + 0.5}]
    rect m5 [expr {min($bottom - $side * 0.525, -$side * $plate_x)}] [expr {$centre - 0.6}] \
        [expr {max($bottom - $side * 0.525, -$side * $plate_x)}] [expr {$centre + 0.6}]
}

# Ctr in two halves in the top left corner, each net on one top and one
# bottom plate: trapp on the left top plate and, over a Metal5 bridge above
# them, on the right bottom plate; trapn the other way round below them.
set trap_right [expr {-$tap - 3.325}]
set trap_b     [expr {$trap_right - $trap_side}]
set trap_a     [expr {$trap_b - 2.4 - $trap_side}]
set trap_y     [expr {$top_edge - 3.4 - $trap_side}]
set trap_pin_a [expr {$trap_a + $trap_side / 2}]
set trap_pin_b [expr {$trap_b + $trap_side / 2}]
place ctr $trap_a $trap_y
place ctr $trap_b $trap_y

proc trap_via {x y} {
    rect m5 [expr {$x - 0.525}] [expr {$y - 0.6}] [expr {$x + 0.525}] [expr {$y + 0.6}]
    rect {m6 via5} [expr {$x - 0.425}] [expr {$y - 0.5}] [expr {$x + 0.425}] [expr {$y + 0.5}]
}

set bridge_y [expr {$top_edge - 1.3}]
set tab_x    [expr {$trap_b + 2.0}]
rect m6 [expr {$trap_pin_a - 1.0}] [expr {$trap_y + 2.0}] [expr {$trap_pin_a + 1.0}] $top_edge
rect m5 $tab_x [expr {$trap_y + $trap_side}] [expr {$tab_x + 1.0}] [expr {$bridge_y + 0.5}]
rect m5 [expr {$trap_pin_a - 0.525}] [expr {$bridge_y - 0.5}] [expr {$tab_x + 1.0}] [expr {$bridge_y + 0.5}]
trap_via $trap_pin_a $bridge_y

set bridge_y [expr {$trap_y - 1.6}]
set tab_x    [expr {$trap_pin_a - 0.5}]
rect m6 [expr {$trap_pin_b - 1.0}] [expr {$bridge_y - 0.9}] [expr {$trap_pin_b + 1.0}] $top_edge
rect m5 $tab_x [expr {$bridge_y - 0.5}] [expr {$tab_x + 1.0}] $trap_y
rect m5 $tab_x [expr {$bridge_y - 0.5}] [expr {$trap_pin_b + 0.525}] [expr {$bridge_y + 0.5}]
trap_via $trap_pin_b $bridge_y

# ---------------------------------------------------------------- bias reference
# Rb1, Qb and Rb2 in one row above Cn, and Cb above them
set ref_y 6.5
place rb [expr {20.25 - $bias_w / 2}] $ref_y
place rb [expr {30.25 - $bias_w / 2}] $ref_y
place q1 25.0 8.5
tie_ring 21.85 5.37 28.15 12.08
set ref_top [expr {$ref_y + $bias_l + 0.13}]

# Qb's collector and base joined on Metal3 over its emitter
rect m1 24.4 9.51 25.6 10.9
via_stack 1 3 24.6 10.0 25.4 10.8
rect m1 24.4 6.1 25.6 7.48
via_stack 1 3 24.6 6.2 25.4 7.0
rect m3 24.6 5.8 25.4 12.3

# vbq to Rb1, and down the right side to the vbq rail
rect m3 18.3 5.8 25.4 6.6
rect m1 19.95 5.8 20.55 6.37
via_stack 1 3 20.05 5.9 20.45 6.3
via_stack 3 4 18.3 5.9 18.9 6.5
rect m4 18.3 -11.2 18.9 6.6
via_stack 2 4 18.3 -11.1 18.9 -10.5

# supply rail from the loads to Rb1
rect m1 19.95 $ref_top 20.55 $vcc_top
via_stack 1 2 20.05 [expr {$vcc_bottom + 0.1}] 20.45 [expr {$vcc_top - 0.1}]
rect m2 [expr {-$tap - $load_w / 2}] $vcc_bottom 20.55 $vcc_top
rect m2 7.6 $vcc_bottom 8.4 $top_edge

# xb through Rb2 to Qb's ring
rect m2 25.925 7.715 30.6 9.27
rect m2 29.9 5.8 30.6 9.27
rect m1 29.95 5.8 30.55 6.37
via_stack 1 2 30.05 5.9 30.45 6.3
rect m1 30.02 $ref_top 32.5 [expr {$ref_top + 0.3}]
via_stack 1 2 31.9 [expr {$ref_top - 0.2}] 32.5 [expr {$ref_top + 0.4}]

# ---------------------------------------------------------------- string switch
# Ms to the right of Rb2, sources down to a tapped ground bar that meets
# Qb's ring, drains up to Metal2 and on to Rb2, gate strap along the top.
set switch_x    33.0
set switch_y     6.0
set switch_top  [expr {$switch_x + 0.34 + 0.83 * ($switch_ng - 1) + 0.45}]
place ms $switch_x $switch_y

for {set k 0} {$k <= $switch_ng} {incr k} {
    set x [expr {$switch_x + 0.15 + 0.83 * $k}]
    if {$k % 2 == 0} {
        rect m1 [expr {$x - 0.08}] [expr {$switch_y - 1.0}] [expr {$x + 0.08}] $switch_y
    } else {
        rect m1 [expr {$x - 0.105}] [expr {$switch_y + 0.9}] [expr {$x + 0.105}] [expr {$switch_y + 4.1}]
        rect via1 [expr {$x - 0.1}] [expr {$switch_y + 1.0}] [expr {$x + 0.1}] [expr {$switch_y + 4.0}]
    }
}
rect m2 31.9 [expr {$switch_y + 0.9}] [expr {$switch_top + 0.2}] [expr {$switch_y + 4.1}]
rect m2 31.9 [expr {$switch_y + 0.9}] 32.5 [expr {$ref_top + 0.4}]

set bar_y [expr {$switch_y - 1.7}]
rect m1  27.65 $bar_y [expr {$switch_top + 0.3}] [expr {$bar_y + 0.7}]
rect m1  27.65 $bar_y 28.15 5.87
rect psd [expr {$switch_x + 0.1}] [expr {$bar_y + 0.1}] [expr {$switch_top + 0.2}] [expr {$bar_y + 0.6}]
rect psc [expr {$switch_x + 0.3}] [expr {$bar_y + 0.2}] $switch_top [expr {$bar_y + 0.5}]

set strap [expr {$switch_y + 5.1}]
rect poly [expr {$switch_x + 0.34}] $strap $switch_top [expr {$strap + 0.8}]
rect pc   [expr {$switch_x + 0.44}] [expr {$strap + 0.35}] [expr {$switch_top - 0.1}] [expr {$strap + 0.65}]
rect m1   [expr {$switch_x + 0.34}] [expr {$strap + 0.2}] $east_edge [expr {$strap + 0.8}]

# Cb, top plate down to vbq, bottom plate to Qb's ring and the ground line
set bypass_x [expr {$plate_edge + 1.6}]
set bypass_y [expr {$top_edge - 1.0 - $bypass_side}]
place cb $bypass_x $bypass_y
via_stack 3 5 24.6 11.5 25.4 12.3
rect m5 24.5 11.4 25.5 12.4
rect via5 24.6 11.5 25.4 12.3
rect m6 24.0 11.0 26.0 [expr {$bypass_y + 1.0}]
rect m1 26.9 11.58 27.9 13.3
via_stack 1 5 26.9 12.7 27.9 13.3
rect m5 26.8 12.6 28.0 [expr {$bypass_y - 0.3}]
via_stack 1 5 17.1 20.1 17.7 21.1
rect m5 17.0 20.0 [expr {$bypass_x - 0.5}] 21.2

# ---------------------------------------------------------------- ports
# Inputs on the side edges, secondary, tail and bias at the bottom edge
# toward the transformer, outputs, trap and supply at the top edge toward
# the coils, and the switch's gate on the east edge. Both secondary leads leave on Metal4, so each couples alike to
# the tail's drain plate.
set lead_y      -9.0

via_stack 3 4 -1.5 -8.3 -0.9 -7.7
rect m4 -1.6 $bottom_edge -0.8 -7.6
via_stack 3 4 0.9 -6.5 1.5 -5.9
rect m4  0.8 $bottom_edge  1.6 -5.8
rect m2 -0.4 $bottom_edge  0.4 -18.0
rect m2 -10.2 $bottom_edge -9.6 -14.6
rect m1 -13.0 $bottom_edge -12.0 -19.3

pin lop   m6 $west_edge [expr {$lead_y - 1.0}] [expr {$west_edge + 1.8}] [expr {$lead_y + 1.0}]
pin lon   m6 [expr {$east_edge - 1.8}] [expr {$lead_y - 1.0}] $east_edge [expr {$lead_y + 1.0}]
pin ea    m4 -1.6 $bottom_edge -0.8 [expr {$bottom_edge + 0.8}]
pin eb    m4  0.8 $bottom_edge  1.6 [expr {$bottom_edge + 0.8}]
pin ct    m2 -0.4 $bottom_edge  0.4 [expr {$bottom_edge + 0.8}]
pin outp  m3 [expr { $tap - 0.4}] [expr {$top_edge - 0.8}] [expr { $tap + 0.4}] $top_edge
pin outn  m3 [expr {-$tap - 0.4}] [expr {$top_edge - 0.8}] [expr {-$tap + 0.4}] $top_edge
pin trapp m6 [expr {$trap_pin_a - 1.0}] [expr {$top_edge - 1.5}] [expr {$trap_pin_a + 1.0}] $top_edge
pin trapn m6 [expr {$trap_pin_b - 1.0}] [expr {$top_edge - 1.5}] [expr {$trap_pin_b + 1.0}] $top_edge
pin ibias m2 -10.2 $bottom_edge -9.6 [expr {$bottom_edge + 0.8}]
pin vcc   m2  7.6 [expr {$top_edge - 0.8}] 8.4 $top_edge
pin gnd   m1 -13.0 $bottom_edge -12.0 [expr {$bottom_edge + 0.8}]
pin on    m1 [expr {$east_edge - 0.8}] [expr {$strap + 0.2}] $east_edge [expr {$strap + 0.8}]

# inner nets that benches probe
label_net vbq m3  24.6  8.0   25.4  8.8
label_net xb  m2  29.9  7.715 30.6  8.5
label_net bp  m2 -12.0 -4.9  -11.2 -4.1
label_net bn  m2  11.2 -4.9   12.0 -4.1

gds write build/layout/$cell.gds
quit -noprompt
