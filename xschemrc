# xschem set-up of the project: the kit's, and our cells' symbols for the slice
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file join [file dirname [file normalize [info script]]] cells]
