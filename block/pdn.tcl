# Power grid of the routed block: Metal1 rails, Metal3 straps on the reserved tracks and Metal4 stripes

# Centre of each reserved Metal3 track above the bottom edge of an unflipped row (um)
set reserved_tracks {VDDH 0.96 VDDF 1.92 V13 2.88 V12 3.84 V23 4.80}
set row_height 6.72
set strap_width 0.32

proc block_has_pin { name } {
  foreach instance [[ord::get_db_block] getInsts] {
    if { [[$instance getMaster] findMTerm $name] != "NULL" } {
      return 1
    }
  }
  return 0
}

# Supplies that the block's cells use
set straps {}
foreach {net offset} $reserved_tracks {
  if { [block_has_pin $net] } {
    lappend straps $net $offset
  }
}

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
foreach {net offset} $straps {
  add_global_connection -net $net -pin_pattern "^${net}\$" -power
}
global_connect

set secondary [dict keys $straps]
set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power $secondary
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4

add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins

# A flipped row mirrors the track order, so each net takes two offsets over a pitch of two rows.
# Offsets count from the bottom of the core, where the first row lies.
set first_row [lindex [[ord::get_db_block] getRows] 0]
if { [$first_row getOrient] != "R0" && [$first_row getOrient] != "MX" } {
  error "the first row is [$first_row getOrient], which the template does not place cells in"
}
foreach {net offset} $straps {
  set flipped [expr { 2 * $row_height - $offset }]
  if { [$first_row getOrient] == "MX" } {
    set flipped [expr { $row_height - $offset }]
    set offset [expr { $row_height + $offset }]
  }
  foreach centre [list $offset $flipped] {
    add_pdn_stripe -grid grid -layer Metal3 -width $strap_width -pitch [expr { 2 * $row_height }] \
      -offset $centre -nets $net -extend_to_boundary
  }
}

add_pdn_stripe -grid grid -layer Metal4 -width 0.84 -pitch 28.56 -offset 2.1 -spacing 2.1 \
  -nets [concat VDD VSS $secondary]

add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal3 Metal4}
