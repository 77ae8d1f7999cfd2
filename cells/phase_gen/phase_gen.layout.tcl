# ----------------------------------------------------------------------------
# phase_gen.layout.tcl    Magic layout of the two-phase generator
# ----------------------------------------------------------------------------

source magic/draw.tcl
source cells/phase_gen/phase_gen.params.tcl
array set p [array get phase_gen]

set segments $p(delay_segments)
if {$segments != int($segments) || $segments < 2 || int($segments) % 2 != 0} {
    puts stderr "phase_gen: delay_segments must be an even count of 2 or more, got $segments"
    exit 1
}
set segments [expr {int($segments)}]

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

# Each path is one row, drawn here with its NMOS at the bottom. Path A is
# mirrored above path B so that the two rows share the VDD rail and the well.
set vss_top     0.48
set n_bottom    0.80
set n_top       [expr {$n_bottom + max($p(logic_n_w), $p(driver_n_w))}]

# Two gate-contact levels between the diffusions. The first driver's two
# gates and the NOR's staggered inputs need both; li to li sets the gaps.
set y_low       [expr {$n_top + 0.355}]
set y_high      [expr {$y_low + 0.55}]
set p_bottom    [expr {$y_high + 0.355}]
set p_top       [expr {$p_bottom + max($p(logic_p_w), $p(nor_p_w), $p(driver_p_w))}]
set vdd_bottom  [expr {$p_top + 0.40}]
set vdd_top     [expr {$vdd_bottom + 0.48}]
set axis        [expr {($vdd_bottom + $vdd_top) / 2.0}]
set logic_top   [expr {2.0 * $axis}]

# ----------------------------------------------------------------------------
# Local frame
# ----------------------------------------------------------------------------

# Global x = ox + sx * x and global y = oy + sy * y
proc frame {sx ox sy oy} {
    global frame_sx frame_ox frame_sy frame_oy
    lassign [list $sx $ox $sy $oy] frame_sx frame_ox frame_sy frame_oy
}

proc gx {x} {
    global frame_sx frame_ox
    return [expr {$frame_ox + $frame_sx * $x}]
}

proc gy {y} {
    global frame_sy frame_oy
    return [expr {$frame_oy + $frame_sy * $y}]
}

proc r {layer x1 y1 x2 y2} {
    draw::rect $layer [gx $x1] [gy $y1] [gx $x2] [gy $y2]
}

# Centred shapes are the same in every mirror, so only the centre moves
proc at {what x y} {
    draw::$what [gx $x] [gy $y]
}

proc contact_column {type x y w} {
    set contact [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    r $contact [expr {$x - 0.085}] [expr {$y + 0.06}] [expr {$x + 0.085}] [expr {$y + $w - 0.06}]
    r locali   [expr {$x - 0.085}] [expr {$y - 0.02}] [expr {$x + 0.085}] [expr {$y + $w + 0.02}]
}

proc pad {x y} {
    r poly     [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    r polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r locali   [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# Horizontal li at a contact level, as tall as a pad so that it leaves no notch
proc jumper {x1 x2 y} {
    r locali [expr {min($x1, $x2) - 0.085}] [expr {$y - 0.165}] [expr {max($x1, $x2) + 0.085}] [expr {$y + 0.165}]
}

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

# Contacts sit at the edge distance from the gate centre, the source on the
# left and the drain on the right; the diffusion ends 0.145 um beyond them.
proc edge {nl pl} {
    return [expr {max($nl, $pl) / 2.0 + 0.145}]
}

proc half_width {nl pl} {
    return [expr {[edge $nl $pl] + 0.145}]
}

proc strap_to_vss {x} {
    global n_bottom vss_top
    r locali [expr {$x - 0.085}] [expr {$vss_top - 0.10}] [expr {$x + 0.085}] [expr {$n_bottom + 0.1}]
}

proc strap_to_vdd {x top} {
    global vdd_bottom
    r locali [expr {$x - 0.085}] [expr {$top - 0.1}] [expr {$x + 0.085}] [expr {$vdd_bottom + 0.10}]
}

proc nmos_device {x w l e} {
    global n_bottom
    set h [expr {$e + 0.145}]
    r ndiff [expr {$x - $h}] $n_bottom [expr {$x - $l / 2.0}] [expr {$n_bottom + $w}]
    r nmos  [expr {$x - $l / 2.0}] $n_bottom [expr {$x + $l / 2.0}] [expr {$n_bottom + $w}]
    r ndiff [expr {$x + $l / 2.0}] $n_bottom [expr {$x + $h}] [expr {$n_bottom + $w}]
    r poly  [expr {$x - $l / 2.0}] [expr {$n_bottom - 0.13}] [expr {$x + $l / 2.0}] $n_bottom
    contact_column n [expr {$x - $e}] $n_bottom $w
    contact_column n [expr {$x + $e}] $n_bottom $w
    strap_to_vss [expr {$x - $e}]
}

proc pmos_device {x w l e} {
    global p_bottom
    set h [expr {$e + 0.145}]
    r pdiff [expr {$x - $h}] $p_bottom [expr {$x - $l / 2.0}] [expr {$p_bottom + $w}]
    r pmos  [expr {$x - $l / 2.0}] $p_bottom [expr {$x + $l / 2.0}] [expr {$p_bottom + $w}]
    r pdiff [expr {$x + $l / 2.0}] $p_bottom [expr {$x + $h}] [expr {$p_bottom + $w}]
    r poly  [expr {$x - $l / 2.0}] [expr {$p_bottom + $w}] [expr {$x + $l / 2.0}] [expr {$p_bottom + $w + 0.13}]
    contact_column p [expr {$x - $e}] $p_bottom $w
    contact_column p [expr {$x + $e}] $p_bottom $w
    strap_to_vdd [expr {$x - $e}] [expr {$p_bottom + $w}]
}

# Inverter with one gate; its pad sits on the source side at level y.
# With split drains the NMOS and PMOS drains stay apart.
proc inverter {x nw nl pw pl y {drains joined}} {
    global n_bottom p_bottom
    set e [edge $nl $pl]
    nmos_device $x $nw $nl $e
    pmos_device $x $pw $pl $e
    set wide [expr {max($nl, $pl)}]
    set n_end [expr {$n_bottom + $nw}]
    r poly [expr {$x - $nl / 2.0}] $n_end [expr {$x + $nl / 2.0}] [expr {$n_end + 0.10}]
    r poly [expr {$x - $wide / 2.0}] [expr {$n_end + 0.10}] [expr {$x + $wide / 2.0}] $p_bottom
    r poly [expr {$x - $e}] [expr {$y - 0.165}] $x [expr {$y + 0.165}]
    pad [expr {$x - $e}] $y
    if {$drains eq "joined"} {
        r locali [expr {$x + $e - 0.085}] [expr {$n_bottom + 0.1}] [expr {$x + $e + 0.085}] [expr {$p_bottom + 0.1}]
    }
    return [list [expr {$x - $e}] [expr {$x + $e}]]
}

# Inverter with its NMOS gate contacted at the low level and its PMOS gate
# at the high level, both on the source side
proc split_inverter {x nw nl pw pl} {
    global n_bottom p_bottom y_low y_high
    set e [edge $nl $pl]
    nmos_device $x $nw $nl $e
    pmos_device $x $pw $pl $e
    r poly [expr {$x - $nl / 2.0}] [expr {$n_bottom + $nw}] [expr {$x + $nl / 2.0}] [expr {$y_low + 0.165}]
    r poly [expr {$x - $e}] [expr {$y_low - 0.165}] $x [expr {$y_low + 0.165}]
    r poly [expr {$x - $pl / 2.0}] [expr {$y_high - 0.165}] [expr {$x + $pl / 2.0}] $p_bottom
    r poly [expr {$x - $e}] [expr {$y_high - 0.165}] $x [expr {$y_high + 0.165}]
    pad [expr {$x - $e}] $y_low
    pad [expr {$x - $e}] $y_high
    r locali [expr {$x + $e - 0.085}] [expr {$n_bottom + 0.1}] [expr {$x + $e + 0.085}] [expr {$p_bottom + 0.1}]
    return [list [expr {$x - $e}] [expr {$x + $e}]]
}

# Three-input NOR with a fourth NMOS, the hold device, beyond its third
# gate. The NMOS share one diffusion, drains joined on metal1, and the PMOS
# stack runs on one diffusion from VDD at the left to the pull-up output,
# which ends at the third gate. The two outputs stay apart; the delay
# resistor joins them. Gates g1 and g3 and the hold gate are contacted at
# the low level and g2 at the high level. The first PMOS is first_l long
# and grows to the left of its NMOS.
proc nor3 {x1 pitch nw pw nl pl first_l out_edge} {
    global n_bottom p_bottom y_low y_high
    set e  [edge $nl $pl]
    set xs [list $x1 [expr {$x1 + $pitch}] [expr {$x1 + 2 * $pitch}]]
    set x3 [lindex $xs 2]
    set x4 [expr {$x3 + $pitch}]
    set n_left    [expr {$x1 - $e - 0.145}]
    set vdd_left  [expr {$x1 + $pl / 2.0 - $first_l - 0.145}]
    set p_left    [expr {$vdd_left - 0.145}]
    set p_right   [expr {$x3 + $out_edge + 0.145}]
    set n_right   [expr {$x4 + $out_edge + 0.145}]

    # Diffusions and channels
    r ndiff $n_left $n_bottom $n_right [expr {$n_bottom + $nw}]
    r pdiff $p_left $p_bottom $p_right [expr {$p_bottom + $pw}]
    foreach x $xs l [list $first_l $pl $pl] {
        set p1 [expr {$x + $pl / 2.0 - $l}]
        set p2 [expr {$x + $pl / 2.0}]
        r nmos [expr {$x - $nl / 2.0}] $n_bottom [expr {$x + $nl / 2.0}] [expr {$n_bottom + $nw}]
        r pmos $p1 $p_bottom $p2 [expr {$p_bottom + $pw}]
        r poly [expr {$x - $nl / 2.0}] [expr {$n_bottom - 0.13}] [expr {$x + $nl / 2.0}] $n_bottom
        r poly [expr {$x - $nl / 2.0}] [expr {$n_bottom + $nw}] [expr {$x + $nl / 2.0}] [expr {$p_bottom - 0.13}]
        r poly $p1 [expr {$p_bottom - 0.13}] $p2 $p_bottom
        r poly $p1 [expr {$p_bottom + $pw}] $p2 [expr {$p_bottom + $pw + 0.13}]
    }
    r nmos [expr {$x4 - $nl / 2.0}] $n_bottom [expr {$x4 + $nl / 2.0}] [expr {$n_bottom + $nw}]
    r poly [expr {$x4 - $nl / 2.0}] [expr {$n_bottom - 0.13}] [expr {$x4 + $nl / 2.0}] $n_bottom
    r poly [expr {$x4 - $nl / 2.0}] [expr {$n_bottom + $nw}] [expr {$x4 + $nl / 2.0}] $y_low

    # Pads, staggered so that neighbouring pads keep poly spacing; the
    # middle line is filled from its pad to the PMOS to leave no notch
    foreach x [list {*}$xs $x4] y [list $y_low $y_high $y_low $y_low] {
        pad $x $y
    }
    set x2 [lindex $xs 1]
    r poly [expr {$x2 - 0.135}] $y_high [expr {$x2 + 0.135}] [expr {$p_bottom - 0.13}]

    # NMOS contacts: output, VSS, output, VSS, output
    set mid12 [expr {$x1 + $pitch / 2.0}]
    set mid23 [expr {$x1 + 1.5 * $pitch}]
    set mid34 [expr {$x3 + $pitch / 2.0}]
    set out_n [expr {$x4 + $out_edge}]
    set out_p [expr {$x3 + $out_edge}]
    foreach x [list [expr {$x1 - $e}] $mid12 $mid23 $mid34 $out_n] {
        contact_column n $x $n_bottom $nw
    }
    strap_to_vss $mid12
    strap_to_vss $mid34
    set y_bus [expr {$n_bottom + $nw / 2.0}]
    foreach x [list [expr {$x1 - $e}] $mid23 $out_n] {
        at mcon $x $y_bus
    }
    r metal1 [expr {$x1 - $e - 0.14}] [expr {$y_bus - 0.16}] [expr {$out_n + 0.14}] [expr {$y_bus + 0.16}]

    # PMOS contacts at the ends of the stack
    contact_column p $vdd_left $p_bottom $pw
    contact_column p $out_p $p_bottom $pw
    strap_to_vdd $vdd_left [expr {$p_bottom + $pw}]
    return [list {*}$xs $x4 $out_n $out_p]
}

# ----------------------------------------------------------------------------
# Column positions along a row
# ----------------------------------------------------------------------------

set ln $p(n_l)
set lp $p(p_l)
set gap_diff 0.27

set e_logic    [edge $ln $lp]
set h_logic    [half_width $ln $lp]

# NOR pitch: poly spacing in the stack, contacts between the NMOS gates,
# and a neighbour's pad beside each gate line
set nor_pitch  [expr {max($lp + 0.21, $ln + 0.35, $lp / 2.0 + 0.375)}]
set nor_out    [expr {max($e_logic, 0.345)}]

# A channel at each end carries the clock and enable-bar between the rows,
# clear of the phase nets. The NOR's long first PMOS reaches
# nor_enb_l - lp / 2 + 0.29 um to the left of g1.
set channel     0.60
set x(input)    [expr {$channel + $h_logic + 0.30}]
set x(g1)       [expr {$x(input) + $h_logic + $gap_diff + ($p(nor_enb_l) - $lp / 2.0 + 0.29)}]
set x(g2)       [expr {$x(g1) + $nor_pitch}]
set x(g3)       [expr {$x(g1) + 2 * $nor_pitch}]
set x(hold)     [expr {$x(g3) + $nor_pitch}]
set x(nor_out)  [expr {$x(hold) + $nor_out}]

# Room between the NOR outputs and the first driver for the two resistor
# ends, whose metal2 lines must clear each other's pads
set x(driver1)  [expr {$x(nor_out) + 0.86 + $e_logic}]
set x(driver2)  [expr {$x(driver1) + 2 * $h_logic + $gap_diff}]
set x(end)      [expr {$x(driver2) + $h_logic}]

# Resistor ends: the pull-down output on the NMOS drains' metal1, the
# pull-up output on its jog to the first driver
set x(pulldown) [expr {$x(nor_out) + 0.20}]
set x(pullup)   [expr {$x(pulldown) + 0.50}]

# Path B is path A turned end for end and slid along, so that each row's
# second driver sits over or under the other row's second NOR input
set mirror_x    [expr {$x(g2) + $x(driver2) + $e_logic}]
set logic_right $mirror_x

# ----------------------------------------------------------------------------
# One path
# ----------------------------------------------------------------------------

# Input inverter, NOR and two drivers. Returns the global positions that the
# routing needs.
proc path {side} {
    global p x ln lp nor_pitch nor_out e_logic y_low y_high p_bottom n_bottom
    set nw $p(logic_n_w)
    set pw $p(logic_p_w)

    # Input inverter: CLK on path A, EN on path B
    lassign [inverter $x(input) $nw $ln $pw $lp $y_low] input_pad input_drain

    # NOR: g1 ENB, g2 the other phase, g3 the clock, and the hold gate,
    # which takes the other path's pull-up output
    lassign [nor3 $x(g1) $nor_pitch $nw $p(nor_p_w) $ln $lp $p(nor_enb_l) $nor_out] g1 g2 g3 hold out out_p
    if {$side eq "a"} {
        # Clock-bar on metal1 over the PMOS stack, down to g3
        set y_m1 [expr {$p_bottom + $p(logic_p_w) / 2.0}]
        at mcon $input_drain $y_m1
        at mcon $g3 $y_low
        r metal1 [expr {$input_drain - 0.10}] [expr {$y_m1 - 0.10}] [expr {$g3 + 0.10}] [expr {$y_m1 + 0.10}]
        r metal1 [expr {$g3 - 0.10}] $y_low [expr {$g3 + 0.10}] $y_m1
    } else {
        jumper $input_drain $g1 $y_low
    }

    # First driver. Its NMOS gate takes the pull-down output at the low
    # level and its PMOS gate the pull-up output at the high level.
    lassign [split_inverter $x(driver1) $p(driver_n_w) $ln $p(driver_p_w) $lp] driver1_pad driver1_drain
    r locali [expr {$out - 0.085}] [expr {$n_bottom + 0.1}] [expr {$out + 0.085}] $y_low
    r locali [expr {$out_p - 0.085}] $y_high [expr {$out_p + 0.085}] [expr {$p_bottom + 0.1}]
    jumper $out $driver1_pad $y_low
    jumper $out_p $driver1_pad $y_high
    set y_bus [expr {$n_bottom + $nw / 2.0}]
    r metal1 $out [expr {$y_bus - 0.16}] [expr {$x(pulldown) + 0.14}] [expr {$y_bus + 0.16}]
    at via1 $x(pulldown) $y_bus
    at stack $x(pullup) $y_high

    # Second driver
    lassign [inverter $x(driver2) $p(driver_n_w) $ln $p(driver_p_w) $lp $y_high] driver2_pad driver2_drain
    jumper $driver1_drain $driver2_pad $y_high
    at mcon $driver1_drain $y_low
    at stack $driver2_drain $y_high

    # Inputs reached from metal2 or metal3
    at stack $g2 $y_high
    at stack $hold $y_low
    if {$side eq "a"} {
        at stack3 $input_pad $y_low
        at stack3 $g1 $y_low
    } else {
        at stack $input_pad $y_low
        at stack3 $input_drain $y_high
        at stack3 $g3 $y_low
    }

    return [dict create \
        input    [list [gx $input_pad] [gy $y_low]] \
        enb      [list [gx $input_drain] [gy $y_high]] \
        g1       [list [gx $g1] [gy $y_low]] \
        g2       [list [gx $g2] [gy $y_high]] \
        g3       [list [gx $g3] [gy $y_low]] \
        hold     [list [gx $hold] [gy $y_low]] \
        pulldown [list [gx $x(pulldown)] [gy $y_bus]] \
        pullup  [list [gx $x(pullup)] [gy $y_high]] \
        comp     [list [gx $driver1_drain] [gy $y_low]] \
        phase    [list [gx $driver2_drain] [gy $y_high]]]
}

frame  1 0.0 -1 $logic_top
set a [path a]
frame -1 $mirror_x 1 0.0
set b [path b]
frame  1 0.0 1 0.0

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

rail 0.0 $vss_top $logic_right psubdiff psubdiffcont
rail [expr {$logic_top - $vss_top}] $logic_top $logic_right psubdiff psubdiffcont
rail $vdd_bottom $vdd_top $logic_right nsubdiff nsubdiffcont
draw::rect nwell 0 [expr {$p_bottom - 0.35}] $logic_right [expr {$logic_top - $p_bottom + 0.35}]

# The two VSS rails joined on metal2 in the left-hand channel
set x_strap 0.30
draw::via1 $x_strap [expr {$vss_top / 2.0}]
draw::via1 $x_strap [expr {$logic_top - $vss_top / 2.0}]
draw::rect metal2 [expr {$x_strap - 0.13}] [expr {$vss_top / 2.0}] [expr {$x_strap + 0.13}] [expr {$logic_top - $vss_top / 2.0}]

# ----------------------------------------------------------------------------
# Routing between the rows
# ----------------------------------------------------------------------------

proc m2_path {args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} { break }
        draw::rect metal2 [expr {min($x1, $x2) - 0.10}] [expr {min($y1, $y2) - 0.10}] \
                          [expr {max($x1, $x2) + 0.10}] [expr {max($y1, $y2) + 0.10}]
    }
}

proc m3_path {args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} { break }
        draw::rect metal3 [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] \
                          [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
    }
}

# Each phase straight up or down to the other row's second NOR input
foreach from [list $b $a] to [list $a $b] {
    lassign [dict get $from phase] xp yp
    lassign [dict get $to g2] xg yg
    m2_path $xp $yp $xg $yg
}

# Each pull-up output across to the other row's hold gate, straight up or
# down from the gate and along to the pull-up's own stack
foreach from [list $b $a] to [list $a $b] {
    lassign [dict get $from pullup] xu yu
    lassign [dict get $to hold] xh yh
    m2_path $xh $yh $xh $yu $xu $yu
}

# Clock and enable-bar on metal3 in the end channels and over the outer VSS
# rails, where they cross the phase nets nowhere
set x_channel_left  [expr {$channel / 2.0}]
set x_channel_right [expr {$logic_right - $channel / 2.0}]
set y_bottom    [expr {$vss_top / 2.0}]
set y_top       [expr {$logic_top - $vss_top / 2.0}]
lassign [dict get $a input] x1 y1
lassign [dict get $b g3] x2 y2
m3_path $x1 $y1 $x_channel_left $y1 $x_channel_left $y_bottom $x2 $y_bottom $x2 $y2
lassign [dict get $b enb] x1 y1
lassign [dict get $a g1] x2 y2
m3_path $x1 $y1 $x_channel_right $y1 $x_channel_right $y_top $x2 $y_top $x2 $y2

# ----------------------------------------------------------------------------
# Delay resistors
# ----------------------------------------------------------------------------

# Each path's segments lie in rows beyond its VSS rail, joined end to end
# in a serpentine whose two ends both land at the left-hand heads, under the
# jogs they connect to.
set row_gap    0.60
set row_pitch  1.00
set head       2.16
set body       [expr {$p(delay_l) - 0.16}]
set resistor_right 0.0

foreach info [list $a $b] direction {1 -1} base [list $logic_top 0.0] {
    lassign [dict get $info pulldown] x_down y_down
    lassign [dict get $info pullup] x_up y_up
    set x_start [expr {min($x_down, $x_up) - 0.40}]
    set rows {}
    for {set k 0} {$k < $segments} {incr k} {
        set y [expr {$base + $direction * ($row_gap + $k * $row_pitch)}]
        lappend rows $y
        draw::xres $x_start $y $p(delay_l)
    }
    set x_joint_left  [expr {$x_start + 1.80}]
    set x_joint_right [expr {$x_start + $head + $body + 1.0}]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set x_joint [expr {$k % 2 == 0 ? $x_joint_right : $x_joint_left}]
        draw::rect locali [expr {$x_joint - 0.085}] [expr {[lindex $rows $k] - 0.15 * $direction}] \
                          [expr {$x_joint + 0.085}] [expr {[lindex $rows [expr {$k + 1}]] + 0.15 * $direction}]
    }
    # The pull-down output, whose rise the first driver waits for, takes the
    # far row, where the longer line's capacitance adds most to the delay
    set y_first [lindex $rows 0]
    set y_last  [lindex $rows end]
    draw::stack $x_up $y_first
    draw::stack $x_down $y_last
    m2_path $x_up $y_up $x_up $y_first
    m2_path $x_down $y_down $x_down $y_last
    set resistor_right [expr {max($resistor_right, $x_start + 2 * $head + $body)}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2 index} {
    draw::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc pin_at {name layer point index} {
    lassign $point x y
    set h [expr {$layer eq "metal3" ? 0.15 : 0.10}]
    pin $name $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] $index
}

pin_at CLK  metal3 [list $x_channel_left $axis] 1
pin_at EN   metal2 [dict get $b input] 2
pin_at PH1  metal2 [dict get $a phase] 3
pin_at PH1B metal1 [dict get $a comp] 4
pin_at PH2  metal2 [dict get $b phase] 5
pin_at PH2B metal1 [dict get $b comp] 6
pin VDD metal1 0 $vdd_bottom 0.50 $vdd_top 7
pin VSS metal1 0 0 0.50 $vss_top 8

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

select top cell
set width  [expr {max($logic_right, $resistor_right + 0.20)}]
set height [expr {$logic_top + 2 * ($row_gap + ($segments - 1) * $row_pitch + 0.175)}]
puts "phase_gen: [format %.2f $width] um by [format %.2f $height] um"
save phase_gen
gds write ../gds/phase_gen.gds
quit -noprompt
