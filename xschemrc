# ==============================================================================
# xschemrc   Kit symbols and the project's own schematics
# ==============================================================================
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# xschem runs from the project's root (the Makefile's folder)
append XSCHEM_LIBRARY_PATH :[pwd]/sch
