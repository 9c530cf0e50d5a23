# xschem setup for the silrefdrive cells: the sky130A kit's setup, then this folder,
# so that the leaf-cell symbols can be placed by name (bias.sym, stage1.sym, ...).
# xschem reads it when started from this folder, or with --rcfile xschem/xschemrc.
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {}} {
  source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
} else {
  puts stderr "xschemrc: PDK_ROOT is not set; the sky130A symbols will not be found"
}
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
