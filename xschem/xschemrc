# Rigduo leaf cells on top of the PDK's xschem setup

# The PDK's rc reads env(PWD), which make does not always export
if {![info exists env(PWD)]} {
  set env(PWD) [pwd]
}
# PDK may name another kit in the caller's environment, and the PDK's rc reads it
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Leaf netlists are included by the levels above, so each must be a real .subckt
set top_is_subckt 1
