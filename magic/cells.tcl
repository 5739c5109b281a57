# ============================================================================
# cells.tcl   device cells from Magic's SG13G2 generators
# ============================================================================

# Each line of the list is: cell generator key value ...
set list_file $env(SYLPH_CELL_LIST)
set out_dir   $env(SYLPH_CELL_DIR)

set handle [open $list_file r]
set lines [split [read $handle] "\n"]
close $handle

cellname create sylph_wrap

set count 0
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} { continue }
    set cell      [lindex $line 0]
    set generator [lindex $line 1]
    set params    [lrange $line 2 end]

    load sylph_wrap
    box values 0 0 0 0
    if {[catch {eval magic::gencell sg13g2::$generator inst_$cell $params} message]} {
        puts stderr "cells.tcl: $cell ($generator) failed: $message"
        exit 1
    }
    set made [instance list celldef inst_$cell]
    if {$made eq ""} {
        puts stderr "cells.tcl: $cell ($generator) gave no cell"
        exit 1
    }
    load $made
    gds write [file join $out_dir $cell.gds]
    puts "cells.tcl: $cell = $generator $params"
    incr count
}

puts "cells.tcl: $count cells written"
quit -noprompt
