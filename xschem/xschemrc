# Regora's xschem setup: the kit's xschemrc, then this folder on the library path.
# Regora is an IHP SG13G2 project: PDK is set to ihp-sg13g2 here whatever the environment
# says, so that the kit's xschemrc (which reads env(PDK)) loads the SG13G2 libraries.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschem/xschemrc: PDK_ROOT is not set"
  exit 1
}
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
