# Our pins lie on the kit's tracks only when every row starts on the 5.44 um grid and on a site edge
set block [ord::get_db_block]
set unit [$block getDbUnitsPerMicron]
set height [expr {round(5.44 * $unit)}]
set die [$block getDieArea]
set rows [$block getRows]
if { [llength $rows] == 0 } {
  error "alduo: the floorplan has no rows"
}
foreach row $rows {
  set site [$row getSite]
  set width [$site getWidth]
  lassign [$row getOrigin] x y
  set x [expr {$x - [$die xMin]}]
  set y [expr {$y - [$die yMin]}]
  if { [$site getHeight] != $height } {
    error "alduo: row [$row getName] is on site [$site getName], [$site getHeight] units high, not $height"
  }
  if { $y % $height != 0 || $x % $width != 0 } {
    error "alduo: row [$row getName] starts at ([expr {double($x) / $unit}], [expr {double($y) / $unit}]) um from the die corner,\
      off the grid of $width by $height units"
  }
}
puts "alduo: [llength $rows] rows on the [expr {double($height) / $unit}] um grid"
