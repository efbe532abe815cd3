# ---------------------------------------------------------------------------
# flow/row.tcl  --  place and route the trial row of every row cell
# ---------------------------------------------------------------------------
set flow row
source [file join [file dirname [info script]] common.tcl]

set site_lef  [setting ROW_SITE    lef/hdr_hv_site.lef]
set lef_dir   [setting ROW_LEF     build/lef]
set netlist   [setting ROW_VERILOG build/row/row.v]
set out_dir   [setting ROW_OUT     build/row]
set design    [setting ROW_TOP     hdr_hv_row]
set threads   [setting ROW_THREADS 2]

set site          hdr_hv_site
set row_height    5.88
set bottom_layer  Metal2
set top_layer     Metal3

file mkdir $out_dir
set_thread_count $threads

# ---------------------------------------------------------------- read
timed read {
  read_design $tech_lef $site_lef $lef_dir $netlist $design
}

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]

# ---------------------------------------------------------------- floorplan
# The die is the row itself, so every I/O pin lands on a cell edge and the
# row width is exactly the sum of the cell widths.
set row_width 0
foreach inst [$block getInsts] {
  set row_width [expr {$row_width + [[$inst getMaster] getWidth]}]
}
set width_um [expr {double($row_width) / $dbu}]

timed floorplan {
  initialize_floorplan -site $site \
    -die_area  [list 0 0 $width_um $row_height] \
    -core_area [list 0 0 $width_um $row_height]
}

# ---------------------------------------------------------------- tracks
template_tracks

# ---------------------------------------------------------------- placement
# Taps go to the row ends, logic cells side by side between them and the
# fill cells next to the right tap. A row this short leaves a placer nothing
# to choose, so the order is fixed here.
proc row_order {block} {
  set taps {}
  set logic {}
  set fills {}
  foreach inst [$block getInsts] {
    switch -- [[$inst getMaster] getType] {
      CORE_WELLTAP { lappend taps $inst }
      CORE_SPACER  { lappend fills $inst }
      default      { lappend logic $inst }
    }
  }
  if {[llength $taps] != 2} {
    fail "the netlist holds [llength $taps] tap cells, and the row needs two"
  }
  set by_name {{a b} {string compare [$a getName] [$b getName]}}
  set order [list [lindex $taps 0]]
  foreach inst [lsort -command [list apply $by_name] $logic] { lappend order $inst }
  foreach inst [lsort -command [list apply $by_name] $fills] { lappend order $inst }
  lappend order [lindex $taps 1]
  return $order
}

# Every second logic cell is mirrored in x, so that pins are reached in both
# orientations that the site allows.
timed placement {
  set x 0
  set logic 0
  foreach inst [row_order $block] {
    set orient R0
    if {[[$inst getMaster] getType] eq "CORE" && [incr logic] % 2 == 0} {
      set orient MY
    }
    $inst setOrient $orient
    $inst setLocation $x 0
    $inst setPlacementStatus FIRM
    set x [expr {$x + [[$inst getMaster] getWidth]}]
  }
}

# ---------------------------------------------------------------- supplies
# The cells' own Metal1 rails abut into the row rails, so no grid is drawn.
# Each supply port is pinned on its whole rail.
timed supplies {
  add_global_connection -net VDD -pin_pattern {^VDD$} -power
  add_global_connection -net VSS -pin_pattern {^VSS$} -ground
  global_connect

  set metal1 [[ord::get_db_tech] findLayer Metal1]
  foreach {net bottom_um top_um} {VSS 0.0 1.22 VDD 4.66 5.88} {
    set bterm [$block findBTerm $net]
    if {$bterm eq "NULL"} {
      fail "the netlist has no port $net"
    }
    [$block findNet $net] setSpecial
    set pin [odb::dbBPin_create $bterm]
    odb::dbBox_create $pin $metal1 0 [expr {round($bottom_um * $dbu)}] \
      $row_width [expr {round($top_um * $dbu)}]
    $pin setPlacementStatus FIRM
  }
}

# ---------------------------------------------------------------- I/O pins
timed pins {
  place_pins -hor_layers $top_layer -ver_layers $bottom_layer -corner_avoidance 0.48 -min_distance 0.48
}

check_placement -verbose

# ---------------------------------------------------------------- routing
set_routing_layers -signal $bottom_layer-$top_layer

timed global_route {
  global_route -guide_file $out_dir/row.guide -verbose
}

timed detailed_route {
  detailed_route -output_drc $out_dir/row.drc.rpt -verbose 1
}

# ---------------------------------------------------------------- results
set violations [router_violations $out_dir/row.drc.rpt]

# ---------------------------------------------------------------- pin access
proc wire_parts {net} {
  set vias {}
  set segments {}
  set wire [$net getWire]
  if {$wire eq "NULL"} {
    return [list $vias $segments]
  }
  set decoder [odb::dbWireDecoder]
  $decoder begin $wire
  set last {}
  while {[set op [$decoder next]] != $::odb::dbWireDecoder_END_DECODE} {
    if {$op == $::odb::dbWireDecoder_PATH || $op == $::odb::dbWireDecoder_JUNCTION
        || $op == $::odb::dbWireDecoder_SHORT} {
      set last {}
    } elseif {$op == $::odb::dbWireDecoder_POINT || $op == $::odb::dbWireDecoder_POINT_EXT} {
      set point [lrange [$decoder getPoint] 0 1]
      if {$last ne {} && $last ne $point} {
        lappend segments [list [[$decoder getLayer] getName] {*}$last {*}$point]
      }
      set last $point
    } elseif {$op == $::odb::dbWireDecoder_TECH_VIA && $last ne {}} {
      lappend vias [list [[$decoder getTechVia] getName] {*}$last]
    }
  }
  return [list $vias $segments]
}

proc um {value dbu} {
  return [format "%.3f" [expr {double($value) / $dbu}]]
}

# Each strip is 0.21 um wide, so a Via1 inside it has exactly one legal x,
# the strip centre. A pin is on the grid only when that centre is on a
# Metal2 track.
proc pin_access_report {block dbu} {
  set pitch  [expr {round(0.48 * $dbu)}]
  set offset [expr {round(0.24 * $dbu)}]
  set rows {}
  set off_grid 0
  foreach inst [$block getInsts] {
    foreach iterm [$inst getITerms] {
      if {[$iterm getSigType] ne "SIGNAL" || [$iterm getNet] eq "NULL"} {
        continue
      }
      set box    [$iterm getBBox]
      set left   [$box xMin]
      set right  [$box xMax]
      set centre [expr {($left + $right) / 2}]
      set track  [expr {$offset + $pitch * round(double($centre - $offset) / $pitch)}]
      if {$centre != $track} {
        incr off_grid
      }

      lassign [wire_parts [$iterm getNet]] vias segments
      set via_x {}
      foreach via $vias {
        lassign $via name x y
        if {[string match Via1* $name] && $x >= $left && $x <= $right
            && $y >= [$box yMin] && $y <= [$box yMax]} {
          set via_name $name
          set via_x $x
          set via_y $y
          break
        }
      }

      if {$via_x eq {}} {
        lappend rows [list "[$inst getName]/[[$iterm getMTerm] getName]" \
          [um $centre $dbu] [um $track $dbu] [um [expr {$centre - $track}] $dbu] - "no Via1 on the strip"]
        continue
      }

      set on_track [expr {($via_x - $offset) % $pitch == 0}]
      if {$on_track} {
        set how "Via1 on track"
      } elseif {$via_x == $centre} {
        set how "Via1 at the strip centre"
      } elseif {($via_x - $offset) % ($pitch / 2) == 0} {
        set how "Via1 half-way between tracks"
      } else {
        set how "Via1 off track"
      }

      foreach shape [[[ord::get_db_tech] findVia $via_name] getBoxes] {
        if {[[$shape getTechLayer] getName] eq "Metal1"} {
          set overhang [expr {max($via_x + [$shape xMax] - $right, $left - ($via_x + [$shape xMin]), 0)}]
          if {$overhang > 0} {
            append how ", Metal1 pad [um $overhang $dbu] past the strip"
          }
        }
      }

      foreach via $vias {
        lassign $via name x y
        if {[string match Via2* $name] && $x == $via_x && $y == $via_y} {
          append how ", Via2 stacked onto a Metal3 track"
        }
      }

      foreach segment $segments {
        lassign $segment layer x1 y1 x2 y2
        if {$layer ne "Metal2"} {
          continue
        }
        if {$y1 == $via_y && $y2 == $via_y && ($x1 == $via_x || $x2 == $via_x)} {
          set end [expr {$x1 == $via_x ? $x2 : $x1}]
          set target [expr {($end - $offset) % $pitch == 0 ? "track" : "x ="}]
          append how ", Metal2 jog of [um [expr {abs($end - $via_x)}] $dbu] to $target [um $end $dbu]"
        } elseif {!$on_track && $x1 == $via_x && $x2 == $via_x && ($y1 == $via_y || $y2 == $via_y)} {
          append how ", Metal2 [um [expr {abs($y2 - $y1)}] $dbu] long off track"
        }
      }

      lappend rows [list "[$inst getName]/[[$iterm getMTerm] getName]" \
        [um $centre $dbu] [um $track $dbu] [um [expr {$centre - $track}] $dbu] [um $via_x $dbu] $how]
    }
  }

  puts "pin access, Metal2 tracks at 0.24 + 0.48 k (row um)"
  puts [format "  %-14s %8s %8s %8s %8s  %s" pin strip track offset Via1 "reached by"]
  foreach row [lsort -index 0 $rows] {
    puts [format "  %-14s %8s %8s %8s %8s  %s" {*}$row]
  }
  puts "pins off the Metal2 grid: $off_grid of [llength $rows]"
}

pin_access_report $block $dbu

timed write {
  write_def $out_dir/row.def
  write_db  $out_dir/row.odb
}

# The database is written first so that a faulty route can be inspected.
if {$violations > 0} {
  fail "the router left $violations DRC violations ($out_dir/row.drc.rpt)"
}
