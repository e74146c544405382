# Every signal net, and every instance once it is powered, is left alone by the resizer and the clock tree,
# so one rail of a dual-rail pair can never be buffered or resized alone. global_connect skips an instance
# that is dont_touch, so instances are marked only after the power grid has connected their supply pins.
set block [ord::get_db_block]

proc alduo_powered { inst } {
  foreach iterm [$inst getITerms] {
    if { [[$iterm getMTerm] getSigType] in {POWER GROUND} && [$iterm getNet] eq "NULL" } {
      return 0
    }
  }
  return 1
}

set nets 0
foreach net [$block getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  $net setDoNotTouch true
  incr nets
}
set insts 0
foreach inst [$block getInsts] {
  if { [alduo_powered $inst] } {
    $inst setDoNotTouch true
    incr insts
  }
}

# CHECK
foreach net [$block getNets] {
  if { [$net getSigType] ni {POWER GROUND} && ![$net isDoNotTouch] } {
    error "alduo: net [$net getName] is not dont_touch"
  }
}
foreach inst [$block getInsts] {
  if { [alduo_powered $inst] && ![$inst isDoNotTouch] } {
    error "alduo: instance [$inst getName] is not dont_touch"
  }
}
puts "alduo: $nets nets and $insts of [llength [$block getInsts]] instances are dont_touch"

# REPAIR STEPS
# The flow has no switch for the floorplan's repair_timing and the placement's repair_design, so their helpers
# are replaced here by procedures that only say so. A flow without these helpers fails, so none can come back.
foreach helper {repair_timing_helper repair_design_helper} {
  if { [llength [info procs ::$helper]] == 0 } {
    error "alduo: the flow has no procedure $helper to replace"
  }
  proc ::$helper { args } "puts {alduo: $helper skipped}"
}
