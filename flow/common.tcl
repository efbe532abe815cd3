# ---------------------------------------------------------------------------
# flow/common.tcl  --  procedures shared by the OpenROAD flows
# ---------------------------------------------------------------------------
# A flow sets ::flow to its name before sourcing this file.

proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

proc fail {message} {
  puts stderr "$::flow: $message"
  exit 1
}

proc timed {step body} {
  set start [clock milliseconds]
  uplevel 1 $body
  puts [format "%s step %s: %.1f s" $::flow $step [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# ---------------------------------------------------------------- kit
if {![info exists ::env(PDK_ROOT)]} {
  fail "PDK_ROOT is not set"
}
set tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

# ---------------------------------------------------------------- read
proc read_design {tech_lef site_lef lef_dir netlist design} {
  read_lef $tech_lef
  read_lef $site_lef
  foreach path [lsort [glob -directory $lef_dir *.lef]] {
    if {[file tail $path] ne [file tail $site_lef]} {
      read_lef $path
    }
  }
  read_verilog $netlist
  link_design $design
}

# ---------------------------------------------------------------- tracks
# Vertical tracks sit at 0.24 + 0.48 k, two per 0.96 um site and symmetric
# about its centre, so a cell mirrored in x sees the same grid. Horizontal
# tracks sit at 0.21 + 0.42 k, fourteen per 5.88 um row and none on a row
# edge, so the grid is the same in a row flipped in y.
proc template_tracks {} {
  foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
  }
}

# ---------------------------------------------------------------- router report
# The report is read and its count checked against the router's own, so a
# missing or unread report never counts as clean.
proc router_violations {report_path} {
  if {![file exists $report_path]} {
    fail "the router wrote no DRC report ($report_path)"
  }
  set violations 0
  set report [open $report_path]
  foreach line [split [read $report] "\n"] {
    if {[string match "violation type:*" [string trim $line]]} {
      incr violations
    }
  }
  close $report
  if {$violations != [detailed_route_num_drvs]} {
    fail "the DRC report lists $violations violations, the router counts [detailed_route_num_drvs]"
  }
  puts "router DRC count: $violations"
  return $violations
}
