# write the GDS of every drawn cell named in CELLS
foreach cell $::env(CELLS) {
    load $cell
    gds write $cell.gds
}
quit -noprompt
