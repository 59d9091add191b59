#------------------------------------------------------------------------------
# ms_gcell_pex.tcl: capacitance extraction of the drawn gain cell
#------------------------------------------------------------------------------

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

crashbackups stop
drc off
gds readonly true
gds read $out_dir/ms_gcell.gds
load ms_gcell
# flattened, as the sign-off's LVS netlist
select top cell
flatten ms_gcell_flat
load ms_gcell_flat
select top cell
expand

cd $out_dir
# every capacitance kept, no resistance, as the sign-off's LVS netlist
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
# fingers kept apart; layout/merge_fingers.py merges them
ext2spice -o ms_gcell_fingers.spice
quit -noprompt
