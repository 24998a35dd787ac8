# ----------------------------------------------------------------------------
# flow_timing.tcl    STA and figures of the routed decoder
# ----------------------------------------------------------------------------

proc fail { message } {
  puts stderr "flow_timing: $message"
  exit 1
}

proc setting { name } {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    fail "$name is not set"
  }
  return $::env($name)
}

proc input_file { path { may_be_empty 0 } } {
  if { ![file isfile $path] || (!$may_be_empty && [file size $path] == 0) } {
    fail "missing or empty file $path"
  }
  return $path
}

proc ns { seconds } {
  set value [expr { $seconds * 1e9 }]
  if { abs($value) > 1e3 } {
    fail "no constrained path ($value ns)"
  }
  return [format %.6f $value]
}

# Output lines in the order of the include, with their short names
proc lines { } {
  set result {}
  for { set k 1 } { $k <= 7 } { incr k } {
    lappend result l$k "therm_lsb\[[expr { $k - 1 }]\]"
  }
  for { set k 1 } { $k <= 31 } { incr k } {
    lappend result m$k "therm_msb\[[expr { $k - 1 }]\]"
  }
  return $result
}

# ----------------------------------------------------------------------------
# Routing checks
# ----------------------------------------------------------------------------

# The router leaves an empty DRC report when it is clean.
proc drc_violations { report } {
  set count 0
  set stream [open [input_file $report 1]]
  while { [gets $stream line] >= 0 } {
    if { [string match "*violation type:*" $line] } {
      incr count
    }
  }
  close $stream
  return $count
}

proc unrouted_nets { } {
  set count 0
  foreach net [[ord::get_db_block] getNets] {
    if { [$net isSpecial] || [$net getSigType] in { POWER GROUND } } {
      continue
    }
    set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
    if { $pins > 1 && [$net getWire] eq "NULL" } {
      puts stderr "flow_timing: unrouted net [$net getName]"
      incr count
    }
  }
  return $count
}

# ----------------------------------------------------------------------------
# Line delays
# ----------------------------------------------------------------------------

# Arrival at the input of the port's output buffer, counted from the falling
# clk edge that launches it. The benches put a transistor-level sg13g2_buf_2
# after each delay, so the flow's own port buffer, which must be that cell,
# is left out.
proc line_delay { port edge min_max launch } {
  set ends [find_timing_paths -${edge}_to $port -path_delay $min_max]
  if { [llength $ends] != 1 } {
    fail "no $min_max $edge path to [get_full_name $port]"
  }
  set points [get_property [lindex $ends 0] points]
  if { [llength $points] < 3 } {
    fail "the $min_max $edge path to [get_full_name $port] is too short"
  }
  set input [get_property [lindex $points end-2] pin]
  set cell [get_cells -of_objects $input]
  if { [get_property $cell ref_name] ne "sg13g2_buf_2" } {
    fail "[get_full_name $port] is driven by [get_property $cell ref_name], not sg13g2_buf_2"
  }
  set arrival [get_property [lindex $points end-2] arrival]
  return [expr { $arrival * 1e-9 - $launch }]
}

# ----------------------------------------------------------------------------
# Step: one corner
# ----------------------------------------------------------------------------

proc corner_step { } {
  set results [setting TIMING_RESULTS]
  set corner  [setting TIMING_CORNER]
  set odb     [input_file $results/6_final.odb]
  set spef    [input_file $results/6_final.spef]
  set sdc     [input_file [setting TIMING_SDC]]
  set liberty [input_file [setting TIMING_LIBERTY]]
  set drc     [setting TIMING_REPORTS]/5_route_drc.rpt

  read_db $odb
  read_liberty $liberty
  read_sdc $sdc
  read_spef $spef
  set_propagated_clock [all_clocks]

  # Typical delays carry no derate.
  unset_timing_derate
  if { $corner ne "typ" } {
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
  }

  set clock [get_clocks clk]
  set launch [lindex [$clock waveform] 1]

  set report [list "corner $corner" "liberty [file tail $liberty]"]
  lappend report "setup_slack_ns [ns [sta::worst_slack_cmd max]]"
  lappend report "hold_slack_ns [ns [sta::worst_slack_cmd min]]"
  lappend report "drc_violations [drc_violations $drc]"
  lappend report "antenna_violations [check_antennas]"
  lappend report "unrouted_nets [unrouted_nets]"

  foreach { name port_name } [lines] {
    set port [get_ports $port_name]
    foreach edge { rise fall } {
      foreach min_max { max min } {
        lappend report "delay $name $edge $min_max [ns [line_delay $port $edge $min_max $launch]]"
      }
    }
  }

  set stream [open [setting TIMING_REPORT] w]
  puts $stream [join $report \n]
  close $stream
}

# ----------------------------------------------------------------------------
# Report reading
# ----------------------------------------------------------------------------

proc read_report { corner } {
  set path [input_file [setting TIMING_DIR]/$corner.rpt]
  set stream [open $path]
  set text [read $stream]
  close $stream

  set report [dict create]
  foreach line [split [string trim $text] \n] {
    set words [split [string trim $line]]
    if { [lindex $words 0] eq "delay" } {
      lassign $words - name edge min_max value
      dict set report delay,$name,$edge,$min_max $value
    } else {
      dict set report [lindex $words 0] [lindex $words 1]
    }
  }

  if { ![dict exists $report corner] || [dict get $report corner] ne $corner } {
    fail "$path is not the $corner report"
  }
  foreach key { setup_slack_ns hold_slack_ns } {
    number $report $key $path
  }
  foreach key { drc_violations antenna_violations unrouted_nets } {
    if { ![dict exists $report $key] || ![string is digit -strict [dict get $report $key]] } {
      fail "no count $key in $path"
    }
  }
  foreach { name port } [lines] {
    foreach edge { rise fall } {
      foreach min_max { max min } {
        set delay [number $report delay,$name,$edge,$min_max $path]
        if { $delay <= 0 } {
          fail "delay of $name is not positive in $path"
        }
      }
    }
  }
  return $report
}

proc number { report key path } {
  if { ![dict exists $report $key] || ![string is double -strict [dict get $report $key]] } {
    fail "no number $key in $path"
  }
  return [dict get $report $key]
}

# ----------------------------------------------------------------------------
# Step: bench figures
# ----------------------------------------------------------------------------

proc figures_step { } {
  set slow [read_report slow]
  set fast [read_report fast]

  set setup [expr { min([dict get $slow setup_slack_ns], [dict get $fast setup_slack_ns]) }]
  set hold  [expr { min([dict get $slow hold_slack_ns], [dict get $fast hold_slack_ns]) }]

  # Routing counts come from the one layout, so they must agree.
  set counts {}
  foreach report [list $slow $fast] {
    lappend counts [expr { [dict get $report drc_violations] \
      + [dict get $report antenna_violations] + [dict get $report unrouted_nets] }]
  }
  if { [lindex $counts 0] != [lindex $counts 1] } {
    fail "violation counts differ between corners: $counts"
  }

  puts [format "setup_slack_ns = %.3f" $setup]
  puts [format "hold_slack_ns = %.3f" $hold]
  puts "violations = [lindex $counts 0]"
}

# ----------------------------------------------------------------------------
# Step: delay include
# ----------------------------------------------------------------------------

proc include_step { } {
  # Slow belongs to 1.08 V and takes the latest arrival, fast belongs to
  # 1.32 V and takes the earliest, typical takes the latest.
  set pick { slow max typ max fast min }
  foreach { corner min_max } $pick {
    set reports($corner) [read_report $corner]
  }

  set text {}
  lappend text "* decoder_delays.inc    per-line decoder delays from the flow"
  lappend text "* Generated by flow/flow.sh from the routed decoder. Do not edit by hand."
  foreach { name port } [lines] {
    foreach edge { rise fall } {
      set values {}
      foreach { corner min_max } $pick {
        set delay [dict get $reports($corner) delay,$name,$edge,$min_max]
        lappend values [format %.3fn $delay]
        lappend spread($corner) $delay
      }
      lassign $values slow typ fast
      lappend text ".param dl_${name}_$edge = {vdd < 1.14 ? $slow : (vdd > 1.26 ? $fast : $typ)}"
    }
    lappend text ".model decoder_delay_$name d_buffer(rise_delay={dl_${name}_rise} fall_delay={dl_${name}_fall} input_load=0)"
  }

  set stream [open [setting TIMING_INCLUDE] w]
  puts $stream [join $text \n]
  close $stream

  set labels { slow "latest, derate 1.05" typ "latest, no derate" fast "earliest, derate 0.95" }
  foreach { corner min_max } $pick {
    set delays [lsort -real $spread($corner)]
    puts [format "%-4s  %-35s  %-22s  line delays %.3f to %.3f ns" $corner \
      [dict get $reports($corner) liberty] [dict get $labels $corner] \
      [lindex $delays 0] [lindex $delays end]]
  }
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

set step [setting TIMING_STEP]
if { $step ni { corner figures include } } {
  fail "unknown step $step"
}
if { [catch { ${step}_step } message] } {
  fail $message
}
