set project_dir [file dirname [file normalize [info script]]]

# KIT SETUP
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# PROJECT CELLS
append XSCHEM_LIBRARY_PATH :$project_dir
