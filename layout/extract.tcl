# Extracts one drawn cell, flattened, with every wire's capacitance to substrate and its coupling
# to other wires (cthresh 0), one instance a finger: build/merged/CELL.flat.spice. layout/merge.py
# then merges the fingers into build/merged/CELL.spice, the netlist that the benches simulate.
#
# Run: CELL=fosca_ota_amp magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set cell $::env(CELL)
set gds [file join $root build layout $cell.gds]
set out [file join $root build merged]
set work [file join $out $cell]
file delete -force $work [file join $out $cell.flat.spice] [file join $out $cell.spice]
file mkdir $work
cd $work

gds read $gds
load $cell -silent
# flattened first, so that wires in different subcells are extracted as one plane
flatten flat
load flat
select top cell
expand

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o flat.spice

# the flat cell's netlist under the drawn cell's name
set in [open flat.spice]
set text [read $in]
close $in
regsub -all -line {^\.subckt flat } $text ".subckt $cell " text
regsub -all -line {^\.ends flat} $text ".ends" text
set dst [open [file join $out $cell.flat.spice] w]
puts -nonewline $dst $text
close $dst
quit -noprompt
