# ----------------------------------------------------------------------------
# draw.tcl    Painting procedures shared by the layout scripts
# ----------------------------------------------------------------------------

# Coordinates are in um and snapped to the 5 nm grid.

namespace eval draw {}

# ----------------------------------------------------------------------------
# Rectangles
# ----------------------------------------------------------------------------

proc draw::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    set xa [draw::snap [expr {min($x1, $x2)}]]
    set xb [draw::snap [expr {max($x1, $x2)}]]
    set ya [draw::snap [expr {min($y1, $y2)}]]
    set yb [draw::snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc draw::centred {layer x y width height} {
    draw::rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                      [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# ----------------------------------------------------------------------------
# Contacts and vias
# ----------------------------------------------------------------------------

# Local interconnect to metal1, landing on li already drawn
proc draw::mcon {x y} {
    draw::centred viali  $x $y 0.17 0.17
    draw::centred metal1 $x $y 0.28 0.32
}

# Metal1 to metal2
proc draw::via1 {x y} {
    draw::centred via1   $x $y 0.26 0.26
    draw::centred metal1 $x $y 0.28 0.32
    draw::centred metal2 $x $y 0.32 0.26
}

# Local interconnect up to metal2
proc draw::stack {x y} {
    draw::centred locali $x $y 0.17 0.33
    draw::mcon $x $y
    draw::via1 $x $y
}

# Poly contact with its li pad; the poly pad is widened by the caller
proc draw::polycontact {x y} {
    draw::centred poly     $x $y 0.27 0.33
    draw::centred polycont $x $y 0.17 0.17
    draw::centred locali   $x $y 0.17 0.33
}

# ----------------------------------------------------------------------------
# Diffusion contacts
# ----------------------------------------------------------------------------

# A column of contacts across a diffusion of height h starting at y
proc draw::diffcontact {type x y h} {
    set contact [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    draw::rect $contact [expr {$x - 0.085}] [expr {$y + 0.06}] [expr {$x + 0.085}] [expr {$y + $h - 0.06}]
    draw::rect locali   [expr {$x - 0.085}] [expr {$y - 0.02}] [expr {$x + 0.085}] [expr {$y + $h + 0.02}]
}

# ----------------------------------------------------------------------------
# Poly resistor
# ----------------------------------------------------------------------------

# A res_xhigh_po_0p35 body of length l laid along x from x0, centred on y,
# with its 2.16 um contact heads and li over each head
proc draw::xres {x0 y l} {
    set body [expr {$l - 0.16}]
    set x1 [expr {$x0 + 2.16}]
    set x2 [expr {$x1 + $body}]
    set x3 [expr {$x2 + 2.16}]
    draw::rect xpolycontact $x0 [expr {$y - 0.175}] $x1 [expr {$y + 0.175}]
    draw::rect xpolyres     $x1 [expr {$y - 0.175}] $x2 [expr {$y + 0.175}]
    draw::rect xpolycontact $x2 [expr {$y - 0.175}] $x3 [expr {$y + 0.175}]
    return [list $x0 $x1 $x2 $x3]
}

# ----------------------------------------------------------------------------
# Upper metals
# ----------------------------------------------------------------------------

# Metal2 to metal3; the metal2 pad is long in x to meet via2.4a
proc draw::via2 {x y} {
    draw::centred via2   $x $y 0.28 0.28
    draw::centred metal2 $x $y 0.37 0.28
    draw::centred metal3 $x $y 0.33 0.33
}

# Local interconnect up to metal3
proc draw::stack3 {x y} {
    draw::stack $x $y
    draw::via2  $x $y
}
