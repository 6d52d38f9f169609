# Magic's full DRC of one cell from GDS (env GDS, CELL): prints MAGIC_DRC_COUNT and one
# WHY line per rule. Magic also sees pSD.i1 where the KLayout deck does not (pSD outside
# ThickGateOx).
gds read $env(GDS)
load $env(CELL)
select top cell
drc style drc(full)
drc check
drc catchup
puts "MAGIC_DRC_COUNT [drc list count total]"
foreach {why boxes} [drc listall why] { puts "WHY: $why ([llength $boxes])" }
quit -noprompt
