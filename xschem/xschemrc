# Project xschemrc
# The kit's rc file reads PDK, which a machine may leave unset
if {![info exists env(PDK)]} {
  set env(PDK) sky130A
}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set top_is_subckt 1
