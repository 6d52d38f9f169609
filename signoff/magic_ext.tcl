# Magic extraction of one cell from GDS.
# Env: GDS, CELL, STYLE ("lvs": ngspice(lvs) style, M cards for netgen; "pex": ngspice style
# with parasitic capacitances), OUT (SPICE file written in the current folder).
set gds $env(GDS)
set cell $env(CELL)
set style $env(STYLE)
set out $env(OUT)
random seed 1
gds read $gds
load $cell
select top cell
if {$style eq "lvs"} {
    extract style ngspice(lvs)
} else {
    extract style ngspice
}
extract do local
extract all
ext2spice lvs
if {$style eq "pex"} {
    ext2spice cthresh 0
    ext2spice rthresh 0
}
ext2spice format ngspice
ext2spice -o $out
quit -noprompt
