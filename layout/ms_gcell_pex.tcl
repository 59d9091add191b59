#------------------------------------------------------------------------------
# ms_gcell_pex.tcl: capacitance extraction of the drawn gain cell
#------------------------------------------------------------------------------
# The same extraction as the sign-off's LVS netlist (flattened, every
# capacitance kept, no resistance), fingers not merged: layout/merge_fingers.py
# merges them afterwards.
set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

crashbackups stop
drc off
gds readonly true
gds read $out_dir/ms_gcell.gds
load ms_gcell
select top cell
flatten ms_gcell_flat
load ms_gcell_flat
select top cell
expand

cd $out_dir
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o ms_gcell_fingers.spice
quit -noprompt
