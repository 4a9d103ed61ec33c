# Project xschem setup: the kit's libraries, our cells, leaf cells netlisted as .subckt
if {![info exists env(PDK)]} {set env(PDK) sky130A}
if {![info exists env(PDK_ROOT)] || ![file exists $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc]} {
  puts stderr "xschemrc: no kit found, set PDK_ROOT to the folder that holds $env(PDK)"
  exit 1
}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/cells
set top_is_subckt 1
set netlist_type spice
