# ---------------------------------------------------------------------------
# flow/slice.tcl  --  place and route the demonstrator slice in two rows
# ---------------------------------------------------------------------------
set flow slice
source [file join [file dirname [info script]] common.tcl]

set site_lef  [setting SLICE_SITE    lef/hdr_hv_site.lef]
set lef_dir   [setting SLICE_LEF     build/lef]
set netlist   [setting SLICE_VERILOG build/slice/hdr_slice.v]
set out_dir   [setting SLICE_OUT     build/slice]
set design    [setting SLICE_TOP     hdr_slice]
set threads   [setting SLICE_THREADS 1]

set site          hdr_hv_site
set row_height    5.88
set rows          2
set site_width    0.96
set rail_width    1.22
set utilisation   0.70
set bottom_layer  Metal2
set top_layer     Metal3
set fills         {hdr_fill_4 hdr_fill_2 hdr_fill_1}

file mkdir $out_dir
set_thread_count $threads

# ---------------------------------------------------------------- read
timed read {
  read_design $tech_lef $site_lef $lef_dir $netlist $design
}

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
proc dbu {um} {
  return [expr {round($um * $::dbu)}]
}

# ---------------------------------------------------------------- floorplan
# The row width gives the logic cells the set utilisation after one tap at
# each row end, rounded up to whole sites.
set taps  {}
set logic_width 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] eq "CORE_WELLTAP"} {
    lappend taps $inst
  } else {
    set logic_width [expr {$logic_width + [[$inst getMaster] getWidth]}]
  }
}
if {[llength $taps] != 2 * $rows} {
  fail "the netlist holds [llength $taps] tap cells, and the slice needs [expr {2 * $rows}]"
}
set tap_width [[[lindex $taps 0] getMaster] getWidth]
set row_logic [expr {double($logic_width) / $rows / $dbu}]
set sites     [expr {int(ceil($row_logic / $utilisation / $site_width)) + 2 * $tap_width / [dbu $site_width]}]
set width_um  [expr {$sites * $site_width}]
set height_um [expr {$rows * $row_height}]

timed floorplan {
  initialize_floorplan -site $site \
    -die_area  [list 0 0 $width_um $height_um] \
    -core_area [list 0 0 $width_um $height_um]
}

# The lower row stands upright with VSS at the slice's lower edge, the upper
# row is flipped, so VDD is shared in the middle and VSS lies on both edges.
set orients {}
foreach row [$block getRows] {
  lappend orients [$row getOrient]
}
if {$orients ne {R0 MX}} {
  fail "the floorplan gave rows $orients, not R0 and MX"
}

# ---------------------------------------------------------------- tracks
template_tracks

# ---------------------------------------------------------------- taps
timed taps {
  set right [expr {[dbu $width_um] - $tap_width}]
  foreach {name x y orient} [list tap_row0_left 0 0 R0 tap_row0_right $right 0 R0 \
                               tap_row1_left 0 [dbu $row_height] MX tap_row1_right $right [dbu $row_height] MX] {
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
      fail "the netlist has no tap $name"
    }
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
  }
}

# ---------------------------------------------------------------- supplies
# The cells' Metal1 rails abut into the slice rails, so no grid is drawn.
# VSS is pinned on both edge rails and VDD on the shared middle rail.
timed supplies {
  add_global_connection -net VDD -pin_pattern {^VDD$} -power
  add_global_connection -net VSS -pin_pattern {^VSS$} -ground
  global_connect

  # The detailed router takes one pin per port, so both VSS rails are boxes
  # of a single pin.
  set metal1 [[ord::get_db_tech] findLayer Metal1]
  set shapes [dict create \
    VSS [list 0.0 $rail_width [expr {$height_um - $rail_width}] $height_um] \
    VDD [list [expr {$row_height - $rail_width}] [expr {$row_height + $rail_width}]]]
  foreach net {VSS VDD} {
    set bterm [$block findBTerm $net]
    if {$bterm eq "NULL"} {
      fail "the netlist has no port $net"
    }
    set use [expr {$net eq "VDD" ? "POWER" : "GROUND"}]
    [$block findNet $net] setSpecial
    [$block findNet $net] setSigType $use
    $bterm setSigType $use
    set pin [odb::dbBPin_create $bterm]
    foreach {bottom_um top_um} [dict get $shapes $net] {
      odb::dbBox_create $pin $metal1 0 [dbu $bottom_um] [dbu $width_um] [dbu $top_um]
    }
    $pin setPlacementStatus FIRM
  }
}

# ---------------------------------------------------------------- I/O pins
# Every signal pin leaves through the left edge on a Metal3 track, the
# handshake with the previous stage (Ri, Ao) in the lower row, the one with
# the next stage (Ro, Ai) in the upper row and the reset pair over the shared
# VDD rail. A block reaches them from beside the slice, because the abstract
# obstructs Metal1 to Metal3 over the whole slice, and two stacked slices
# never share a pin track.
proc track_y {index} {
  return [expr {0.21 + 0.42 * $index}]
}

set pin_tracks {
  Ri_T 3  Ri_F 5  Ao_T 7  Ao_F 9
  RST_T 12  RST_F 14
  Ro_T 17  Ro_F 19  Ai_T 21  Ai_F 23
}

timed pins {
  foreach {name track} $pin_tracks {
    place_pin -pin_name $name -layer $top_layer -location [list 0.0 [track_y $track]] -pin_size {0.52 0.20} \
      -force_to_die_boundary -placed_status
  }
}

# ---------------------------------------------------------------- placement
timed placement {
  global_placement -skip_io -density $utilisation
  detailed_placement
  optimize_mirroring
  check_placement -verbose
}

timed fill {
  filler_placement $fills
  check_placement -verbose
}

# ---------------------------------------------------------------- routing
set_routing_layers -signal $bottom_layer-$top_layer

timed global_route {
  global_route -guide_file $out_dir/$design.guide -verbose
}

timed detailed_route {
  detailed_route -output_drc $out_dir/$design.drc.rpt -verbose 1
}

# ---------------------------------------------------------------- results
set violations [router_violations $out_dir/$design.drc.rpt]

# Every signal net with more than one terminal must carry a wire.
set unrouted {}
foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL"} {
    continue
  }
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terminals > 1 && [$net getWire] eq "NULL"} {
    lappend unrouted [$net getName]
  }
}
if {[llength $unrouted]} {
  fail "nets without a wire after routing: $unrouted"
}

# ---------------------------------------------------------------- floorplan report
set logic_area 0
set counts [dict create]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  dict incr counts [$master getName]
  if {[$master getType] eq "CORE"} {
    set logic_area [expr {$logic_area + [$master getWidth] * [$master getHeight]}]
  }
}
set core_area [expr {[dbu $width_um] * [dbu $height_um]}]

set summary [open $out_dir/$design.floorplan.txt w]
puts $summary [format "slice %s: %.2f x %.2f um, %d rows of %d sites" $design $width_um $height_um $rows $sites]
puts $summary [format "logic utilisation: %.1f %%" [expr {100.0 * $logic_area / $core_area}]]
puts $summary "router DRC count: $violations"
foreach master [lsort [dict keys $counts]] {
  puts $summary [format "cell %-12s %3d" $master [dict get $counts $master]]
}
foreach bterm [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block getBTerms]] {
  foreach pin [$bterm getBPins] {
    foreach box [$pin getBoxes] {
      puts $summary [format "pin %-6s %-7s x %7.3f to %7.3f  y %7.3f to %7.3f" [$bterm getName] \
        [[$box getTechLayer] getName] [expr {double([$box xMin]) / $dbu}] [expr {double([$box xMax]) / $dbu}] \
        [expr {double([$box yMin]) / $dbu}] [expr {double([$box yMax]) / $dbu}]]
    }
  }
}
close $summary
puts [exec cat $out_dir/$design.floorplan.txt]

# ---------------------------------------------------------------- write
timed write {
  write_def $out_dir/$design.def
  write_db  $out_dir/$design.odb
  write_abstract_lef -bloat_occupied_layers $out_dir/$design.abstract.lef
  set abstract [open $out_dir/$design.abstract.lef]
  set text [read $abstract]
  close $abstract
  set lef [open $out_dir/$design.lef w]
  puts $lef "# generated by flow/slice.tcl (OpenROAD write_abstract_lef); do not edit"
  puts -nonewline $lef $text
  close $lef
}

if {$violations > 0} {
  fail "the router left $violations DRC violations ($out_dir/$design.drc.rpt)"
}
