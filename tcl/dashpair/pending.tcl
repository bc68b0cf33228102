# ==============================================================================
# pending.tcl : the pending list of signoff
# ==============================================================================
namespace eval dashpair::pending {
    variable key {^[A-Za-z0-9_.*-]+(:[A-Za-z0-9_.*/-]+){1,2}$}
}

# Rows of the list as an ordered dict from key to reason. Every row is a
# key NAME:CHECK or NAME:CHECK:ITEM, blanks and a reason; blank lines are
# passed over, and anything else stops naming the file and line.
proc dashpair::pending::read {path} {
    variable key
    if {![file isfile $path]} {
        return -code error -errorcode [list DASHPAIR PENDING missing] "pending: $path is missing"
    }
    set handle [open $path]
    set lines [split [::read $handle] \n]
    close $handle
    set rows [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+)\s+(\S.*?)\s*$} $line -> name reason] || ![regexp $key $name]} {
            return -code error -errorcode [list DASHPAIR PENDING garbled] \
                "pending: $path line $number is not a key and a reason: '$line'"
        }
        if {[dict exists $rows $name]} {
            return -code error -errorcode [list DASHPAIR PENDING twice] \
                "pending: $path line $number gives $name a second time"
        }
        dict set rows $name $reason
    }
    return $rows
}
