# ----------------------------------------------------------------------------
# phase_gen.layout.tcl    Magic layout of the two-phase generator
# ----------------------------------------------------------------------------

source magic/draw.tcl
source cells/phase_gen/phase_gen.params.tcl
array set p [array get phase_gen]

file mkdir build/mag build/gds
cd build/mag

# A cell left by an earlier run would be painted over, not replaced
file delete -force phase_gen.mag
load phase_gen
snap internal
tech unlock *
box 0 0 0 0

# ----------------------------------------------------------------------------
# Row geometry
# ----------------------------------------------------------------------------

# Rails and taps, bottom to top
set vss_bottom      0.00
set vss_top         0.48
set n_bottom        0.80
set track_pitch     0.46
set p_bottom_gap    0.50
set rail_height     0.48

# Largest device widths set the regions
set n_top_max   [expr {$n_bottom + max($p(driver_n_w), $p(logic_n_w), $p(receiver_w))}]
set local_slot  [expr {$n_top_max + 0.45}]
set track_first [expr {$local_slot + $track_pitch}]
set tracks      5
set middle_top  [expr {$track_first + ($tracks - 1) * $track_pitch + 0.30}]
set p_bottom    [expr {$middle_top + $p_bottom_gap}]
set p_top_max   [expr {$p_bottom + max($p(driver_p_w), $p(nor_p_w), $p(logic_p_w), $p(receiver_w))}]
set vdd_bottom  [expr {$p_top_max + 0.40}]
set vdd_top     [expr {$vdd_bottom + $rail_height}]

proc track {k} {
    global track_first track_pitch
    return [expr {$track_first + $k * $track_pitch}]
}

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

# A column is one gate line crossing an NMOS at the bottom and a PMOS at the
# top. Contacts sit at the edge distance from the gate centre, the source on
# the left and the drain on the right.
proc edge {l} {
    return [expr {max($l, 0.25) / 2.0 + 0.145}]
}

proc half_width {l} {
    return [expr {[edge $l] + 0.145}]
}

# Gate line from the NMOS to the PMOS, with a poly pad to the left at height y
proc gate_line {x nl nw pl pw} {
    global n_bottom p_bottom
    set ny [expr {$n_bottom + $nw}]
    set py $p_bottom
    draw::rect nmos [expr {$x - $nl / 2.0}] $n_bottom [expr {$x + $nl / 2.0}] $ny
    draw::rect pmos [expr {$x - $pl / 2.0}] $py [expr {$x + $pl / 2.0}] [expr {$py + $pw}]
    draw::rect poly [expr {$x - $nl / 2.0}] [expr {$n_bottom - 0.13}] [expr {$x + $nl / 2.0}] $n_bottom
    draw::rect poly [expr {$x - $pl / 2.0}] [expr {$py + $pw}] [expr {$x + $pl / 2.0}] [expr {$py + $pw + 0.13}]
    set wide [expr {max($nl, $pl)}]
    draw::rect poly [expr {$x - $nl / 2.0}] $ny [expr {$x + $nl / 2.0}] [expr {$ny + 0.10}]
    draw::rect poly [expr {$x - $wide / 2.0}] [expr {$ny + 0.10}] [expr {$x + $wide / 2.0}] $py
}

proc gate_pad {x l y} {
    set pad_x [expr {$x - [edge $l]}]
    draw::polycontact $pad_x $y
    draw::rect poly [expr {$pad_x}] [expr {$y - 0.165}] $x [expr {$y + 0.165}]
    return $pad_x
}

# Diffusion of one device with contacts on both sides; l sets the contact
# distance and gate the drawn channel length
proc device_diffusion {type x l gate y w} {
    set h [half_width $l]
    set layer [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    draw::rect $layer [expr {$x - $h}] $y [expr {$x - $gate / 2.0}] [expr {$y + $w}]
    draw::rect $layer [expr {$x + $gate / 2.0}] $y [expr {$x + $h}] [expr {$y + $w}]
    draw::diffcontact $type [expr {$x - [edge $l]}] $y $w
    draw::diffcontact $type [expr {$x + [edge $l]}] $y $w
}

# Source strap of a contact to its rail
proc strap_to_vss {x} {
    global n_bottom vss_top
    draw::rect locali [expr {$x - 0.085}] [expr {$vss_top - 0.10}] [expr {$x + 0.085}] [expr {$n_bottom + 0.1}]
}

proc strap_to_vdd {x top} {
    global vdd_bottom
    draw::rect locali [expr {$x - 0.085}] [expr {$top - 0.1}] [expr {$x + 0.085}] [expr {$vdd_bottom + 0.10}]
}

# Drain line from the NMOS contact up to the PMOS contact
proc drain_line {x} {
    global n_bottom p_bottom
    draw::rect locali [expr {$x - 0.085}] [expr {$n_bottom + 0.1}] [expr {$x + 0.085}] [expr {$p_bottom + 0.1}]
}

# Inverter column; returns the gate pad x and the drain x
proc inverter {x nw nl pw pl pad_y} {
    global n_bottom p_bottom
    gate_line $x $nl $nw $pl $pw
    device_diffusion n $x [expr {max($nl, $pl)}] $nl $n_bottom $nw
    device_diffusion p $x [expr {max($nl, $pl)}] $pl $p_bottom $pw
    set e [edge [expr {max($nl, $pl)}]]
    strap_to_vss [expr {$x - $e}]
    strap_to_vdd [expr {$x - $e}] [expr {$p_bottom + $pw}]
    drain_line [expr {$x + $e}]
    set pad [gate_pad $x [expr {max($nl, $pl)}] $pad_y]
    return [list $pad [expr {$x + $e}]]
}

# Horizontal li jumper in the middle from a drain line to the next gate pad
proc jumper {x1 x2 y} {
    draw::rect locali [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
}

# ----------------------------------------------------------------------------
# Column positions
# ----------------------------------------------------------------------------

set pitch       1.10
set ln          $p(n_l)
set lp          $p(p_l)
set lr          $p(receiver_l)
set step_rx     [expr {[half_width $lp] + 0.27 + [half_width $lr]}]

set x 0.90
set column(clock)  $x ; set x [expr {$x + $pitch}]
set column(enable) $x ; set x [expr {$x + $pitch + 0.20}]
foreach side {a b} {
    set column($side.nor1) $x ; set x [expr {$x + $pitch}]
    set column($side.nor2) $x ; set x [expr {$x + $pitch}]
    set column($side.nor3) $x ; set x [expr {$x + $pitch}]
    set column($side.delay) $x ; set x [expr {$x + $step_rx}]
    set column($side.receiver) $x ; set x [expr {$x + $step_rx}]
    set column($side.driver1) $x ; set x [expr {$x + $pitch}]
    set column($side.driver2) $x ; set x [expr {$x + $pitch + 0.20}]
}
set logic_right $x

# Tracks: 0 clock, 1 enable-bar, 2 phase 2, 3 clock-bar, 4 phase-1-bar
set t_clock   [track 0]
set t_enb     [track 1]
set t_ph2     [track 2]
set t_clkb    [track 3]
set t_ph1b    [track 4]
set t_en      [track 2]
set t_ph1     [track 3]
set t_ph2b    [track 0]

# ----------------------------------------------------------------------------
# Input inverters
# ----------------------------------------------------------------------------

lassign [inverter $column(clock) $p(logic_n_w) $ln $p(logic_p_w) $lp $t_clock] clock_pad clkb_drain
draw::stack $clock_pad $t_clock
draw::stack $clkb_drain $t_clkb
lassign [inverter $column(enable) $p(logic_n_w) $ln $p(logic_p_w) $lp $t_en] enable_pad enb_drain
draw::stack $enable_pad $t_en
draw::stack $enb_drain $t_enb

# ----------------------------------------------------------------------------
# Two paths
# ----------------------------------------------------------------------------

# NOR of enable-bar, the other phase and the clock (clock-bar on path a),
# then the delay inverter, the resistor, the receiver and two drivers
set vertical_x {}
foreach side {a b} feedback {ph2 ph1} clock {clkb clock} phase {ph1 ph2} {
    set x1 $column($side.nor1)
    set x2 $column($side.nor2)
    set x3 $column($side.nor3)
    set e  [edge $lp]
    set nw $p(logic_n_w)
    set pw $p(nor_p_w)

    # NOR pull-downs, each its own island
    foreach x [list $x1 $x2 $x3] {
        gate_line $x $ln $nw $lp $pw
        device_diffusion n $x $lp $ln $n_bottom $nw
        strap_to_vss [expr {$x - $e}]
    }

    # Pull-down drains joined on metal1 inside the NMOS row
    set y_bus [expr {$n_bottom + $nw / 2.0}]
    foreach x [list $x1 $x2 $x3] {
        draw::mcon [expr {$x + $e}] $y_bus
    }
    draw::rect metal1 [expr {$x1 + $e - 0.14}] [expr {$y_bus - 0.16}] [expr {$x3 + $e + 0.14}] [expr {$y_bus + 0.16}]

    # Pull-up stack on one diffusion
    draw::rect pdiff [expr {$x1 - [half_width $lp]}] $p_bottom [expr {$x3 + [half_width $lp]}] [expr {$p_bottom + $pw}]
    draw::diffcontact p [expr {$x1 - $e}] $p_bottom $pw
    draw::diffcontact p [expr {$x3 + $e}] $p_bottom $pw
    strap_to_vdd [expr {$x1 - $e}] [expr {$p_bottom + $pw}]
    drain_line [expr {$x3 + $e}]

    # NOR inputs
    set pad1 [gate_pad $x1 $lp $t_enb]
    draw::stack $pad1 $t_enb
    set pad2 [gate_pad $x2 $lp [set t_$feedback]]
    draw::stack $pad2 [set t_$feedback]
    set pad3 [gate_pad $x3 $lp [set t_$clock]]
    draw::stack $pad3 [set t_$clock]
    set nor_out [expr {$x3 + $e}]

    # Delay inverter
    lassign [inverter $column($side.delay) $p(logic_n_w) $ln $p(logic_p_w) $lp $local_slot] delay_pad delay_drain
    jumper $nor_out $delay_pad $local_slot
    draw::stack $delay_drain $local_slot

    # Receiver after the resistor
    lassign [inverter $column($side.receiver) $p(receiver_w) $lr $p(receiver_w) $lr $local_slot] receiver_pad receiver_drain
    draw::stack $receiver_pad $local_slot

    # Drivers
    lassign [inverter $column($side.driver1) $p(driver_n_w) $ln $p(driver_p_w) $lp $local_slot] driver1_pad driver1_drain
    jumper $receiver_drain $driver1_pad $local_slot
    lassign [inverter $column($side.driver2) $p(driver_n_w) $ln $p(driver_p_w) $lp $local_slot] driver2_pad driver2_drain
    jumper $driver1_drain $driver2_pad $local_slot
    draw::stack $driver1_drain [set t_${phase}b]
    draw::stack $driver2_drain [set t_$phase]

    lappend vertical_x $delay_drain $receiver_pad
}

# ----------------------------------------------------------------------------
# Horizontal tracks on metal2
# ----------------------------------------------------------------------------

proc track_wire {y x1 x2} {
    draw::rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.13}] [expr {$x2 + 0.16}] [expr {$y + 0.13}]
}

set left  0.20
set right [expr {$logic_right + 0.20}]
set e [edge $lp]

track_wire $t_clock $left $column(b.nor3)
track_wire $t_en    $left [expr {$column(enable) - $e}]
track_wire $t_clkb  [expr {$column(clock) + $e}] [expr {$column(a.nor3) - $e}]
track_wire $t_enb   [expr {$column(enable) + $e}] [expr {$column(b.nor1) - $e}]
track_wire $t_ph2   [expr {$column(a.nor2) - $e}] $right
track_wire $t_ph1   [expr {$column(a.driver2) + $e}] $right
track_wire $t_ph1b  [expr {$column(a.driver1) + $e}] $right
track_wire $t_ph2b  [expr {$column(b.driver1) + $e}] $right

# ----------------------------------------------------------------------------
# Resistors below the row
# ----------------------------------------------------------------------------

# Four m1 channel rows under the VSS rail carry the resistor ends to the left,
# where short m2 drops reach the contact heads.
set channel_top  -0.55
set row_top      -2.95
set row_pitch     1.00
set resistor_x    0.40
set drop_x        {0.75 1.25 1.75 2.25}
set resistor_rows {}

foreach k {0 1 2 3} {
    lappend resistor_rows [expr {$row_top - $k * $row_pitch}]
}
set heads {}
foreach y $resistor_rows {
    lappend heads [draw::xres $resistor_x $y $p(delay_l)]
}
set width [expr {max($right + 0.30, [lindex [lindex $heads 0] 3] + 0.40)}]

# Series joints at the right-hand heads
foreach pair {{0 1} {2 3}} {
    lassign $pair upper lower
    set x [expr {[lindex [lindex $heads $upper] 2] + 1.0}]
    draw::rect locali [expr {$x - 0.085}] [expr {[lindex $resistor_rows $lower] - 0.15}] \
                      [expr {$x + 0.085}] [expr {[lindex $resistor_rows $upper] + 0.15}]
}

# Ends: delay drain to the top of each pair, the bottom of each pair to the receiver
foreach k {0 1 2 3} logic_x $vertical_x {
    set y_channel [expr {$channel_top - $k * 0.46}]
    set y_row     [lindex $resistor_rows $k]
    set x_drop    [lindex $drop_x $k]
    draw::rect metal2 [expr {$logic_x - 0.16}] [expr {$y_channel - 0.13}] [expr {$logic_x + 0.16}] $local_slot
    draw::via1 $logic_x $y_channel
    draw::rect metal1 [expr {$x_drop - 0.14}] [expr {$y_channel - 0.16}] [expr {$logic_x + 0.14}] [expr {$y_channel + 0.16}]
    draw::via1 $x_drop $y_channel
    draw::rect metal2 [expr {$x_drop - 0.16}] $y_row [expr {$x_drop + 0.16}] $y_channel
    draw::stack $x_drop $y_row
}

# ----------------------------------------------------------------------------
# Rails, taps and well
# ----------------------------------------------------------------------------

proc rail {bottom top width tap contact} {
    draw::rect metal1 0 $bottom $width $top
    draw::rect locali 0.10 [expr {$bottom + 0.075}] [expr {$width - 0.10}] [expr {$top - 0.075}]
    draw::rect $tap 0.20 [expr {$bottom + 0.095}] [expr {$width - 0.20}] [expr {$top - 0.095}]
    draw::rect $contact 0.40 [expr {$bottom + 0.155}] [expr {$width - 0.40}] [expr {$top - 0.155}]
    draw::rect viali 0.40 [expr {$bottom + 0.155}] [expr {$width - 0.40}] [expr {$top - 0.155}]
}

rail $vss_bottom $vss_top $width psubdiff psubdiffcont
rail $vdd_bottom $vdd_top $width nsubdiff nsubdiffcont
draw::rect nwell 0 [expr {$p_bottom - 0.35}] $width [expr {$vdd_top + 0.20}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2 index} {
    draw::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

set x_in  [expr {$left - 0.16}]
set x_out [expr {$right + 0.16}]
pin CLK  metal2 $x_in [expr {$t_clock - 0.13}] [expr {$x_in + 0.32}] [expr {$t_clock + 0.13}] 1
pin EN   metal2 $x_in [expr {$t_en - 0.13}]    [expr {$x_in + 0.32}] [expr {$t_en + 0.13}]    2
pin PH1  metal2 [expr {$x_out - 0.32}] [expr {$t_ph1 - 0.13}]  $x_out [expr {$t_ph1 + 0.13}]  3
pin PH1B metal2 [expr {$x_out - 0.32}] [expr {$t_ph1b - 0.13}] $x_out [expr {$t_ph1b + 0.13}] 4
pin PH2  metal2 [expr {$x_out - 0.32}] [expr {$t_ph2 - 0.13}]  $x_out [expr {$t_ph2 + 0.13}]  5
pin PH2B metal2 [expr {$x_out - 0.32}] [expr {$t_ph2b - 0.13}] $x_out [expr {$t_ph2b + 0.13}] 6
pin VDD  metal1 0 $vdd_bottom 0.50 $vdd_top 7
pin VSS  metal1 0 $vss_bottom 0.50 $vss_top 8

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

select top cell
puts "phase_gen: [format %.2f $width] um by [format %.2f [expr {$vdd_top - [lindex $resistor_rows end] + 0.5}]] um"
save phase_gen
gds write ../gds/phase_gen.gds
quit -noprompt
