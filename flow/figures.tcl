# Figures of the routed le_ctrl at one corner: that corner's Liberty alone, the flow's SPEF and
# the committed SDC with the tree built. Any failed check stops with an error.
set results $::env(LE_CTRL_RESULTS)
read_liberty $::env(LE_CTRL_LIBERTY)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(LE_CTRL_SDC)
read_spef $results/6_final.spef

set block [ord::get_db_block]

# every driver on a net annotated; the bank flip-flops' Q_N pins drive no net
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if {![regexp {Found 0 partially unannotated drivers} $annotation]
    || ![regexp {Found (\d+) unannotated drivers\.\n(.*?)Found } $annotation -> count listed]} {
  error "SPEF does not cover every net: $annotation"
}
foreach pin $listed {
  lassign [split $pin /] name term
  set iterm [[$block findInst $name] findITerm $term]
  if {[$iterm getNet] ne "NULL"} {
    error "SPEF does not cover every net: $pin unannotated"
  }
}
proc pins_of {net} {
  set names {}
  foreach iterm [$net getITerms] {
    lappend names [[$iterm getInst] getName]/[[$iterm getMTerm] getName]
  }
  return [lsort $names]
}

# CLK reaches front alone: no buffer, no tree
set clock_pins [pins_of [[$block findBTerm clk] getNet]]
if {$clock_pins ne {gate_awake.front/B}} {
  error "CLK reaches $clock_pins, not gate_awake.front/B alone"
}

# the sleep gate's cells and inner nets as in rtl/le_ctrl.sv
set cells {
  front sg13g2_and2_1  spacer sg13g2_dlygate4sd1_1  window sg13g2_nor3_1  hold sg13g2_dlhrq_1
  rest sg13g2_nor2_1  wake sg13g2_inv_1  gate sg13g2_and2_1  settle sg13g2_dlygate4sd3_1
}
dict for {name master} $cells {
  set inst [$block findInst gate_awake.$name]
  if {$inst eq "NULL" || [[$inst getMaster] getName] ne $master} {
    error "sleep gate: gate_awake.$name is not one $master"
  }
}
set nets {
  active {front/A wake/Y}
  early {front/X spacer/A window/A}
  late {gate/B spacer/X window/B}
  open {hold/GATE window/Y}
  idle {rest/Y settle/A wake/A}
  idle_late {settle/X window/C}
  enable_held {gate/A hold/Q rest/B}
}
dict for {name pins} $nets {
  set expected [lsort [lmap pin $pins {string cat gate_awake. $pin}]]
  set found [pins_of [$block findNet gate_awake.$name]]
  if {$found ne $expected} {
    error "sleep gate: gate_awake.$name reaches $found, not $expected"
  }
}

# the record's delay as in rtl/le_ctrl.sv, and the bank on the kit's set and clear flip-flop
set entry_cells {
  entry.hold sg13g2_dlygate4sd3_1  entry.record sg13g2_dfrbpq_1  bank_msel sg13g2_sdfbbp_1
  bank_s200 sg13g2_sdfbbp_1  bank_s50 sg13g2_sdfbbp_1
}
dict for {name master} $entry_cells {
  set inst [$block findInst $name]
  if {$inst eq "NULL" || [[$inst getMaster] getName] ne $master} {
    error "$name is not one $master"
  }
}
set delayed [pins_of [$block findNet entry.asleep_late]]
if {$delayed ne {entry.after/B entry.hold/X}} {
  error "entry.asleep_late reaches $delayed, not entry.after/B and entry.hold/X"
}

# every supply pin on VDD or VSS (global_connect skips dont_touch cells)
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    if {[[$iterm getMTerm] getSigType] in {POWER GROUND} && [$iterm getNet] eq "NULL"} {
      error "[$inst getName]/[[$iterm getMTerm] getName] has no supply"
    }
  }
}

# check_setup's complaints, counted by item
set unconstrained 0
foreach complaint [sta::check_timing_cmd 1 1 1 1 1 1 1] {
  puts stderr [join $complaint "\n  "]
  incr unconstrained [expr {max(1, [llength $complaint] - 1)}]
}

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no constrained path: slack $slack"
  }
}
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "unconstrained = $unconstrained"
