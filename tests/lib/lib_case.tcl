# Run one tests/cases/lib_*.tcl through the library like a cell build; save only when it draws without error.
# env CASE (file), OUT (folder). Prints "ERROR: <message>" on a refused cell.
source [file join [file dirname [info script]] .. .. lib voltdom.tcl]
file mkdir $env(OUT)
if {[catch {source $env(CASE)} msg]} {
    puts "ERROR: $msg"
} else {
    cd $env(OUT)
    save $vd::cell
    puts "SAVED $vd::cell"
}
quit -noprompt
