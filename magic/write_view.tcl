# -----------------------------------------------------------------------------
# write_view.tcl   LEF or GDS view of one cell from its .mag
# -----------------------------------------------------------------------------
#
# Magic passes no script arguments, so the view (lef or gds), the cell, the
# output folder and the folders of its subcells come in VIEW, CELL, OUTDIR and
# MAGPATH.

set view   $env(VIEW)
set cell   $env(CELL)
set outdir $env(OUTDIR)
foreach folder [split [expr {[info exists env(MAGPATH)] ? $env(MAGPATH) : ""}] :] {
    if {$folder ne ""} {
        addpath $folder
    }
}

load $cell
select top cell
file mkdir $outdir
set path [file join $outdir $cell.$view]

# Only the labelled shapes become LEF pins, every other shape an obstruction.
switch -- $view {
    lef     { lef write $path -pinonly }
    gds     { gds write $path }
    default { error "unknown view $view" }
}
quit -noprompt
