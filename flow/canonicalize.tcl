# slang names each module after its instance (cosca_seq_core$cosca_seq.core), and the Makefile cuts the kept
# modules out of the netlist by their own names
foreach module $::env(SYNTH_KEEP_MODULES) {
  set found [tee -q -s result.string select -list-mod "=${module}\$*"]
  if { [llength $found] != 1 } {
    error "expected one instance of $module, found: $found"
  }
  set instance [lindex $found 0]
  chtype -map $instance $module
  yosys rename $instance $module
}
