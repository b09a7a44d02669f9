# ---------------------------------------------------------------------------
# drc.tcl  full Magic DRC of a cell read back from its GDS
# ---------------------------------------------------------------------------
set name [lindex $argv end]
gds read build/gds/$name.gds
load $name
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "DRC count: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "  $why"
    foreach area [lrange $boxes 0 2] {
        puts "    [lmap value $area {expr {$value / 200.0}}]"
    }
}
quit -noprompt
