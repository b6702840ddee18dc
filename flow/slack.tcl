# Worst slack of the routed encoder at one corner

read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# Refuse a partly annotated design
# A dummy load that the clock tree adds drives no net, so only drivers
# with a net count.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
if { ![regexp {Found 0 partially unannotated drivers} $annotation] } {
  error "partly annotated drivers"
}
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } {
    continue
  }
  set pin [[ord::get_db_block] findITerm $name]
  if { $pin eq "NULL" || [$pin getNet] ne "NULL" } {
    error "unannotated driver $name"
  }
}

# Report both checks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
