# ==============================================================================
# magic.tcl : paint a drawn cell in Magic and write its views
# ==============================================================================
namespace eval dashpair::magic {
    variable contacts {pdc ndc psc nsc pc via1 via2 via3 via4 via5 via6 mimcc}
}

proc dashpair::magic::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

# Contacts are painted last, because a contact keeps its type where metal or
# diffusion is painted over it but not the other way round.
proc dashpair::magic::paint_cell {layout} {
    variable contacts
    set name [dict get $layout name]
    load $name -silent
    select top cell
    erase *
    set later {}
    foreach shape [dict get $layout shapes] {
        if {[lindex $shape 0] in $contacts} {
            lappend later $shape
            continue
        }
        paint_shape $shape
    }
    foreach shape $later {
        paint_shape $shape
    }
    foreach label [dict get $layout labels] {
        lassign $label text layer x y
        box values [um $x] [um $y] [um $x] [um $y]
        label $text c $layer
    }
    return $name
}

proc dashpair::magic::paint_shape {shape} {
    lassign $shape layer x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc dashpair::magic::write {layout folder} {
    set name [paint_cell $layout]
    file mkdir [file join $folder mag] [file join $folder gds]
    select top cell
    gds write [file join $folder gds $name.gds]
    # save writes into the working folder; a path in its argument renames the cell
    set here [pwd]
    cd [file join $folder mag]
    save $name
    cd $here
}

# A block: its groups' cells, then its own paint and labels with the groups
# as instances. Magic leaves the rppd's pSD out of a cell's GDS once that
# cell has been written alone in the same run, so the groups are only saved.
proc dashpair::magic::write_block {layout groups folder} {
    file mkdir [file join $folder mag] [file join $folder gds]
    set here [pwd]
    cd [file join $folder mag]

    # A block's .mag left by an earlier run would bring its old instances
    # back with it, since erase leaves instances in place.
    foreach cell [concat [list [dict get $layout name]] [lmap group $groups {dict get $group name}]] {
        file delete -force $cell.mag
    }
    foreach group $groups {
        save [paint_cell $group]
    }
    set name [paint_cell $layout]
    foreach instance [dict get $layout instances] {
        box values 0 0 0 0
        getcell [dict get $instance cell] child 0 0 parent [um [dict get $instance x]] [um [dict get $instance y]]
    }
    select top cell
    save $name
    cd $here
    gds write [file join $folder gds $name.gds]
}
