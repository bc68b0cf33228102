# ==============================================================================
# report.tcl : commit and table rows of generated reports
# ==============================================================================
namespace eval dashpair::report {}

# The commit a report is made from, as git describe --always gives it, with
# -dirty where a tracked file outside doc/ differs from it. Every make run
# rewrites the generated reports in doc/, so those alone do not count. A tree
# that is no checkout says so in place of a commit.
proc dashpair::report::commit {{root {}}} {
    if {$root eq {}} {
        set root [file dirname [file dirname $::dashpair::root]]
    }
    if {[catch {
        set found [exec git -C $root describe --always 2>@1]
        set changed [exec git -C $root status --porcelain --untracked-files=no -- . :(exclude)doc 2>@1]
    } message]} {
        return "no commit (git failed: [lindex [split $message \n] 0])"
    }
    if {[string trim $changed] ne ""} {
        append found -dirty
    }
    return [string trim $found]
}

proc dashpair::report::row {cells} {
    return "| [join $cells { | }] |"
}
