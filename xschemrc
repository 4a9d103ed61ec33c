# Project xschem setup: the kit's libraries, our cells, leaf cells netlisted as .subckt
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/cells
set top_is_subckt 1
set netlist_type spice
