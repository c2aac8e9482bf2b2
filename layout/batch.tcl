# run a layout script in Magic's batch mode, with a failing exit status on any Tcl error
#   magic -dnull -noconsole -rcfile ... layout/batch.tcl   (LAYOUT_SCRIPT names the script)
if {[catch {source $env(LAYOUT_SCRIPT)} problem]} {
    puts stderr "$env(LAYOUT_SCRIPT): $problem"
    exit 1
}
quit -noprompt
