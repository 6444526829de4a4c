# kopath OpenSTA driver

# Inputs come from the environment, one KOPATH_ variable each
proc need {name} {
  if {![info exists ::env(KOPATH_$name)] || $::env(KOPATH_$name) eq ""} {
    puts "Error: KOPATH_$name is not set"
    exit 1
  }
  return $::env(KOPATH_$name)
}

# Path objects die with the next search, so keep their pin names at once
proc path_pins {path_ends} {
  set paths {}
  foreach path_end $path_ends {
    set names {}
    foreach pin [lreverse [[$path_end path] pins]] {
      lappend names [get_full_name $pin]
    }
    lappend paths $names
  }
  return $paths
}

proc mark {file text} {
  set stream [open $file a]
  puts $stream $text
  close $stream
}

set mode [need MODE]
set out [need OUT]

# Read the design; kopath fails the run on any warning printed up to here
read_liberty [need LIBERTY]
read_verilog [need NETLIST]
link_design [need TOP]
read_sdc [need SDC]
if {$mode eq "readback"} {
  read_sdf [need SDF]
}
read_spef [need SPEF]
puts "kopath: design read"

if {$mode eq "report"} {
  set count [need PATH_COUNT]
  set digits [need DIGITS]
  set per_endpoint [need ENDPOINT_PATH_COUNT]
  sta::redirect_file_begin $out/units.txt
  report_units
  sta::redirect_file_end

  # Constrained paths, as JSON in seconds and as text in the library's units
  set select [list -path_delay max -group_path_count $count -endpoint_path_count $per_endpoint \
    -unique_paths_to_endpoint]
  report_checks {*}$select -format json > $out/checks.json
  report_checks {*}$select -fields {slew cap input_pin} -digits $digits > $out/checks.txt

  # Register inputs with no check arc end unconstrained paths
  set unchecked {}
  foreach pin [get_pins -of_objects [all_registers -cells] -filter "direction == input"] {
    if {![get_property $pin is_register_clock]} {
      lappend unchecked $pin
    }
  }
  set paths [path_pins [find_timing_paths {*}$select]]
  file delete $out/unconstrained.json $out/unconstrained.txt
  foreach pin $unchecked {
    report_checks -unconstrained -path_delay max -to $pin -fields {slew cap input_pin} -digits $digits \
      >> $out/unconstrained.txt
    report_checks -unconstrained -path_delay max -to $pin -format json > $out/unconstrained_one.json
    set stream [open $out/unconstrained_one.json]
    set text [read $stream]
    close $stream
    mark $out/unconstrained.json $text
    file delete $out/unconstrained_one.json
    lappend paths {*}[path_pins [find_timing_paths -unconstrained -path_delay max -to $pin]]
  }

  # Every stage of those paths through the delay calculator, once
  file delete $out/dcalc.txt
  set done {}
  foreach names $paths {
    for {set index 1} {$index < [llength $names]} {incr index} {
      set from_name [lindex $names [expr {$index - 1}]]
      set to_name [lindex $names $index]
      set from [get_pins -quiet $from_name]
      set to [get_pins -quiet $to_name]
      if {$from eq "" || $to eq "" || [get_property $from direction] ne "input"
          || [get_property $to direction] eq "input"} {
        continue
      }
      set from_instance [string range $from_name 0 [expr {[string last / $from_name] - 1}]]
      set to_instance [string range $to_name 0 [expr {[string last / $to_name] - 1}]]
      if {$from_instance eq "" || $from_instance ne $to_instance} {
        continue
      }
      if {[lsearch -exact $done "$from_name $to_name"] >= 0} {
        continue
      }
      lappend done "$from_name $to_name"
      mark $out/dcalc.txt "kopath stage $from_name $to_name"
      report_dcalc -from $from -to $to -digits $digits >> $out/dcalc.txt
    }
  }

  write_sdf -digits 5 -no_timestamp -no_version [need SDF]
}

if {$mode eq "deck"} {
  write_path_spice -path_args [need PATH_ARGS] -spice_file [need DECK] -lib_subckt_file [need SUBCKT_STUB] \
    -model_file [need MODEL_FILE] -power VPWR -ground VGND -simulator ngspice
}

puts "kopath: $mode done"
