lappend auto_path [file join $env(MIM_ROOT) tcl]
package require mim
cd $env(MIM_CWD)

# Arguments come one to a variable, so that spaces and braces survive.
set arguments {}
for {set index 0} {$index < $env(MIM_ARGC)} {incr index} {
    lappend arguments $env(MIM_ARG_$index)
}
set status [catch {mimtile {*}$arguments} result]
set channel [open $env(MIM_RESULT) w]
puts -nonewline $channel $result
close $channel
set channel [open $env(MIM_STATUS) w]
puts $channel $status
close $channel
quit -noprompt
