# kopath placement: floorplan, place and parasitics from placement

foreach name {TECH_LEF CELL_LEF LIBERTY NETLIST TOP SDC SPEF DEF SET_RC UTILIZATION} {
  if {![info exists ::env(KOPATH_$name)]} {
    puts "Error: KOPATH_$name is not set"
    exit 1
  }
}

# Read the kit's views and the mapped netlist
read_lef $::env(KOPATH_TECH_LEF)
read_lef $::env(KOPATH_CELL_LEF)
read_liberty $::env(KOPATH_LIBERTY)
read_verilog $::env(KOPATH_NETLIST)
link_design $::env(KOPATH_TOP)
read_sdc $::env(KOPATH_SDC)

# Keep the core margin on the site grid (0.46 um by 2.72 um) so the floorplan needs no snap
initialize_floorplan -utilization $::env(KOPATH_UTILIZATION) -aspect_ratio 1 \
  -core_space {5.44 5.44 5.52 5.52} -site unithd
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# Place pins and cells
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
detailed_placement
check_placement

# Write parasitics from placement with the platform's layer RC
source $::env(KOPATH_SET_RC)
estimate_parasitics -placement -spef_file $::env(KOPATH_SPEF)
write_def $::env(KOPATH_DEF)
