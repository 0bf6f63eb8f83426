# -----------------------------------------------------------------------------
# write_lef.tcl   LEF view of one cell from its .mag
# -----------------------------------------------------------------------------
#
# Magic passes no script arguments, so the cell, the output folder and the
# folders of its subcells come in CELL, OUTDIR and MAGPATH.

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
lef write [file join $outdir $cell.lef] -pinonly
quit -noprompt
