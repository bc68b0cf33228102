# ==============================================================================
# extblock.test : EXTBlock added round rppd resistors
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set probe [file join [file dirname [file normalize [info script]]] gds_probe.py]
set folder build/tests/extblock
file mkdir $folder

proc klayout {args} {
    return [exec klayout -zz {*}$args 2>@1]
}

proc add_block {paths} {
    return [klayout -r scripts/extblock.py -rd gds=$paths]
}

proc facts {path {bare {}}} {
    return [klayout -r $::probe -rd mode=facts -rd gds=$path {*}[expr {$bare eq {} ? {} : [list -rd bare=$bare]}]]
}

proc bytes {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

proc two_bodies {gap} {
    set path $::folder/gap_$gap.gds
    klayout -r $::probe -rd mode=make -rd out=$path -rd gap=$gap
    return $path
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
test extblock-1 {blocks 0.30 um apart are joined and 0.32 um apart kept, each covering its poly} -body {
    set near [two_bodies 0.30]
    set far [two_bodies 0.32]
    add_block "$near $far"
    list [facts $near] [facts $far]
} -result {{blocks 1 covered 1} {blocks 2 covered 1}}

test extblock-2 {rpair_ref's block is added again after it is taken out, and a second run changes nothing} -body {
    if {![file exists build/gds/rpair_ref.gds]} {
        error "build/gds/rpair_ref.gds is missing; run make first"
    }
    set bare $folder/rpair_ref_bare.gds
    facts build/gds/rpair_ref.gds $bare
    set before [facts $bare]
    add_block $bare
    set once [facts $bare]
    add_block $bare
    list $before $once [facts $bare]
} -result {{blocks 0 covered 0} {blocks 1 covered 1} {blocks 1 covered 1}}

test extblock-3 {a GDS without rppd is left as it is} -body {
    file copy -force build/gds/pair_ref.gds $folder/pair_ref.gds
    add_block $folder/pair_ref.gds
    list [facts $folder/pair_ref.gds] [expr {[bytes $folder/pair_ref.gds] eq [bytes build/gds/pair_ref.gds]}]
} -result {{blocks 0 covered 1} 1}

test extblock-4 {a missing GDS, a garbled GDS and no GDS at all fail} -body {
    set handle [open $folder/garbled.gds w]
    puts $handle "not a stream file"
    close $handle
    list [catch {add_block $folder/missing.gds}] [catch {add_block $folder/garbled.gds}] \
        [catch {klayout -r scripts/extblock.py}] [catch {add_block "$folder/gap_0.30.gds $folder/missing.gds"}]
} -result {1 1 1 1}

cleanupTests
