# ---------------------------------------------------------------------------
# flow/stack.tcl  --  route two stacked slice abstracts to each other
# ---------------------------------------------------------------------------
set flow stack
source [file join [file dirname [info script]] common.tcl]

set site_lef  [setting STACK_SITE    lef/hdr_hv_site.lef]
set slice_lef [setting STACK_LEF     lef/hdr_slice.lef]
set netlist   [setting STACK_VERILOG tests/cases/slice_stack.v]
set out_dir   [setting STACK_OUT     build/stack]
set design    slice_stack

set pitch     11.76
set margin    9.60
set layers    Metal2-Metal4

file mkdir $out_dir
set_thread_count 1

# ---------------------------------------------------------------- read
timed read {
  read_lef $tech_lef
  read_lef $site_lef
  read_lef $slice_lef
  read_verilog $netlist
  link_design $design
}

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set slice [[$block findInst lower] getMaster]
set width [expr {double([$slice getWidth]) / $dbu}]

# ---------------------------------------------------------------- floorplan
# The slices sit against the right edge, both upright, the upper one on the
# lower one's VSS rail; the strip on their left takes the joining wires.
timed floorplan {
  set die_width [expr {$margin + $width}]
  initialize_floorplan -site hdr_hv_site -die_area [list 0 0 $die_width [expr {2 * $pitch}]] \
    -core_area [list 0 0 $die_width [expr {2 * $pitch}]]
  template_tracks
  foreach {name row} {lower 0 upper 1} {
    set inst [$block findInst $name]
    $inst setOrient R0
    $inst setLocation [expr {round($margin * $dbu)}] [expr {round($row * $pitch * $dbu)}]
    $inst setPlacementStatus FIRM
  }
  place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 0.48 -min_distance 0.48
}

# ---------------------------------------------------------------- supplies
# The slices' rails meet by abutment; the supplies are not routed here.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
foreach net {VDD VSS} {
  [$block findNet $net] setSpecial
}

# ---------------------------------------------------------------- routing
set_routing_layers -signal $layers
timed route {
  global_route -allow_congestion
  detailed_route -output_drc $out_dir/$design.drc.rpt -verbose 0
}
set violations [router_violations $out_dir/$design.drc.rpt]
if {$violations > 0} {
  fail "the router left $violations DRC violations ($out_dir/$design.drc.rpt)"
}
