# Magic entry point for one cell
if {[catch {
    set cell $env(LAYOUT_CELL)
    file delete -force [file join $env(LAYOUT_OUT) $cell.gds]
    source [file join $env(LAYOUT_SRC) common.tcl]
    source [file join $env(LAYOUT_OUT) sizing.tcl]
    source [file join $env(LAYOUT_SRC) $cell.tcl]
} message]} {
    puts stderr "ERROR in layout build: $message"
    exit 1
}
quit -noprompt
