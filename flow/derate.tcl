# write_sdc drops set_timing_derate, so each step that times from a written SDC takes the
# derates again from the project's own
set derates 0
set sdc_file [open $::env(YELRING_SDC)]
foreach line [split [read $sdc_file] "\n"] {
    if {[regexp {^set_timing_derate } $line]} {
        eval $line
        incr derates
    }
}
close $sdc_file
if {!$derates} { error "no set_timing_derate in $::env(YELRING_SDC)" }
