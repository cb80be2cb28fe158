# arnica-sense xschem set-up
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$env(ARNICA_CELLS)
set netlist_dir $env(PWD)/build/xschem
