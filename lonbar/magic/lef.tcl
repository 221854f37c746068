# Magic's LEF abstract of one GDS cell: magic -dnull -noconsole -rcfile RC lef.tcl GDS CELL OUT
set gds [lindex $argv end-2]
set cell [lindex $argv end-1]
set out [lindex $argv end]

gds readonly true
if {[catch {gds read $gds} message]} {
    puts stderr "lef.tcl: cannot read $gds: $message"
    quit -noprompt
}
load $cell
select top cell
lef write $out -hide
quit -noprompt
