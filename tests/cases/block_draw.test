# ==============================================================================
# block_draw.test : taps of the amplifier's drawing on its MIM pairs
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

# The sizes of the last sizing run, which make builds before the tests
set sizes build/sizes/fdamp.tcl

# Every Via2 of a net drawn on a MIM pair's strap: the strap's placed shape
# must hold the via's pad, so that the route joins the plate.
proc strap_taps {layout cells name net ports} {
    foreach item [dict get $layout instances] {
        if {[dict get $item name] eq $name} {
            set instance $item
        }
    }
    set group [dashpair::cells::layout [dict get $cells $name]]
    set dx [dict get $instance x]
    set dy [dict get $instance y]
    set straps {}
    foreach shape [dict get $group shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "metal3" && $y2 - $y1 > $x2 - $x1} {
            lappend straps [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    set held 0
    foreach shape [dict get $layout nets $net] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer ne "via2"} continue
        foreach strap $straps {
            lassign $strap sx1 sy1 sx2 sy2
            if {$x1 >= $sx1 && $x2 <= $sx2 && $y1 >= $sy1 + 50 && $y2 <= $sy2 - 50} {
                incr held
            }
        }
    }
    return $held
}

test block-draw-1 {every tap of the sized block's MIM pairs lands inside its strap} -body {
    set cells [dashpair::cells::load $sizes]
    set layout [dashpair::draw::fdamp $cells]
    lmap {name net} {fdamp_cc n1a fdamp_cc n1b fdamp_cc ca fdamp_cc cb fdamp_cm cms fdamp_cm OUTP fdamp_cm OUTN} {
        strap_taps $layout $cells $name $net {}
    }
} -result {1 1 1 1 2 1 1}

# Half the capacitance puts CC in one row, whose straps are under 1 um long,
# as the cc_halved fault draws it.
test block-draw-2 {a one-row CC is tapped inside its short straps} -body {
    set cells [dashpair::cells::load $sizes]
    dict set cells fdamp_cc params units [expr {[dict get $cells fdamp_cc params units] / 2}]
    dict set cells fdamp_cc params rows 1
    set layout [dashpair::draw::fdamp $cells]
    lmap net {n1a n1b ca cb} {strap_taps $layout $cells fdamp_cc $net {}}
} -result {1 1 1 1}

# A wire 205 nm above the topmost Metal2 of the M3 pair is refused, and one
# 215 nm above it passes, the space being 210 nm.
test block-draw-3 {the drawing refuses a wire just inside the Metal2 space of a group and takes one just outside} -body {
    set cells [dashpair::cells::load $sizes]
    dashpair::draw::fdamp $cells
    lassign [dashpair::draw::fdamp::place fdamp_m3] dx dy
    set top {}
    foreach shape [dict get $dashpair::draw::fdamp::groups fdamp_m3 shapes] {
        lassign [dashpair::draw::move $shape $dx $dy] layer x1 y1 x2 y2
        if {$layer eq "metal2" && ($top eq {} || $y2 > [lindex $top 4])} {
            set top [list $layer $x1 $y1 $x2 $y2]
        }
    }
    lassign $top - x1 - x2 y2
    set near [catch {dashpair::draw::fdamp::clear fdamp_m3 metal2 [list metal2 $x1 [expr {$y2 + 205}] $x2 [expr {$y2 + 505}]]} message]
    set far [catch {dashpair::draw::fdamp::clear fdamp_m3 metal2 [list metal2 $x1 [expr {$y2 + 215}] $x2 [expr {$y2 + 515}]]}]
    list $near [string match {fdamp: metal2 wire * comes within 210 nm of * in fdamp_m3} $message] $far
} -result {1 1 0}

test block-draw-4 {sizes without a group the floorplan needs are refused} -body {
    set cells [dashpair::cells::load $sizes]
    dashpair::draw::fdamp [dict remove $cells fdamp_rd]
} -returnCodes error -result {fdamp: the sizes give no group fdamp_rd}

# The block's own wires of other nets: a Metal2 wire of cms just inside and
# just outside 210 nm of an OUTP stub, and one of OUTP itself touching it.
test block-draw-5 {a wire just inside the space of another net's wire is refused, one just outside or of the same net is taken} -body {
    set cells [dashpair::cells::load $sizes]
    dashpair::draw::fdamp $cells
    set stub {}
    foreach shape [dict get $dashpair::draw::fdamp::shapes OUTP] {
        if {[lindex $shape 0] eq "metal2"} {
            set stub $shape
            break
        }
    }
    lassign $stub - x1 y1 x2 y2
    set near [catch {dashpair::draw::fdamp::apart cms [list metal2 $x1 [expr {$y2 + 205}] $x2 [expr {$y2 + 505}]]} message]
    set far [catch {dashpair::draw::fdamp::apart cms [list metal2 $x1 [expr {$y2 + 215}] $x2 [expr {$y2 + 515}]]}]
    set own [catch {dashpair::draw::fdamp::apart OUTP [list metal2 $x1 $y2 $x2 [expr {$y2 + 300}]]}]
    list $near [string match {fdamp: metal2 wire of cms * comes within 210 nm of OUTP's *} $message] $far $own
} -result {1 1 0 0}

# Each output lane is widened to 2 um outwards from its inner edge, from the
# M3 port's height to the M4 port's, and the two strips are images about
# the axis, x = 0 before the block is moved to its corner.
test block-draw-6 {each output lane carries a 2 um Metal3 strip from M3 to M4, the image of the other's} -body {
    set cells [dashpair::cells::load $sizes]
    dashpair::draw::fdamp $cells
    set strips {}
    foreach net {OUTP OUTN} port {DA DB} {
        set found {}
        foreach shape [dict get $dashpair::draw::fdamp::shapes $net] {
            lassign $shape layer x1 y1 x2 y2
            if {$layer eq "metal3" && $x2 - $x1 == 2000} {
                lappend found $shape
            }
        }
        lassign [lindex $found 0] - x1 y1 x2 y2
        set low [dashpair::draw::fdamp::port fdamp_m3 $port]
        set high [dashpair::draw::fdamp::port fdamp_m4 $port]
        lappend strips [list [llength $found] $x1 $x2 \
            [expr {$y1 == ([lindex $low 2] + [lindex $low 4]) / 2 - 150}] \
            [expr {$y2 == ([lindex $high 2] + [lindex $high 4]) / 2 + 150}]]
    }
    lassign $strips a b
    list [lindex $a 0] [lindex $b 0] [lrange $a 3 4] [lrange $b 3 4] \
        [expr {[lindex $a 1] == -[lindex $b 2] && [lindex $a 2] == -[lindex $b 1]}]
} -result {1 1 {1 1} {1 1} 1}

cleanupTests
