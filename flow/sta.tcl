# Timing and routing figures of the routed seq (6_final.odb), one corner a session:
#   openroad -exit flow/sta.tcl   with SEQ_CORNER (slow|fast), SEQ_LIB, SEQ_RESULTS, SEQ_SDC,
#                                  SEQ_RCX, SEQ_FIGURES (the file this writes "name = number" to)
# slow: worst setup slack, unrouted nets, antenna violations; fast: worst hold slack.
# Every figure is measured here or the session stops with an error (non-zero exit).
foreach v {SEQ_CORNER SEQ_LIB SEQ_RESULTS SEQ_SDC SEQ_RCX SEQ_FIGURES} {
  if {![info exists ::env($v)]} { error "sta.tcl: $v is not set" }
}
set corner $::env(SEQ_CORNER)
set results $::env(SEQ_RESULTS)
set fig [open $::env(SEQ_FIGURES) w]
proc figure {name value} {
  puts $::fig [format "%s = %s" $name $value]
  puts [format "figure %s = %s" $name $value]
}

# That corner's Liberty alone, the routed design, the SDC with the tree built
read_liberty $::env(SEQ_LIB)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)

# Parasitics extracted from the routed wires with the platform's OpenRCX rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RCX)
write_spef $results/6_final_$corner.spef
read_spef $results/6_final_$corner.spef
# Every driver of a net is annotated (a clock tree's dummy load drives no net)
with_output_to_variable ann { report_parasitic_annotation -report_unannotated }
if {![regexp {Found (\d+) unannotated drivers\.\n(.*)Found (\d+) partially} $ann -> n pins partial]} {
  error "sta.tcl: unread parasitic annotation report:\n$ann"
}
foreach pin $pins {
  set iterm [[ord::get_db_block] findITerm $pin]
  if {$iterm eq "NULL" || [$iterm getNet] ne "NULL"} {
    error "sta.tcl: driver $pin has no parasitics:\n$ann"
  }
}
if {$partial != 0} { error "sta.tcl: drivers partly annotated:\n$ann" }

# Every register and port path is constrained
with_output_to_variable unconstrained { check_setup -verbose -unconstrained_endpoints }
if {[string trim $unconstrained] ne ""} { error "sta.tcl: check_setup:\n$unconstrained" }

report_checks -path_delay min_max -format full_clock_expanded -digits 3
proc worst {minmax} {
  set s [sta::worst_slack_cmd $minmax]
  if {abs($s) > 1e20} { error "sta.tcl: no $minmax path is timed" }
  return [format "%.3f" [sta::time_sta_ui $s]]
}

if {$corner eq "slow"} {
  figure setup_slack_ns [worst max]

  # Signal nets with two or more pins and no routed wire
  set unrouted 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} { continue }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
      puts "unrouted: [$net getName]"
      incr unrouted
    }
  }
  if {$unrouted == 0 && ![design_is_routed -verbose]} {
    error "sta.tcl: design_is_routed finds unrouted nets that the count missed"
  }
  figure unrouted_nets $unrouted
  figure antenna_violations [check_antennas -report_file $results/6_final_antennas.log]
} elseif {$corner eq "fast"} {
  figure hold_slack_ns [worst min]
} else {
  error "sta.tcl: unknown corner $corner"
}
close $fig
