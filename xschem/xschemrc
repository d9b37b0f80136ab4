# Finds the driver's symbol beside its testbench, ahead of xschem's own devices.
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
