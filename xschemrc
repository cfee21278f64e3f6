# xschem set-up of the project: the kit's, our cells' symbols for the slice,
# and the slice's symbol for the bank
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file join [file dirname [file normalize [info script]]] cells]
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
