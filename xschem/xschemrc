# bastap leaf cells
set bastap_xschem [file dirname [file normalize [info script]]]
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH $bastap_xschem/symbols
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set top_is_subckt 1
set spiceprefix 1
set undo_type memory
