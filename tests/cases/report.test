# ==============================================================================
# report.test : the commit that generated reports name
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
package require dashpair

set folder [file normalize build/tests/report]
file delete -force $folder
file mkdir $folder/repo/doc $folder/repo/src $folder/bare

proc write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# A small checkout of its own, so that the project's state does not matter
set git [list git -C $folder/repo -c user.name=test -c user.email=test@example.invalid]
exec {*}$git init -q
write_file $folder/repo/src/params.tcl "param a 1 1"
write_file $folder/repo/doc/sizes.md "# sizes"
exec {*}$git add -A
exec {*}$git commit -q -m first
set hash [exec {*}$git rev-parse --short HEAD]

test report-commit-1 {a clean checkout gives its commit, and a report rewritten in doc/ leaves it clean} -body {
    set clean [dashpair::report::commit $folder/repo]
    write_file $folder/repo/doc/sizes.md "# sizes, rewritten"
    set reports [dashpair::report::commit $folder/repo]
    list [expr {$clean eq $hash}] [expr {$reports eq $hash}]
} -result {1 1}

test report-commit-2 {a changed source marks the commit dirty, and a folder that is no checkout says so} -body {
    write_file $folder/repo/src/params.tcl "param a 2 1"
    set dirty [dashpair::report::commit $folder/repo]
    # git would find the project's checkout above the bare folder
    set env(GIT_CEILING_DIRECTORIES) $folder
    set bare [dashpair::report::commit $folder/bare]
    unset env(GIT_CEILING_DIRECTORIES)
    list [expr {$dirty eq "$hash-dirty"}] [string match "no commit (git failed: *)" $bare]
} -result {1 1}

cleanupTests
