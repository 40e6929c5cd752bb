# Run folder and corner of a post step

# Take them from signoff's environment, with the typical corner when run by hand
set run [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.2}]
set vrefb [expr {[info exists env(SIGNOFF_VREFB)] ? $env(SIGNOFF_VREFB) : 0.6}]
set vreft [expr {[info exists env(SIGNOFF_VREFT)] ? $env(SIGNOFF_VREFT) : 1.0}]
set lsb [expr {($vreft - $vrefb) / 16.0}]
set threshold [expr {$vdd / 2.0}]
