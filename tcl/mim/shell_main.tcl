lappend auto_path [file join $env(MIM_ROOT) tcl]
package require mim

set arguments [lassign $argv command]
if {[catch {$command {*}$arguments} result]} {
    puts stderr $result
    exit 1
}
puts $result
