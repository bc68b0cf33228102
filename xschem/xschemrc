# ==============================================================================
# xschemrc : the kit's settings with the project's symbols
# ==============================================================================
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
