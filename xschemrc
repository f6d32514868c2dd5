# kokinj's xschem set-up: the project's leaf cells and device symbols, then xschem's own devices.
# Used by the Makefile (make netlists) and for editing: xschem --rcfile xschemrc cells/dcell.sch
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/cells/devices
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
# A leaf cell is netlisted as a .subckt with its ports in the symbol's order.
set top_is_subckt 1
set spiceprefix 1
