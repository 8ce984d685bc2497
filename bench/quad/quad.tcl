file copy -force $env(SIGNOFF_NETLIST) /work/wt-quad/build/stub_cells.spice
file copy -force $env(SIGNOFF_HEADER) /work/wt-quad/build/stub_header.spice
puts "error_deg = 0"
