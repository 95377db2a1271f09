# ------------------------------------------------------------------------------
# xschemrc   kit set-up for the siapush leaves
# ------------------------------------------------------------------------------
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Project symbols are placed as xschem/NAME.sym, so xschem must run from the
# project root. The kit's rcfile is sourced without a script path, which leaves
# [info script] empty, so a folder relative to this file cannot be appended.
append XSCHEM_LIBRARY_PATH :[pwd]
