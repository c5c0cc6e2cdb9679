set XSCHEM_LIBRARY_PATH [file normalize [file dirname [info script]]/../../../views]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
