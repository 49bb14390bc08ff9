# Slack by corner

proc slack_ns { path_end } {
  return [sta::format_time [$path_end slack] 4]
}

proc worst_slack_ns { path_ends } {
  set worst none
  foreach path_end $path_ends {
    set slack [slack_ns $path_end]
    if { $worst == "none" || $slack < $worst } {
      set worst $slack
    }
  }
  return $worst
}

proc worst_path_end { path_ends } {
  set worst ""
  foreach path_end $path_ends {
    if { $worst == "" || [$path_end slack] < [$worst slack] } {
      set worst $path_end
    }
  }
  return $worst
}

proc crossing_ends { corner min_max } {
  return [find_timing_paths -path_delay $min_max -corner $corner -from [get_clocks vfc_clk] \
    -to [get_cells {sync_meta[*]*}] -group_path_count 1000 -endpoint_path_count 1]
}

proc arrival_ns { path_end } {
  return [sta::format_time [$path_end data_arrival_time] 6]
}

set summary [open $::env(REPORTS_DIR)/6_counter_corners.rpt w]
set paths_file $::env(REPORTS_DIR)/6_counter_crossing.rpt
close [open $paths_file w]

# list the constraints' gaps
check_setup -verbose > $::env(REPORTS_DIR)/6_counter_check_setup.rpt
set unconstrained 0
foreach path_end [find_timing_paths -unconstrained -path_delay min_max -group_path_count 10000 \
                    -endpoint_path_count 1] {
  if { [$path_end is_unconstrained] } {
    incr unconstrained
  }
}
puts $summary "unconstrained_endpoints $unconstrained"

foreach corner $::env(CORNERS) {
  # worst of every check
  set setup [worst_slack_ns [find_timing_paths -path_delay max -corner $corner -group_path_count 1]]
  set hold [worst_slack_ns [find_timing_paths -path_delay min -corner $corner -group_path_count 1]]
  puts $summary "$corner setup_slack_ns $setup"
  puts $summary "$corner hold_slack_ns $hold"

  # the Gray bus into sync_meta
  # Path ends live only until the next search, so each result is read before the next one.
  set late_ends [crossing_ends $corner max]
  set bounded {}
  foreach path_end $late_ends {
    if { [$path_end is_path_delay] } {
      lappend bounded [get_full_name [$path_end pin]]
    }
  }
  puts $summary "$corner crossing_bounded_endpoints [llength [lsort -unique $bounded]]"
  puts $summary "$corner crossing_setup_slack_ns [worst_slack_ns $late_ends]"
  set worst [worst_path_end $late_ends]
  if { $worst != "" } {
    foreach pin [[$worst path] pins] {
      if { [get_property $pin is_register_clock] } {
        puts $summary "$corner crossing_worst_path [get_full_name $pin] [get_full_name [$worst pin]]"
        break
      }
    }
  }
  puts $summary "$corner crossing_hold_slack_ns [worst_slack_ns [crossing_ends $corner min]]"
  foreach min_max {max min} {
    report_checks -path_delay $min_max -corner $corner -from [get_clocks vfc_clk] \
      -to [get_cells {sync_meta[*]*}] -fields {slew cap fanout} -format full_clock_expanded >> $paths_file
  }
}

# measure the derate on the crossing
# The derate is lifted to time the same paths without it, then set again from the SDC that this
# stage read, so that the images saved after this hook still show derated paths.
foreach corner $::env(CORNERS) {
  foreach min_max {max min} {
    set path_end [worst_path_end [crossing_ends $corner $min_max]]
    if { $path_end != "" } {
      set endpoint($corner,$min_max) [$path_end pin]
      set derated($corner,$min_max) [arrival_ns $path_end]
    }
  }
}
unset_timing_derate
foreach corner $::env(CORNERS) {
  foreach min_max {max min} name {derate_late derate_early} {
    if { ![info exists endpoint($corner,$min_max)] } {
      continue
    }
    set path_end [worst_path_end [find_timing_paths -path_delay $min_max -corner $corner \
      -to $endpoint($corner,$min_max)]]
    set ratio [expr { $derated($corner,$min_max) / [arrival_ns $path_end] }]
    puts $summary [format "%s %s %.4f" $corner $name $ratio]
  }
}
set stage_sdc [open $::env(RESULTS_DIR)/6_1_fill.sdc]
foreach line [split [read $stage_sdc] "\n"] {
  if { [string match "set_timing_derate *" $line] } {
    eval $line
  }
}
close $stage_sdc

close $summary
