# ---------------------------------------------------------------------------
# layout.tcl  draws one cell in Magic
# ---------------------------------------------------------------------------
# Run from the project root as make layout does, with LAYOUT_CELL naming the
# cell; its script is scripts/layout/CELL.tcl and it writes into build/layout.

set root [pwd]
set out  build/layout
file mkdir $out

# Magic exits with status 0 after a script error, so every error is caught
# and turned into a failing exit status here.
if {[catch {
    set cell $env(LAYOUT_CELL)
    set script [file join $root scripts layout $cell.tcl]
    if {![file exists $script]} {
        error "no layout script $script"
    }
    foreach stale [glob -nocomplain $out/$cell.mag $out/$cell.gds $out/${cell}_*.mag] {
        file delete $stale
    }
    cd $out
    snap internal
    source [file join $root scripts layout common.tcl]
    source $script
} message]} {
    puts stderr "layout.tcl: $message"
    exit 1
}
quit -noprompt
