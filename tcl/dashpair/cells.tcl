# ==============================================================================
# cells.tcl : named cells of the library and their parameters
# ==============================================================================
namespace eval dashpair::cells {
    variable known [dict create]
}

proc dashpair::cells::cell {name primitive params} {
    variable known
    if {[dict exists $known $name]} {
        error "cell $name is defined twice"
    }
    if {$primitive ni {pair mirror2 mirror3 rpair cpair guard}} {
        error "cell $name: unknown primitive '$primitive'"
    }
    dict set known $name [dict create primitive $primitive params [dict merge $params [dict create name $name]]]
}

proc dashpair::cells::load {path} {
    variable known
    set known [dict create]
    namespace eval ::dashpair::cells [list source $path]
    return $known
}

proc dashpair::cells::layout {cell} {
    return [dashpair::draw::[dict get $cell primitive] [dict get $cell params]]
}
