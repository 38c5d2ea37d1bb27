# A fresh folder under the system temporary directory, so that the test runs
# never land in the work tree.
proc scratchDir {name} {
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    } else {
        set base /tmp
    }
    set dir [file join $base komva-test-[pid]-$name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}
