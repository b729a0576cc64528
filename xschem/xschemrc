# PDK names the kit under PDK_ROOT; without it the kit's own xschemrc stops xschem with no message.
if {![info exists env(PDK)]} {
  set env(PDK) sky130A
}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
