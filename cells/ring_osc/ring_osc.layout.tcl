# ----------------------------------------------------------------------------
# ring_osc.layout.tcl    Magic layout of the ring oscillator
# ----------------------------------------------------------------------------

# A failed run must leave no layout behind for the rule to find
file delete -force build/gds/ring_osc.gds

source magic/draw.tcl
source cells/ring_osc/ring_osc.params.tcl
array set p [array get ring_osc]

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

proc fail {message} {
    puts stderr "ring_osc: $message"
    exit 1
}

proc whole {key least most} {
    global p
    set value $p($key)
    if {![string is double -strict $value] || $value != int($value) || $value < $least || $value > $most} {
        fail "$key must be a whole number from $least to $most, got $value"
    }
    return [expr {int($value)}]
}

set starve_count  [whole starve_count 1 64]
set pair_ratio    [whole pair_ratio 1 64]
set copy_count    [whole copy_count 1 16]
set bank_units    [whole bank_units 1 8]
set buffer_first  [whole buffer_first 1 16]
set buffer_ratio  [whole buffer_ratio 1 8]

# Lengths and widths, snapped to the grid. A width under 0.30 um leaves no
# room for a diffusion contact.
foreach key {n_l p_l shutdown_l mirror_l pair_l scm_l kick_l bias_l decap_l bank_l} {
    if {![string is double -strict $p($key)] || $p($key) < 0.15} {
        fail "$key must be a length of 0.15 um or more, got $p($key)"
    }
    set p($key) [draw::snap $p($key)]
}
foreach key {logic_w mirror_w pair_w scm_w bias_w decap_w bank_w} {
    if {![string is double -strict $p($key)] || $p($key) < 0.30} {
        fail "$key must be a width of 0.30 um or more, got $p($key)"
    }
    set p($key) [draw::snap $p($key)]
}

# ----------------------------------------------------------------------------
# Rules and pitches
# ----------------------------------------------------------------------------

# Distances in um. A contact's centre sits gate_to_contact from a gate edge
# and contact_to_end from a diffusion end. Pads, stubs and columns keep the
# spacings below between their centres.
set gate_to_contact  0.14
set contact_to_end   0.145
set gate_space       0.21
set strip_space      0.30
set section_space    0.70
set pad_half         0.135
set pad_level        0.355
set level_step       0.55
set stub_space       0.36
set through_space    0.40
set track_pitch      0.50
set track_clear      0.185
set column_pitch     0.70
set piece_gap        2.00
set rail_height      0.48
set rail_to_track    0.30
set track_to_strip   0.30
set level_to_track   0.50
set edge_margin      1.20
set well_overhang    0.20

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

set devices [dict create]

proc device {name type drain gate source width length {count 1}} {
    global devices p
    if {$type eq "p" && $length < 0.25} {
        fail "$name is a PMOS of L = $length um, under 0.25 um"
    }
    dict set devices $name [dict create type $type d $drain g $gate s $source \
        w [draw::snap $width] l $length count $count]
}

# Enable inverter and shutdown
device MEN_N        n ENB EN  VSS $p(logic_w) $p(n_l)
device MEN_P        p ENB EN  VDD $p(logic_w) $p(p_l)
device MOFF_PB      p PB  EN  VDD $p(logic_w) $p(shutdown_l)
device MOFF_Y       n Y   ENB VSS $p(logic_w) $p(shutdown_l)
device MOFF_PBS     p PBS EN  VDD $p(logic_w) $p(shutdown_l)
device MOFF_NBS     n NBS ENB VSS $p(logic_w) $p(shutdown_l)

# Reference
device MREF_P1      p Y   PB  VDD $p(mirror_w) $p(mirror_l)
device MREF_P2      p PB  PB  VDD $p(mirror_w) $p(mirror_l)
device MREF_P3      p G   PB  VDD $p(mirror_w) $p(mirror_l)
device MREF_M3      n Y   Y   VSS $p(pair_w) $p(pair_l)
device MREF_M4      n PB  Y   X   $p(pair_w) $p(pair_l) $pair_ratio
set cascode {G X2A X2B X2C X}
foreach letter {A B C D} k {0 1 2 3} {
    device MREF_M2$letter n [lindex $cascode $k] G [lindex $cascode [expr {$k + 1}]] $p(scm_w) $p(scm_l)
}
set cascode {X X1A X1B X1C X1D X1E X1F X1G VSS}
foreach letter {A B C D E F G H} k {0 1 2 3 4 5 6 7} {
    device MREF_M1$letter n [lindex $cascode $k] G [lindex $cascode [expr {$k + 1}]] $p(scm_w) $p(scm_l)
}

# Start-up
device MSTART_PRE   p Z   EN  VDD $p(logic_w) $p(shutdown_l)
device MSTART_KICK  n PB  Z   ENB $p(logic_w) $p(kick_l)
device MSTART_SENSE n Z   Y   VSS $p(pair_w) $p(pair_l)

# Bias lines and their decoupling
device MBIAS_COPY   n PBS Y   VSS $p(pair_w) $p(pair_l) $copy_count
device MBIAS_PD     p PBS PBS VDD $p(bias_w) $p(bias_l)
device MBIAS_PC     p NBS PBS VDD $p(bias_w) $p(bias_l)
device MBIAS_ND     n NBS NBS VSS $p(bias_w) $p(bias_l)
device MDECAP_P     p VDD PBS VDD $p(decap_w) $p(decap_l)
device MDECAP_N     n VSS NBS VSS $p(decap_w) $p(decap_l)

# Ring stages and parking; stage 2 is a Schmitt trigger with its starvers at the rails
foreach k {1 3} input {N3 N2} {
    device MS${k}_SWP p SP$k $input VDD $p(logic_w) $p(p_l)
    device MS${k}_STP p N$k  PBS SP$k   $p(bias_w) $p(bias_l) $starve_count
    device MS${k}_STN n N$k  NBS SN$k   $p(bias_w) $p(bias_l) $starve_count
    device MS${k}_SWN n SN$k $input VSS $p(logic_w) $p(n_l)
}
device MS2_STP      p SP2 PBS VDD $p(bias_w) $p(bias_l) $starve_count
device MS2_P1       p MP2 N1  SP2 $p(logic_w) $p(p_l)
device MS2_P2       p N2  N1  MP2 $p(logic_w) $p(p_l)
device MS2_P3       p MP2 N2  VSS $p(logic_w) $p(p_l)
device MS2_N2       n N2  N1  MN2 $p(logic_w) $p(n_l)
device MS2_N1       n MN2 N1  SN2 $p(logic_w) $p(n_l)
device MS2_N3       n MN2 N2  VDD $p(logic_w) $p(n_l)
device MS2_STN      n SN2 NBS VSS $p(bias_w) $p(bias_l) $starve_count
device MPARK1       p N1  EN  VDD $p(logic_w) $p(p_l)
device MPARK2       n N2  ENB VSS $p(logic_w) $p(n_l)
device MPARK3       p N3  EN  VDD $p(logic_w) $p(p_l)

# Capacitor bank
for {set b 0} {$b < 5} {incr b} {
    set units [expr {(1 << $b) * $bank_units}]
    device MB${b}_INN n OB$b "OSC\[$b\]" VSS $p(logic_w) $p(n_l)
    device MB${b}_INP p OB$b "OSC\[$b\]" VDD $p(logic_w) $p(p_l)
    device MB${b}_TGN n N1   OB$b        CB$b $p(logic_w) $p(n_l)
    device MB${b}_TGP p N1   "OSC\[$b\]" CB$b $p(logic_w) $p(p_l)
    device MB${b}_CN  n VSS  CB$b        VSS  $p(bank_w) $p(bank_l) $units
    device MB${b}_CP  p VDD  CB$b        VDD  $p(bank_w) $p(bank_l) $units
}

# Output buffer, each stage with its starvers at the rails
set input N2
for {set k 0} {$k < 3} {incr k} {
    set fingers [expr {$buffer_first * $buffer_ratio ** $k}]
    device MBF${k}_STP p BP$k PBS    VDD   $p(bias_w) $p(bias_l) $fingers
    device MBF${k}_SWP p O$k  $input BP$k  $p(logic_w) $p(p_l)
    device MBF${k}_SWN n O$k  $input BN$k  $p(logic_w) $p(n_l)
    device MBF${k}_STN n BN$k NBS    VSS   $p(bias_w) $p(bias_l) $fingers
    set input O$k
}
device MOUT_N       n CLK O2  VSS $p(logic_w) $p(n_l)
device MOUT_P       p CLK O2  VDD $p(logic_w) $p(p_l)

set ports {EN OSC[4] OSC[3] OSC[2] OSC[1] OSC[0] CLK VDD VSS}
set rail(n) VSS
set rail(p) VDD

# Terminal count of each net, fingers counted, for finding series nodes
foreach name [dict keys $devices] {
    dict with devices $name {
        foreach net [list $s $d] {
            incr uses($net) $count
        }
        set gated($g) 1
    }
}

# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------

# A strip is one diffusion: its type, width and a list of elements, each
# {c NET} for a contact, {i NET} for a series node left without contact, or
# {g NET L DEVICE} for a gate.
proc strip {type width elements} {
    return [dict create type $type w $width elements $elements]
}

# Devices chained in the order given, sharing a contact where the nets meet
# and the widths agree. Each item is a device name, with a finger count if
# only part of the device is placed here, and the net at its left-hand end
# where it starts a strip.
proc chain {items} {
    global devices fingers_placed uses gated ports
    set strips {}
    set elements {}
    set width ""
    set end ""
    set type ""
    set total [llength $items]
    for {set k 0} {$k < $total} {incr k} {
        lassign [lindex $items $k] name fingers lead
        if {![dict exists $devices $name]} {
            fail "chain names no device $name"
        }
        set dev [dict get $devices $name]
        if {$fingers eq ""} {
            set fingers [dict get $dev count]
        }
        if {$fingers < 1} {
            continue
        }
        incr fingers_placed($name) $fingers
        set s [dict get $dev s]
        set d [dict get $dev d]

        # Orientation: continue the strip, or start one whose far end meets the next device
        if {$elements ne "" && $width == [dict get $dev w] && $type eq [dict get $dev type] && $end in [list $s $d]} {
            set first $end
        } else {
            if {$elements ne ""} {
                lappend strips [strip $type $width $elements]
            }
            set type [dict get $dev type]
            set width [dict get $dev w]
            set first $s
            set next [lindex $items [expr {$k + 1}] 0]
            if {$next ne ""} {
                set after [dict get $devices $next]
                set far [expr {$fingers % 2 ? $d : $s}]
                if {$far ni [list [dict get $after s] [dict get $after d]]} {
                    set first $d
                }
            }
            if {$lead ne ""} {
                if {$lead ni [list $s $d]} {
                    fail "$name cannot start a strip at $lead"
                }
                set first $lead
            }
            set elements [list [list c $first]]
        }
        set other [expr {$first eq $s ? $d : $s}]
        set at $first
        for {set f 0} {$f < $fingers} {incr f} {
            lappend elements [list g [dict get $dev g] [dict get $dev l] $name]
            set at [expr {$at eq $first ? $other : $first}]
            lappend elements [list c $at]
        }
        set end $at
    }
    if {$elements ne ""} {
        lappend strips [strip $type $width $elements]
    }

    # Series nodes that join two single devices and nothing else get no contact
    set result {}
    foreach s $strips {
        set list [dict get $s elements]
        for {set k 2} {$k < [llength $list] - 1} {incr k 2} {
            lassign [lindex $list $k] kind net
            set left  [lindex $list [expr {$k - 1}] 3]
            set right [lindex $list [expr {$k + 1}] 3]
            if {$uses($net) == 2 && ![info exists gated($net)] && $net ni $ports
                && [dict get $devices $left count] == 1 && [dict get $devices $right count] == 1} {
                lset list $k [list i $net]
            }
        }
        dict set s elements $list
        lappend result $s
    }
    return $result
}

# Position of each element from the strip's left diffusion edge: a contact
# or node gives its centre, a gate its left and right edges
proc positions {s} {
    global gate_to_contact contact_to_end gate_space pad_half
    set list [dict get $s elements]
    set result {}
    for {set k 0} {$k < [llength $list]} {incr k} {
        set e [lindex $list $k]
        switch [lindex $e 0] {
            c {
                if {$k == 0} {
                    lappend result [list $contact_to_end]
                } else {
                    lappend result [list [expr {[lindex $result end 1] + $gate_to_contact}]]
                }
            }
            i {
                lappend result {}
            }
            g {
                set l [lindex $e 2]
                if {[lindex $list [expr {$k - 1}] 0] eq "c"} {
                    set left [expr {[lindex $result end 0] + $gate_to_contact}]
                } else {
                    # Poly spacing between gates, widened for a pad beside a short gate
                    set before [lindex $list [expr {$k - 2}]]
                    set gap $gate_space
                    if {[lindex $before 1] ne [lindex $e 1]} {
                        set short [expr {min([lindex $before 2], $l) / 2.0}]
                        set gap [expr {$gate_space + max(0.0, $pad_half - $short)}]
                    }
                    set edge [lindex $result end-1 1]
                    set left [expr {$edge + $gap}]
                    lset result end [list [expr {$edge + $gap / 2.0}]]
                }
                lappend result [list $left [expr {$left + $l}]]
            }
        }
    }
    return $result
}

proc strip_length {s} {
    global contact_to_end
    return [expr {[lindex [positions $s] end 0] + $contact_to_end}]
}

# Cut a strip at a contact or node so that the first part is at most
# limit long. Returns {first rest}, or {} where no cut fits.
proc cut {s limit} {
    global gate_to_contact contact_to_end
    set list [dict get $s elements]
    set xs [positions $s]
    set best ""
    for {set k 2} {$k < [llength $list] - 1} {incr k 2} {
        if {[lindex $xs [expr {$k - 1}] 1] + $gate_to_contact + $contact_to_end <= $limit} {
            set best $k
        }
    }
    if {$best eq ""} {
        return {}
    }
    set node [list c [lindex $list $best 1]]
    set first [lreplace [lrange $list 0 $best] end end $node]
    set rest  [lreplace [lrange $list $best end] 0 0 $node]
    return [list [dict replace $s elements $first] [dict replace $s elements $rest]]
}

# Strips into rows no longer than limit, cutting strips where a row ends.
# The first row may have less room.
proc pack {strips limit {first ""}} {
    global strip_space
    set rows {}
    set row {}
    set used [expr {$first eq "" ? 0.0 : $limit - $first}]
    set queue $strips
    while {[llength $queue] > 0} {
        set s [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set gap [expr {$row eq "" ? 0.0 : $strip_space}]
        set room [expr {$limit - $used - $gap}]
        set length [strip_length $s]
        if {$length <= $room} {
            lappend row $s
            set used [expr {$used + $gap + $length}]
            continue
        }
        set parts [cut $s $room]
        if {$parts ne "" && [strip_length [lindex $parts 0]] >= 0.25 * $limit} {
            lappend row [lindex $parts 0]
            set queue [linsert $queue 0 [lindex $parts 1]]
        } elseif {$row eq "" && $used == 0.0} {
            if {$parts eq ""} {
                fail "a strip of [format %.2f $length] um has no cut within $limit um"
            }
            lappend row [lindex $parts 0]
            set queue [linsert $queue 0 [lindex $parts 1]]
        } else {
            set queue [linsert $queue 0 $s]
        }
        lappend rows $row
        set row {}
        set used 0.0
    }
    if {$row ne ""} {
        lappend rows $row
    }
    return $rows
}

proc total_length {strips} {
    global strip_space
    set sum 0.0
    foreach s $strips {
        set sum [expr {$sum + [strip_length $s] + $strip_space}]
    }
    return [expr {max(0.0, $sum - $strip_space)}]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Sections of a pair of rows share a left edge, so that the two halves of a
# stage sit one above the other. Each section is {lower strips, upper
# strips}, and may name a device of each half whose first gates are to
# line up, by their left edges or, with a third word right, by their right
# edges, so that the drains of the two halves meet across the channel, and
# the least x at which the section starts.
proc first_gate {strips name {missing fail} {edge 0}} {
    global strip_space
    set at 0.0
    foreach s $strips {
        set k 0
        foreach e [dict get $s elements] {
            if {[lindex $e 0] eq "g" && [lindex $e 3] eq $name} {
                return [expr {$at + [lindex [positions $s] $k $edge]}]
            }
            incr k
        }
        set at [expr {$at + [strip_length $s] + $strip_space}]
    }
    if {$missing eq "fail"} {
        fail "no gate of $name to align"
    }
    return ""
}

proc sections {list} {
    global strip_space section_space edge_margin
    set x $edge_margin
    set lower {}
    set upper {}
    foreach section $list {
        lassign $section below above align start
        if {$start ne ""} {
            set x [expr {max($x, $start)}]
        }
        set shift {0.0 0.0}
        if {$align ne ""} {
            set edge [expr {[lindex $align 2] eq "right" ? 1 : 0}]
            set offset [expr {[first_gate $above [lindex $align 1] fail $edge] - [first_gate $below [lindex $align 0] fail $edge]}]
            set shift [list [expr {max(0.0, $offset)}] [expr {max(0.0, -$offset)}]]
        }
        set width 0.0
        foreach side {0 1} strips [list $below $above] {
            set at [expr {$x + [lindex $shift $side]}]
            foreach s $strips {
                if {$side == 0} {
                    lappend lower [list $s $at]
                } else {
                    lappend upper [list $s $at]
                }
                set at [expr {$at + [strip_length $s] + $strip_space}]
            }
            set width [expr {max($width, $at - $x - $strip_space)}]
        }
        set x [expr {$x + $width + $section_space}]
    }
    return [list $lower $upper]
}

proc row_of {strips {start ""}} {
    return [lindex [sections [list [list $strips {} {} $start]]] 0]
}

# Ring pair, NMOS below. Stage 3's starvers stand at the left with their N3
# end against stage 1's switches, then come stage 1's starvers against the
# bank's switches, stage 2's core, and the switches of stage 3 and of the
# buffer. Every ring node then spans only the sections that it joins.
# Stage 3's rail nodes, which swing less, take the long way back to its
# starvers. The bit and enable inverters hold only static nets and close
# the row, so that their tracks stay out from under the starvers.
proc inverter {prefix} {
    return [list [chain ${prefix}N] [chain ${prefix}P]]
}

proc switches {bits {lead ""} {park ""}} {
    set lower {}
    set upper $park
    foreach b $bits {
        lappend lower [list MB${b}_TGN {} $lead]
        lappend upper MB${b}_TGP
        set lead ""
    }
    set first [lindex $bits 0]
    set edge [expr {[llength $bits] > 1 ? "right" : "left"}]
    return [list [chain $lower] [chain $upper] [list MB${first}_TGN MB${first}_TGP $edge]]
}

set ring [sections [list \
    [list [chain {{MS3_STN {} SN3}}] [concat [chain {{MS3_STP {} SP3}}] [chain {{MPARK3 {} N3}}]] {MS3_STN MS3_STP}] \
    [list [chain {MS1_SWN MS1_STN}] [chain {MS1_SWP MS1_STP}] {MS1_STN MS1_STP}] \
    [switches 4 N1 MPARK1] \
    [switches {1 0}] \
    [switches {2 3}] \
    [list [concat [chain {{MS2_N1 {} SN2} MS2_N2}] [chain {{MS2_N3 {} VDD}}]] \
          [concat [chain {{MS2_P1 {} SP2} MS2_P2}] [chain {{MS2_P3 {} MP2}}]] {MS2_N1 MS2_P1}] \
    [list [chain {{MS3_SWN {} SN3} MPARK2}] [chain {{MS3_SWP {} SP3}}] {MS3_SWN MS3_SWP}] \
    [list [chain MBF0_SWN] [chain MBF0_SWP] {MBF0_SWN MBF0_SWP}] \
    [list [chain MBF1_SWN] [chain MBF1_SWP] {MBF1_SWN MBF1_SWP}] \
    [list [chain MBF2_SWN] [chain MBF2_SWP] {MBF2_SWN MBF2_SWP}] \
    [list [chain {{MOUT_N {} VSS}}] [chain {{MOUT_P {} VDD}}] {MOUT_N MOUT_P}] \
    [inverter MB3_IN] [inverter MB2_IN] [inverter MB0_IN] [inverter MB1_IN] [inverter MB4_IN] [inverter MEN_]]]

proc row_end {placed} {
    set end 0.0
    foreach item $placed {
        lassign $item s x
        set end [expr {max($end, $x + [strip_length $s])}]
    }
    return $end
}

set limit 0.0
foreach placed $ring {
    set limit [expr {max($limit, [row_end $placed] - $edge_margin)}]
}

# Bank capacitors, each kind in rows as long as the ring's. The wiring of
# bits 0 to 3 adds to their weight against bit 4, so their capacitors lie
# under their switches, and bit 4's are split to either side.
proc bank_order {kind} {
    global devices
    set count [dict get $devices MB4_$kind count]
    return [list [list MB4_$kind [expr {$count / 2}]] MB1_$kind MB0_$kind MB2_$kind MB3_$kind \
                 [list MB4_$kind [expr {$count - $count / 2}]]]
}
set bank_n [pack [chain [bank_order CN]] $limit]
set bank_p [pack [chain [bank_order CP]] $limit]

foreach item [lindex $ring 0] {
    lassign $item s x
    set offset [first_gate [list $s] MB0_TGN none]
    if {$offset ne ""} {
        set switch_x [expr {$x + $offset}]
    }
}

proc under_switches {strips kind} {
    global limit edge_margin switch_x
    set start $edge_margin
    set offset [first_gate $strips MB0_$kind none]
    if {$offset ne ""} {
        set start [expr {$switch_x - $offset}]
    }
    return [expr {min(max($start, $edge_margin), $edge_margin + max(0.0, $limit - [total_length $strips]))}]
}

# Starvers of stage 2 and of the buffer above the ring, PMOS first so that
# they share the ring's VDD rail
set starvers_p [pack [concat [chain MS2_STP] [chain MBF0_STP] [chain MBF1_STP] [chain MBF2_STP]] $limit]
set starvers_n [pack [concat [chain MS2_STN] [chain MBF0_STN] [chain MBF1_STN] [chain MBF2_STN]] $limit]

# Reference, start-up and bias lines
set reference_n [concat \
    [chain {MREF_M2A MREF_M2B MREF_M2C MREF_M2D MREF_M1A MREF_M1B MREF_M1C MREF_M1D
            MREF_M1E MREF_M1F MREF_M1G MREF_M1H}] \
    [chain {MREF_M4}] \
    [chain {MREF_M3 MSTART_SENSE}] \
    [chain {MBIAS_COPY}] \
    [chain {MSTART_KICK MBIAS_ND MOFF_NBS MOFF_Y}] \
    [chain {MDECAP_N}]]
set reference_p [concat \
    [chain {MREF_P1 MREF_P2 MOFF_PB MREF_P3}] \
    [chain {MSTART_PRE MOFF_PBS MBIAS_PD MBIAS_PC}] \
    [chain {MDECAP_P}]]
set reference_rows [pack $reference_n $limit]
set reference_top [pack $reference_p $limit]

foreach name [dict keys $devices] {
    set want [dict get $devices $name count]
    if {![info exists fingers_placed($name)] || $fingers_placed($name) != $want} {
        fail "$name has [expr {[info exists fingers_placed($name)] ? $fingers_placed($name) : 0}] of its $want fingers placed"
    }
}

# ----------------------------------------------------------------------------
# Row stack
# ----------------------------------------------------------------------------

# Rows from the bottom up. Even rows have their rail below, odd rows above,
# so that rows meet alternately at their gate channels and at their rails.
# A row that would share its rail with a row of the other kind, or a pair
# that would start on an odd row, follows an empty row.
set rows {}

proc add_row {type placed} {
    global rows
    set r [llength $rows]
    if {$r % 2 == 0 && $r > 0 && [dict get [lindex $rows end] type] ne $type} {
        lappend rows [dict create type [dict get [lindex $rows end] type] strips {}]
    }
    lappend rows [dict create type $type strips $placed]
}

proc add_pair {lower upper} {
    global rows ring_rows
    if {[llength $rows] % 2 == 1} {
        lappend rows [dict create type [dict get $lower type] strips {}]
    }
    set ring_rows [list [llength $rows] [expr {[llength $rows] + 1}]]
    lappend rows $lower $upper
}

foreach strips $bank_p {
    add_row p [row_of $strips [under_switches $strips CP]]
}
foreach strips $bank_n {
    add_row n [row_of $strips [under_switches $strips CN]]
}
add_pair [dict create type n strips [lindex $ring 0]] [dict create type p strips [lindex $ring 1]]
foreach strips $starvers_p {
    add_row p [row_of $strips]
}
foreach strips [concat $starvers_n $reference_rows] {
    add_row n [row_of $strips]
}
foreach strips $reference_top {
    add_row p [row_of $strips]
}

set row_count [llength $rows]
for {set r 1} {$r < $row_count} {incr r 2} {
    set next [expr {$r + 1}]
    if {$next < $row_count && [dict get [lindex $rows $r] type] ne [dict get [lindex $rows $next] type]} {
        fail "rows $r and $next would join a VDD rail to a VSS rail"
    }
}

set cell_width 0.0
foreach row $rows {
    set cell_width [expr {max($cell_width, [row_end [dict get $row strips]] + $edge_margin)}]
}

# ----------------------------------------------------------------------------
# Shared nets
# ----------------------------------------------------------------------------

# Nets that a pair's channel serves: its gate nets, and nets with
# contacts in both of its rows
proc pair_of {r} {
    return [expr {$r - $r % 2}]
}

set shared {}
set seen {}
for {set r 0} {$r < $row_count} {incr r} {
    set pair [pair_of $r]
    foreach item [dict get [lindex $rows $r] strips] {
        foreach e [dict get [lindex $item 0] elements] {
            switch [lindex $e 0] {
                g {
                    dict set shared $pair [lindex $e 1] 1
                }
                c {
                    if {[lindex $e 1] ni [list $rail(n) $rail(p)]} {
                        dict set seen $pair [lindex $e 1] $r 1
                    }
                }
            }
        }
    }
}
dict for {pair list} $seen {
    dict for {net where} $list {
        if {[dict size $where] > 1} {
            dict set shared $pair $net 1
        }
    }
}

# ----------------------------------------------------------------------------
# Gate pads
# ----------------------------------------------------------------------------

# Consecutive gates on one net form a run, joined by a poly bar at one of
# two pad levels, with its pad over the gate nearest the run's middle.
# Levels alternate where bars, gate lines or the metal1 stubs from the pads
# would come too close.
proc gap {a1 a2 b1 b2} {
    return [expr {max($b1 - $a2, $a1 - $b2)}]
}

proc clash {run level other other_level} {
    global gate_space stub_space
    lassign $run x1 x2 b1 b2 xp
    lassign $other y1 y2 c1 c2 yp
    if {$level == $other_level} {
        return [expr {[gap $b1 $b2 $c1 $c2] < $gate_space - 1e-6}]
    }
    if {abs($xp - $yp) < $stub_space - 1e-6} {
        return 1
    }
    if {$level < $other_level} {
        return [expr {[gap $b1 $b2 $y1 $y2] < $gate_space - 1e-6}]
    }
    return [expr {[gap $x1 $x2 $c1 $c2] < $gate_space - 1e-6}]
}

# A single gate's pad may stand off the gate, over a neighbouring rail
# contact or beyond the end of its strip, so that the contact on its other
# side can rise through the pad levels. Each run takes the first place and
# level that clash with no run placed before it.
proc pad_places {run rail_net wanted} {
    global pad_half through_space
    set gates [dict get $run gates]
    set x1 [lindex $gates 0 0]
    set x2 [lindex $gates end 1]
    set middle [expr {($x1 + $x2) / 2.0}]
    set centre ""
    foreach g $gates {
        set x [expr {([lindex $g 0] + [lindex $g 1]) / 2.0}]
        if {$centre eq "" || abs($x - $middle) < abs($centre - $middle)} {
            set centre $x
        }
    }
    set places {}
    if {[llength $gates] == 1} {
        lassign [dict get $run sides] left right
        foreach side [list $left $right] other [list $right $left] {
            lassign $side net x end
            if {$net eq $rail_net && [dict exists $wanted [lindex $other 0]]} {
                lappend places $x
            }
        }
        foreach side [list $left $right] outward [list -$through_space $through_space] {
            lassign $side net x end
            if {$end && $net ne $rail_net && ([dict exists $wanted $net] || [dict exists $wanted [lindex $left 0]]
                                              || [dict exists $wanted [lindex $right 0]])} {
                lappend places [expr {$x + $outward}]
            }
        }
    }
    lappend places $centre
    set shapes {}
    foreach xp $places {
        set xp [draw::snap $xp]
        lappend shapes [list $x1 $x2 [expr {min($x1, $xp - $pad_half)}] [expr {max($x2, $xp + $pad_half)}] $xp]
    }
    return $shapes
}

# In the ring pair the static gates have their pads on the rail side, in
# channel b, and every contact but those of the ring's nodes goes down to
# channel b as well, so that channel a holds the ring's nodes alone. A pad
# there may take any gate of its run, a neighbouring contact whose stub
# leaves the other way, or the place beyond the end of its strip, and its
# bar keeps clear of the gate ends that reach out from the other side.
set ring_nets {N1 N2 N3 O0 O1 O2 CLK}

proc route {r net} {
    global rows rail ring_rows ring_nets
    set type [dict get [lindex $rows $r] type]
    if {$net eq $rail($type)} {
        return rail
    }
    if {$r ni $ring_rows || $net eq $rail([expr {$type eq "n" ? "p" : "n"}])} {
        return ""
    }
    return [expr {$net in $ring_nets ? "a" : "b"}]
}

proc sided_places {run obstacles} {
    global pad_half through_space
    set gates [dict get $run gates]
    set x1 [lindex $gates 0 0]
    set x2 [lindex $gates end 1]
    set middle [expr {($x1 + $x2) / 2.0}]
    set centres {}
    foreach g $gates {
        set x [expr {([lindex $g 0] + [lindex $g 1]) / 2.0}]
        lappend centres [list [expr {abs($x - $middle)}] $x]
    }
    set places [lmap item [lsort -real -index 0 $centres] {lindex $item 1}]
    if {[llength $gates] == 1} {
        foreach side [dict get $run sides] outward [list -$through_space $through_space] {
            lassign $side net x end
            if {$net ne ""} {
                lappend places $x
                if {$end} {
                    lappend places [expr {$x + $outward}]
                }
            }
        }
    }
    set shapes {}
    foreach xp $places {
        set xp [draw::snap $xp]
        set free 1
        foreach x $obstacles {
            if {abs($x - $xp) < $through_space - 1e-6} {
                set free 0
                break
            }
        }
        if {$free} {
            lappend shapes [list $x1 $x2 [expr {min($x1, $xp - $pad_half)}] [expr {max($x2, $xp + $pad_half)}] $xp]
        }
    }
    return $shapes
}

proc place_sided {r runs} {
    global rows gate_space
    set obstacles [dict create a {} b {}]
    foreach item [dict get [lindex $rows $r] strips] {
        lassign $item s x0
        set xs [positions $s]
        set k 0
        foreach e [dict get $s elements] {
            if {[lindex $e 0] eq "c"} {
                set way [route $r [lindex $e 1]]
                set x [expr {$x0 + [lindex $xs $k 0]}]
                if {$way eq "a"} {
                    dict lappend obstacles a $x
                } elseif {$way ne ""} {
                    dict lappend obstacles b $x
                }
            }
            incr k
        }
    }
    set ends [dict create a {} b {}]
    set list {}
    foreach run $runs {
        set side [route $r [dict get $run net]]
        dict set run side $side
        lappend list $run
        foreach g [dict get $run gates] {
            dict lappend ends $side $g
        }
    }
    # Options of each run, then a search that goes back where a run has none left
    set options {}
    foreach run $list {
        set side [dict get $run side]
        set other [expr {$side eq "a" ? "b" : "a"}]
        set found {}
        foreach shape [sided_places $run [dict get $obstacles $side]] {
            lassign $shape x1 x2 b1 b2
            set free 1
            foreach g [dict get $ends $other] {
                if {[gap $b1 $b2 {*}$g] < $gate_space - 1e-6} {
                    set free 0
                    break
                }
            }
            if {$free} {
                lappend found [list $shape 0] [list $shape 1]
            }
        }
        if {$found eq ""} {
            fail "row $r: no pad place is free for the gates of [dict get $run net] from x = [lindex [dict get $run gates] 0 0]"
        }
        lappend options $found
    }
    set count [llength $list]
    set choice [lrepeat $count -1]
    set k 0
    set steps 0
    while {$k < $count} {
        if {[incr steps] > 200000} {
            fail "row $r: the pads found no places within 200000 steps"
        }
        set run [lindex $list $k]
        set side [dict get $run side]
        set next ""
        for {set j [expr {[lindex $choice $k] + 1}]} {$j < [llength [lindex $options $k]]} {incr j} {
            lassign [lindex $options $k $j] shape level
            set free 1
            for {set i 0} {$i < $k} {incr i} {
                if {[dict get [lindex $list $i] side] ne $side} {
                    continue
                }
                lassign [lindex $options $i [lindex $choice $i]] placed placed_level
                if {[clash $shape $level $placed $placed_level]} {
                    set free 0
                    break
                }
            }
            if {$free} {
                set next $j
                break
            }
        }
        if {$next eq ""} {
            if {$k == 0} {
                fail "row $r: no pad place is free for the gates of [dict get $run net] from x = [lindex [dict get $run gates] 0 0]"
            }
            lset choice $k -1
            incr k -1
            continue
        }
        lset choice $k $next
        incr k
    }
    set done {}
    foreach run $list option $options j $choice {
        lassign [lindex $option $j] shape level
        dict set run shape $shape
        dict set run level $level
        lappend done $run
    }
    return $done
}

set all_runs {}
for {set r 0} {$r < $row_count} {incr r} {
    set runs {}
    foreach item [dict get [lindex $rows $r] strips] {
        lassign $item s x0
        set xs [positions $s]
        set list [dict get $s elements]
        set last [expr {[llength $list] - 1}]
        set current ""
        for {set k 0} {$k < [llength $list]} {incr k} {
            set e [lindex $list $k]
            if {[lindex $e 0] ne "g"} {
                continue
            }
            set left  [expr {$x0 + [lindex $xs $k 0]}]
            set right [expr {$x0 + [lindex $xs $k 1]}]
            set sides {}
            foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
                set side [lindex $list $j]
                if {[lindex $side 0] eq "c"} {
                    lappend sides [list [lindex $side 1] [expr {$x0 + [lindex $xs $j 0]}] [expr {$j == 0 || $j == $last}]]
                } else {
                    lappend sides {{} 0 0}
                }
            }
            if {$current ne "" && [dict get $current net] eq [lindex $e 1]} {
                dict lappend current gates [list $left $right]
            } else {
                if {$current ne ""} {
                    lappend runs $current
                }
                set current [dict create net [lindex $e 1] gates [list [list $left $right]] sides $sides \
                                 side a w [dict get $s w]]
            }
        }
        if {$current ne ""} {
            lappend runs $current
        }
    }

    if {$r in $ring_rows} {
        lappend all_runs [place_sided $r $runs]
        continue
    }
    set rail_net $rail([dict get [lindex $rows $r] type])
    set wanted [dict get $shared [pair_of $r]]
    set done {}
    for {set k 0} {$k < [llength $runs]} {incr k} {
        set run [lindex $runs $k]
        set next [lindex $runs [expr {$k + 1}]]
        set chosen ""
        foreach shape [pad_places $run $rail_net $wanted] {
            foreach level {0 1} {
                set free 1
                foreach other $done {
                    if {[clash $shape $level [dict get $other shape] [dict get $other level]]} {
                        set free 0
                        break
                    }
                }
                # The next run must keep a place at its own centre
                if {$free && $next ne ""} {
                    set after [lindex [pad_places $next $rail_net {}] end]
                    set free [expr {![clash $shape $level $after 0] || ![clash $shape $level $after 1]}]
                }
                if {$free} {
                    set chosen [list $shape $level]
                    break
                }
            }
            if {$chosen ne ""} {
                break
            }
        }
        if {$chosen eq ""} {
            fail "row $r: no pad place is free for the gates of [dict get $run net] at x = [lindex $shape 4]"
        }
        dict set run shape [lindex $chosen 0]
        dict set run level [lindex $chosen 1]
        lappend done $run
    }
    lappend all_runs $done
}

# Widest diffusion of each row
proc up {r} {
    return [expr {$r % 2 == 0}]
}

for {set r 0} {$r < $row_count} {incr r} {
    set row [lindex $rows $r]
    set widest 0.0
    foreach item [dict get $row strips] {
        set widest [expr {max($widest, [dict get [lindex $item 0] w])}]
    }
    dict set row widest $widest
    lset rows $r $row
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# Channel b of a row lies between its rail and its diffusions. The two rows
# of a pair, which meet at their gates, share channel a between their pad
# levels. A pin is {channel x row kind}, where kind is pad or contact.
proc channel_index {channel} {
    set r [string range $channel 1 end]
    if {[string index $channel 0] eq "a"} {
        return [expr {2 * $r + 1}]
    }
    return [expr {2 * $r + ([up $r] ? 0 : 1)}]
}

# A contact on a shared net rises straight through its row's pad levels
# where no pad stands in its way
proc clear_of_pads {r x} {
    global all_runs through_space
    foreach run [lindex $all_runs $r] {
        if {[dict get $run side] eq "a" && abs([lindex [dict get $run shape] 4] - $x) < $through_space - 1e-6} {
            return 0
        }
    }
    return 1
}

# A contact on the other kind's supply, as in stage 2's feedback devices,
# is tied by a metal3 column to the rail of the other row of its pair
set nets {}
set contact_channel {}
set ties {}
for {set r 0} {$r < $row_count} {incr r} {
    set type [dict get [lindex $rows $r] type]
    set pair [pair_of $r]
    foreach item [dict get [lindex $rows $r] strips] {
        lassign $item s x0
        set xs [positions $s]
        set k 0
        foreach e [dict get $s elements] {
            if {[lindex $e 0] eq "c"} {
                set net [lindex $e 1]
                set x [expr {$x0 + [lindex $xs $k 0]}]
                if {$net eq $rail([expr {$type eq "n" ? "p" : "n"}])} {
                    set partner [expr {$r % 2 == 0 ? $r + 1 : $r - 1}]
                    if {$partner >= $row_count || [dict get [lindex $rows $partner] type] eq $type} {
                        fail "a $type diffusion in row $r reaches $net, with no $net rail across its channel"
                    }
                    dict set ties $r,$x [list $r $x $partner]
                    incr k
                    continue
                }
                if {$net ne $rail($type)} {
                    set way [route $r $net]
                    if {$way ne ""} {
                        set channel [expr {$way eq "a" ? "a$pair" : "b$r"}]
                    } elseif {[dict exists $shared $pair $net] && [clear_of_pads $r $x]} {
                        set channel a$pair
                    } else {
                        set channel b$r
                    }
                    dict lappend nets $net [list $channel $x $r contact]
                    dict set contact_channel $r,$x $channel
                }
            }
            incr k
        }
    }
    foreach run [lindex $all_runs $r] {
        set channel [expr {[dict get $run side] eq "b" ? "b$r" : "a$pair"}]
        dict lappend nets [dict get $run net] [list $channel [lindex [dict get $run shape] 4] $r pad]
    }
}

# A static net with a contact in each row of the ring pair at nearly the
# same place, as a plate node at its switches, is joined straight across
# channel a in metal1 where no stub or pad of the channel comes near, and
# keeps only its lower row's pin.
set throughs {}
set through_at {}
lassign $ring_rows ring_lower ring_upper
set crowd {}
foreach r $ring_rows {
    foreach run [lindex $all_runs $r] {
        if {[dict get $run side] eq "a"} {
            lappend crowd [lindex [dict get $run shape] 4]
        }
    }
}
dict for {net pins} $nets {
    foreach pin $pins {
        lassign $pin channel x r kind
        if {$channel eq "a$ring_lower" && $kind eq "contact"} {
            lappend crowd $x
        }
    }
}
dict for {net pins} $nets {
    if {$net in $ring_nets} {
        continue
    }
    set below_xs [lmap pin [lsearch -all -inline -index 0 $pins b$ring_lower] {lindex $pin 1}]
    set kept {}
    foreach pin $pins {
        lassign $pin channel x r kind
        set match ""
        if {$channel eq "b$ring_upper" && $kind eq "contact"} {
            foreach bx $below_xs {
                if {abs($bx - $x) <= 0.2 + 1e-6} {
                    set match $bx
                }
            }
        }
        set clear [expr {$match ne ""}]
        foreach c $crowd {
            if {$clear && (abs($c - $x) < $through_space - 1e-6 || abs($c - $match) < $through_space - 1e-6)} {
                set clear 0
            }
        }
        if {$clear} {
            lappend throughs [list $match $x]
            lappend crowd $match $x
            dict set through_at $ring_upper,$x 1
        } else {
            lappend kept $pin
        }
    }
    dict set nets $net $kept
}

# Two nets whose stubs meet from opposite rows in both orders cannot both
# be ordered in a shared channel, as where two rows hold the same fingers.
# Their contacts among those stubs go down to channel b instead.
while {1} {
    set order {}
    dict for {net pins} $nets {
        foreach pin $pins {
            lassign $pin channel x r kind
            if {[string index $channel 0] eq "a" && $r == [string range $channel 1 end]} {
                dict lappend order $channel [list $net $x $r $kind]
            }
        }
    }
    set crossing {}
    dict for {net pins} $nets {
        foreach pin $pins {
            lassign $pin channel x r kind
            if {[string index $channel 0] ne "a" || $r == [string range $channel 1 end] || ![dict exists $order $channel]} {
                continue
            }
            foreach lower [dict get $order $channel] {
                lassign $lower other ox orow okind
                if {$other ne $net && abs($ox - $x) < $through_space - 1e-6} {
                    dict lappend crossing $channel,$other,$net [list $orow $ox $okind $r $x $kind]
                }
            }
        }
    }
    set moved {}
    dict for {key list} $crossing {
        lassign [split $key ,] channel low high
        if {![dict exists $crossing $channel,$high,$low]} {
            continue
        }
        foreach meeting $list {
            lassign $meeting orow ox okind r x kind
            if {$okind eq "contact"} {
                dict set moved $orow,$ox 1
            } elseif {$kind eq "contact"} {
                dict set moved $r,$x 1
            }
        }
    }
    if {[dict size $moved] == 0} {
        break
    }
    dict for {net pins} $nets {
        set list {}
        foreach pin $pins {
            lassign $pin channel x r kind
            if {[dict exists $moved $r,$x] && $kind eq "contact"} {
                set pin [list b$r $x $r $kind]
                dict set contact_channel $r,$x b$r
            }
            lappend list $pin
        }
        dict set nets $net $list
    }
}

foreach net [dict keys $nets] {
    if {[llength [dict get $nets $net]] < 2 && $net ni $ports} {
        dict unset nets $net
    }
}

# ----------------------------------------------------------------------------
# Pieces and columns
# ----------------------------------------------------------------------------

# A net is routed as pieces, each a stretch of metal2 track in one channel.
# Its pins in the channel that holds most of them form its main piece. In
# every other channel its pins form a piece wherever they lie within
# piece_gap of each other, and each such piece rises on its own metal3
# column to the main piece, placed where it adds the least track and clear
# of every column whose channels overlap its own. Of two places that add
# the same length, the one that lengthens the main piece wins, which keeps
# long runs out of the ring's channel.
set pieces {}
set piece_at {}
set columns {}
set placed_columns {}
dict for {key tie} $ties {
    lassign $tie r x partner
    lassign [lsort -integer [list [channel_index a[pair_of $r]] [channel_index b$partner]]] low high
    foreach other $placed_columns {
        lassign $other ox olow ohigh
        if {$olow <= $high && $low <= $ohigh && abs($ox - $x) < $column_pitch - 1e-6} {
            fail "the supply ties at x = $ox and x = $x are too close"
        }
    }
    lappend placed_columns [list $x $low $high]
}
foreach net [lsort [dict keys $nets]] {
    set by_channel {}
    foreach pin [dict get $nets $net] {
        lassign $pin channel x
        dict lappend by_channel $channel $x
    }
    # The main channel holds the most pins, the widest spread on a tie
    set main ""
    dict for {channel xs} $by_channel {
        set xs [lsort -real $xs]
        set score [list [llength $xs] [expr {[lindex $xs end] - [lindex $xs 0]}]]
        if {$main eq "" || [lindex $score 0] > [lindex $main_score 0]
            || ([lindex $score 0] == [lindex $main_score 0] && [lindex $score 1] > [lindex $main_score 1])} {
            set main $channel
            set main_score $score
        }
    }
    dict for {channel xs} $by_channel {
        set xs [lsort -real $xs]
        set groups [list [list [lindex $xs 0]]]
        foreach x [lrange $xs 1 end] {
            if {$channel ne $main && $x - [lindex $groups end end] > $piece_gap} {
                lappend groups [list $x]
            } else {
                lset groups end [concat [lindex $groups end] [list $x]]
            }
        }
        set k 0
        foreach group $groups {
            set id $net/$channel/$k
            dict set pieces $id [dict create net $net channel $channel xs $group]
            foreach x $group {
                dict set piece_at $channel,$net,$x $id
            }
            incr k
        }
    }
    set main_id $net/$main/0
    lassign [lsort -real [dict get $pieces $main_id xs]] main_lo
    set main_hi [lindex [lsort -real [dict get $pieces $main_id xs]] end]

    dict for {id piece} $pieces {
        if {[dict get $piece net] ne $net || $id eq $main_id} {
            continue
        }
        set xs [lsort -real [dict get $piece xs]]
        set lo [lindex $xs 0]
        set hi [lindex $xs end]
        lassign [lsort -integer [list [channel_index [dict get $piece channel]] [channel_index $main]]] low high
        set found ""
        set best ""
        for {set x $edge_margin} {$x <= $cell_width + 30.0} {set x [expr {$x + 0.05}]} {
            set x [draw::snap $x]
            set cost [expr {1.01 * max(0.0, $lo - $x, $x - $hi) + max(0.0, $main_lo - $x, $x - $main_hi)}]
            if {$best ne "" && $cost >= $best} {
                continue
            }
            set free 1
            foreach other $placed_columns {
                lassign $other ox olow ohigh
                if {$olow <= $high + 1 && $low <= $ohigh + 1 && abs($ox - $x) < $column_pitch - 1e-6} {
                    set free 0
                    break
                }
            }
            if {$free} {
                set found $x
                set best $cost
            }
        }
        if {$found eq ""} {
            fail "no room for a column of $net"
        }
        set cell_width [expr {max($cell_width, $found + $edge_margin)}]
        lappend columns [list $net $found $id $main_id]
        lappend placed_columns [list $found $low $high]
        dict set pieces $id xs [concat [dict get $pieces $id xs] [list $found]]
        dict set pieces $main_id xs [concat [dict get $pieces $main_id xs] [list $found]]
    }
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

set spans {}
dict for {id piece} $pieces {
    set xs [lsort -real [dict get $piece xs]]
    dict set spans [dict get $piece channel] $id [list [lindex $xs 0] [lindex $xs end]]
}

# In a shared channel a stub from the lower row and one from the upper row
# that pass close to each other need the lower row's piece on the lower track
set below {}
set shared_pins {}
dict for {net pins} $nets {
    foreach pin $pins {
        lassign $pin channel x r
        if {[string index $channel 0] eq "a"} {
            dict lappend shared_pins $channel [list $net $x [expr {$r == [string range $channel 1 end]}]]
        }
    }
}
dict for {channel list} $shared_pins {
    foreach lower [lsearch -all -inline -index 2 $list 1] {
        lassign $lower net x
        foreach upper [lsearch -all -inline -index 2 $list 0] {
            lassign $upper other ox
            if {$other ne $net && abs($ox - $x) < $through_space - 1e-6} {
                set high [dict get $piece_at $channel,$other,$ox]
                set low  [dict get $piece_at $channel,$net,$x]
                dict set below $channel $high $low 1
            }
        }
    }
}

# Left-edge filling from the track nearest the diffusions, taking a piece
# only once every piece that must lie below it has a lower track
set track_of {}
set track_count {}
set track_gap [expr {2 * $track_clear + 0.18}]
dict for {channel list} $spans {
    set items {}
    dict for {id span} $list {
        lappend items [list $id {*}$span]
    }
    set waiting [lsort -real -index 1 $items]
    set t 0
    while {[llength $waiting] > 0} {
        set end -1e9
        set next {}
        foreach item $waiting {
            lassign $item id lo hi
            set ready [expr {$lo - $end >= $track_gap}]
            if {$ready && [dict exists $below $channel $id]} {
                foreach lower [dict keys [dict get $below $channel $id]] {
                    if {![dict exists $track_of $channel $lower] || [dict get $track_of $channel $lower] >= $t} {
                        set ready 0
                        break
                    }
                }
            }
            if {$ready} {
                dict set track_of $channel $id $t
                set end $hi
            } else {
                lappend next $item
            }
        }
        if {[llength $next] == [llength $waiting]} {
            fail "channel $channel: the stubs of [lsort -unique [lmap item $next {lindex $item 0}]] cross"
        }
        set waiting $next
        incr t
    }
    dict set track_count $channel $t
}

proc tracks {channel} {
    global track_count
    if {[dict exists $track_count $channel]} {
        return [dict get $track_count $channel]
    }
    return 0
}

# ----------------------------------------------------------------------------
# Row heights
# ----------------------------------------------------------------------------

# Local heights from the rail's outer edge. A pair's shared tracks belong to
# its lower row, and the upper row ends half a pitch above the top track.
# Pads on the rail side push channel b's tracks beyond their levels. A
# side whose pads all sit at the first level gives up the second.
set base 0.0
for {set r 0} {$r < $row_count} {incr r} {
    set row [lindex $rows $r]
    set n_b [tracks b$r]
    set b_clear $track_to_strip
    set a_step 0.0
    foreach run [lindex $all_runs $r] {
        set step [expr {[dict get $run level] * $level_step}]
        if {[dict get $run side] eq "b"} {
            set b_clear [expr {max($b_clear, $pad_level + $step + $level_to_track)}]
        } else {
            set a_step [expr {max($a_step, $step)}]
        }
    }
    if {$n_b == 0 && $b_clear == $track_to_strip} {
        set strip_bottom [expr {$rail_height + 0.40}]
    } else {
        set strip_bottom [expr {$rail_height + $rail_to_track + max($n_b - 1, 0) * $track_pitch + $b_clear}]
    }
    dict set row b_clear $b_clear
    dict set row b_levels [list [expr {$strip_bottom - $pad_level}] [expr {$strip_bottom - $pad_level - $level_step}]]
    set level0 [expr {$strip_bottom + [dict get $row widest] + $pad_level}]
    set level1 [expr {$level0 + $level_step}]
    set first_a [expr {$level0 + $a_step + $level_to_track}]
    if {[up $r]} {
        set height [expr {$first_a + (max([tracks a$r], 1) - 1) * $track_pitch + $track_pitch / 2.0}]
    } else {
        set height [expr {$first_a - $track_pitch / 2.0}]
    }
    dict set row strip_bottom $strip_bottom
    dict set row levels [list $level0 $level1]
    dict set row first_a $first_a
    dict set row height $height
    dict set row base $base
    lset rows $r $row
    set base [expr {$base + $height}]
}
set cell_height $base

# Local y of row r to global y
proc gy {r y} {
    global rows
    set row [lindex $rows $r]
    if {[up $r]} {
        return [expr {[dict get $row base] + $y}]
    }
    return [expr {[dict get $row base] + [dict get $row height] - $y}]
}

proc track_y {channel t} {
    global rows track_pitch track_to_strip
    set r [string range $channel 1 end]
    set row [lindex $rows $r]
    if {[string index $channel 0] eq "b"} {
        return [gy $r [expr {[dict get $row strip_bottom] - [dict get $row b_clear] - $t * $track_pitch}]]
    }
    return [gy $r [expr {[dict get $row first_a] + $t * $track_pitch}]]
}

# Global y of the track under a net's pin at x in a channel
proc pin_y {channel net x} {
    global track_of piece_at
    return [track_y $channel [dict get $track_of $channel [dict get $piece_at $channel,$net,$x]]]
}

proc r {row layer x1 y1 x2 y2} {
    draw::rect $layer $x1 [gy $row $y1] $x2 [gy $row $y2]
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

file mkdir build/mag build/gds
cd build/mag

# A cell left by an earlier run would be painted over, not replaced
file delete -force ring_osc.mag
load ring_osc
snap internal
tech unlock *
box 0 0 0 0

# Vertical metal1 from y1 to y2, global
proc stub {x y1 y2 half} {
    draw::rect metal1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

set via_xs {}
for {set r 0} {$r < $row_count} {incr r} {
    set row    [lindex $rows $r]
    set type   [dict get $row type]
    set bottom [dict get $row strip_bottom]
    set diff     [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set gate     [expr {$type eq "n" ? "nmos" : "pmos"}]
    set contact  [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]

    # Rail and taps, reaching the rail's outer edge so that abutting rails merge
    set tap     [expr {$type eq "n" ? "psubdiff" : "nsubdiff"}]
    set tapcont [expr {$type eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
    r $r metal1   0.00 0.0 $cell_width $rail_height
    r $r locali   0.10 0.0 [expr {$cell_width - 0.10}] [expr {$rail_height - 0.075}]
    r $r $tap     0.20 0.0 [expr {$cell_width - 0.20}] [expr {$rail_height - 0.095}]
    r $r $tapcont 0.40 0.155 [expr {$cell_width - 0.40}] [expr {$rail_height - 0.155}]
    r $r viali    1.00 0.155 [expr {$cell_width - 1.00}] [expr {$rail_height - 0.155}]
    if {$type eq "p"} {
        r $r nwell [expr {-$well_overhang}] [expr {-$well_overhang}] \
                   [expr {$cell_width + $well_overhang}] [dict get $row height]
    }

    # Diffusions, gates and contacts
    foreach item [dict get $row strips] {
        lassign $item s x0
        set w [dict get $s w]
        set top [expr {$bottom + $w}]
        set xs [positions $s]
        r $r $diff $x0 $bottom [expr {$x0 + [strip_length $s]}] $top
        set k 0
        foreach e [dict get $s elements] {
            set at [lindex $xs $k]
            switch [lindex $e 0] {
                g {
                    r $r $gate [expr {$x0 + [lindex $at 0]}] $bottom [expr {$x0 + [lindex $at 1]}] $top
                }
                c {
                    set x [expr {$x0 + [lindex $at 0]}]
                    set net [lindex $e 1]
                    r $r $contact [expr {$x - 0.085}] [expr {$bottom + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
                    r $r locali   [expr {$x - 0.085}] [expr {$bottom - 0.02}] [expr {$x + 0.085}] [expr {$top + 0.02}]
                    if {[dict exists $through_at $r,$x]} {
                        r $r viali [expr {$x - 0.085}] [expr {$bottom + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
                        incr k
                        continue
                    }
                    if {$net eq $rail($type)} {
                        set y [gy $r [expr {$rail_height / 2.0}]]
                    } elseif {[dict exists $ties $r,$x]} {
                        set partner [lindex [dict get $ties $r,$x] 2]
                        set y  [gy $r [expr {$bottom + $w / 2.0}]]
                        set y2 [gy $partner [expr {$rail_height / 2.0}]]
                        foreach at [list $y $y2] {
                            draw::via1 $x $at
                            draw::via2 $x $at
                        }
                        draw::rect metal3 [expr {$x - 0.165}] [expr {min($y, $y2) - 0.165}] \
                                          [expr {$x + 0.165}] [expr {max($y, $y2) + 0.165}]
                    } elseif {[dict exists $nets $net]} {
                        set channel [dict get $contact_channel $r,$x]
                        set y [pin_y $channel $net $x]
                        draw::via1 $x $y
                        dict lappend via_xs [dict get $piece_at $channel,$net,$x] $x
                        set y [expr {$y + ($y > [gy $r $top] ? 0.16 : -0.16)}]
                    } else {
                        incr k
                        continue
                    }
                    r $r viali [expr {$x - 0.085}] [expr {$bottom + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
                    set ends [list $y [gy $r $bottom] [gy $r $top]]
                    stub $x [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 0.115
                }
            }
            incr k
        }
    }

    # Gate lines, bars and pads
    foreach run [lindex $all_runs $r] {
        lassign [dict get $run shape] x1 x2 b1 b2 xp
        if {[dict get $run side] eq "b"} {
            set level [lindex [dict get $row b_levels] [dict get $run level]]
            set far   [expr {$bottom + [dict get $run w] + 0.13}]
            set channel b$r
        } else {
            set level [lindex [dict get $row levels] [dict get $run level]]
            set far   [expr {$bottom - 0.13}]
            set channel a[pair_of $r]
        }
        foreach g [dict get $run gates] {
            lassign $g left right
            r $r poly $left $far $right $level
        }
        r $r poly     $b1 [expr {$level - 0.165}] $b2 [expr {$level + 0.165}]
        r $r polycont [expr {$xp - 0.085}] [expr {$level - 0.085}] [expr {$xp + 0.085}] [expr {$level + 0.085}]
        r $r locali   [expr {$xp - 0.085}] [expr {$level - 0.165}] [expr {$xp + 0.085}] [expr {$level + 0.165}]
        set net [dict get $run net]
        if {[dict exists $nets $net]} {
            set y [pin_y $channel $net $xp]
            draw::mcon $xp [gy $r $level]
            stub $xp [gy $r $level] $y 0.07
            draw::via1 $xp $y
            dict lappend via_xs [dict get $piece_at $channel,$net,$xp] $xp
        }
    }
}

# Metal1 across channel a of the ring pair
foreach through $throughs {
    lassign $through xl xu
    set yl [gy $ring_lower [dict get [lindex $rows $ring_lower] strip_bottom]]
    set yu [gy $ring_upper [dict get [lindex $rows $ring_upper] strip_bottom]]
    set wl [dict get [lindex $rows $ring_lower] widest]
    set wu [dict get [lindex $rows $ring_upper] widest]
    set middle [expr {([gy $ring_lower [expr {[dict get [lindex $rows $ring_lower] strip_bottom] + $wl}]]
                       + [gy $ring_upper [expr {[dict get [lindex $rows $ring_upper] strip_bottom] + $wu}]]) / 2.0}]
    stub $xl $yl $middle 0.115
    stub $xu $yu $middle 0.115
    draw::rect metal1 [expr {min($xl, $xu) - 0.115}] [expr {$middle - 0.115}] [expr {max($xl, $xu) + 0.115}] [expr {$middle + 0.115}]
}

# Tracks, filled to pad height between vias close enough to leave a notch.
# Stubs too close for their via pads to stand apart are joined in metal1.
dict for {channel list} $track_of {
    dict for {id t} $list {
        lassign [dict get $spans $channel $id] lo hi
        set y [track_y $channel $t]
        draw::rect metal2 [expr {$lo - 0.185}] [expr {$y - 0.07}] [expr {$hi + 0.185}] [expr {$y + 0.07}]
        set stubs [expr {[dict exists $via_xs $id] ? [dict get $via_xs $id] : {}}]
        set xs [lsort -real [dict get $pieces $id xs]]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.80} {
                draw::rect metal2 $a [expr {$y - 0.13}] $b [expr {$y + 0.13}]
            }
            if {$b - $a < 0.45 && $a in $stubs && $b in $stubs} {
                draw::rect metal1 $a [expr {$y - 0.16}] $b [expr {$y + 0.16}]
            }
        }
    }
}

# Columns
foreach column $columns {
    lassign $column net x first second
    set y1 [track_y [dict get $pieces $first channel] [dict get $track_of [dict get $pieces $first channel] $first]]
    set y2 [track_y [dict get $pieces $second channel] [dict get $track_of [dict get $pieces $second channel] $second]]
    draw::via2 $x $y1
    draw::via2 $x $y2
    draw::rect metal3 [expr {$x - 0.165}] [expr {min($y1, $y2) - 0.165}] [expr {$x + 0.165}] [expr {max($y1, $y2) + 0.165}]
}

# ----------------------------------------------------------------------------
# Supply straps
# ----------------------------------------------------------------------------

# Rails of one supply joined on metal2 beyond the tracks, VSS at the left
# edge and VDD at the right
foreach supply {VSS VDD} x [list 0.45 [expr {$cell_width - 0.45}]] {
    set ys {}
    for {set r 0} {$r < $row_count} {incr r} {
        if {$rail([dict get [lindex $rows $r] type]) eq $supply} {
            lappend ys [gy $r [expr {$rail_height / 2.0}]]
        }
    }
    set ys [lsort -real -unique $ys]
    foreach y $ys {
        draw::via1 $x $y
    }
    if {[llength $ys] > 1} {
        draw::rect metal2 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
    }
    set supply_y($supply) [lindex $ys 0]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2 index} {
    draw::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

set index 0
foreach name $ports {
    incr index
    if {$name in {VDD VSS}} {
        set x [expr {$cell_width / 2.0}]
        set y $supply_y($name)
        pin $name metal1 [expr {$x - 0.20}] [expr {$y - 0.10}] [expr {$x + 0.20}] [expr {$y + 0.10}] $index
    } elseif {[lsearch -index 0 $columns $name] >= 0} {
        lassign [lindex $columns [lsearch -index 0 $columns $name]] net x first
        set channel [dict get $pieces $first channel]
        set y [track_y $channel [dict get $track_of $channel $first]]
        pin $name metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] $index
    } elseif {[dict exists $nets $name]} {
        lassign [lindex [dict get $nets $name] 0] channel x
        set y [pin_y $channel $name $x]
        pin $name metal2 [expr {$x - 0.10}] [expr {$y - 0.07}] [expr {$x + 0.10}] [expr {$y + 0.07}] $index
    } else {
        fail "port $name reaches no device"
    }
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

select top cell
puts "ring_osc: [format %.2f $cell_width] um by [format %.2f $cell_height] um in $row_count rows"
save ring_osc
gds write ../gds/ring_osc.gds
quit -noprompt
