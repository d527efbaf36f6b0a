read_db $::env(SEQ_ODB)
set block [ord::get_db_block]

# Counts the markers of a detailed-route report, and stops on any line that
# is not part of a marker.
proc count_markers {path} {
  set count 0
  set report [open $path]
  while {[gets $report line] >= 0} {
    set line [string trim $line]
    if {[string match "violation type:*" $line]} {
      incr count
    } elseif {$line ne "" && ![string match "srcs:*" $line] && ![string match "bbox = *" $line]} {
      close $report
      error "unexpected line in $path: $line"
    }
  }
  close $report
  return $count
}

# drc, from the router's last pass and from a fresh check
set drc [count_markers $::env(SEQ_ROUTE_DRC_REPORT)]
drt::check_drc -output_file $::env(SEQ_DRC_REPORT)
set recheck [count_markers $::env(SEQ_DRC_REPORT)]

# antennas
set antenna [check_antennas -report_file $::env(SEQ_ANTENNA_REPORT)]

# unrouted nets
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}

# size, without fill, decap, tap and diode cells
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP CORE_ANTENNACELL}} {
    continue
  }
  foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] ni {POWER GROUND}} {
      incr cells
      break
    }
  }
}
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

puts "check drc = $drc"
puts "check drc_recheck = $recheck"
puts "check antenna = $antenna"
puts "check unrouted = $unrouted"
puts "check cells = $cells"
puts [format "check core_area_um2 = %.1f" $core_area]
