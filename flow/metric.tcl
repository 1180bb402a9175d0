# metric.tcl: one value from a metrics file of the flow (JSON), for run.sh.
#   tclsh flow/metric.tcl FILE KEY
# Prints the value; fails when the file or the key is missing or the value is not a number.
package require json
if {$argc != 2} { puts stderr "usage: tclsh metric.tcl FILE KEY"; exit 2 }
lassign $argv file key
if {![file exists $file]} { puts stderr "metric: $file is missing"; exit 1 }
set fh [open $file r]; set d [json::json2dict [read $fh]]; close $fh
if {![dict exists $d $key]} { puts stderr "metric: $file has no $key"; exit 1 }
set v [dict get $d $key]
if {![string is double -strict $v]} { puts stderr "metric: $key in $file is '$v', not a number"; exit 1 }
puts $v
