# kit cells named in CELLS, extracted from their layouts into CELL.spice in the current folder
crashbackups stop
drc off

foreach cell $::env(CELLS) {
    load $cell -dereference
    select top cell
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o $cell.spice
}
quit -noprompt
