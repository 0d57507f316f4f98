source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# block symbols are made from the netlists by make
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]/../build/sym]
