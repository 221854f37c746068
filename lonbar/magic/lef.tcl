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
lef write $out.magic -hide

# Magic writes NOWIREEXTENSIONATPIN into a VERSION 5.7 header, and LEF 5.6 made it obsolete, so readers
# such as OpenROAD warn on it. The statement is dropped and the rest is kept as written.
set source [open $out.magic r]
set sink [open $out w]
while {[gets $source line] >= 0} {
    if {![regexp {^\s*NOWIREEXTENSIONATPIN\y} $line]} {
        puts $sink $line
    }
}
close $source
close $sink
file delete $out.magic
quit -noprompt
