lappend auto_path [file join $env(MIM_ROOT) tcl]
package require mim
cd $env(MIM_ROOT)
if {[catch {mimtile {*}$env(MIM_ARGS)} result]} {
    puts "MIM FAILED: $result"
    exit 1
}
puts "MIM $result"
quit -noprompt
