# Jarlo xschem set-up: the project's leaf schematics and symbols, then xschem's own devices.
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [info script]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
# Netlist each leaf as a .subckt whose ports are its pins.
set top_is_subckt 1
set netlist_dir [file normalize [file dirname [info script]]/../build/xschem]
