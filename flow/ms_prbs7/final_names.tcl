# ==============================================================================================
# final_names.tcl: clock-tree buffer names without brackets
# ==============================================================================================
# The clock tree names its buffers after the clock net in[0] with the brackets left bare, and
# the final SPEF escapes them, so reading it back lost the parasitics of the clock buffers
# (STA-1648). Bare brackets in an instance name become underscores before extraction.
foreach inst [[ord::get_db_block] getInsts] {
  set name [$inst getName]
  if {[string first "\\" $name] < 0 && [regexp {[][]} $name]} {
    set new_name [string map {[ _ ] _} $name]
    if {![$inst rename $new_name]} {
      error "final_names: cannot rename $name to $new_name"
    }
  }
}
