# each of our cells at seven consecutive track offsets, unmirrored then mirrored, in rows of its own

proc rowtest_step {width offsets} {
    # a pitch of sites that is prime to the offsets, so the instances meet every offset once
    set step [expr {$width + 1}]
    while {$step % $offsets == 0} {
        incr step
    }
    return $step
}

set block [ord::get_db_block]
set rows {}
foreach row [$block getRows] {
    if {[$row getOrient] eq "R0"} {
        lappend rows [list [lindex [$row getOrigin] 1] $row]
    }
}
set rows [lsort -integer -index 0 $rows]
set offsets 7
set index 1
foreach cell $::env(ROWTEST_CELLS) {
    set row [lindex $rows $index 1]
    if {$row eq ""} {
        error "rowtest: too few rows for the fixed instances of $cell"
    }
    incr index 2
    set site [[$row getSite] getWidth]
    set origin [$row getOrigin]
    set row_end [lindex [[$row getBBox] xMax]]
    set sites [expr {[[[$block findInst fixed_${cell}_R0_0] getMaster] getWidth] / $site}]
    set step [rowtest_step $sites $offsets]
    set slot 1
    foreach orient {R0 MY} {
        for {set offset 0} {$offset < $offsets} {incr offset} {
            set inst [$block findInst fixed_${cell}_${orient}_${offset}]
            if {$inst eq "NULL"} {
                error "rowtest: no instance fixed_${cell}_${orient}_${offset}"
            }
            set x [expr {[lindex $origin 0] + $slot * $step * $site}]
            if {$x + $sites * $site > $row_end} {
                error "rowtest: the fixed instances of $cell do not fit in one row"
            }
            $inst setOrient $orient
            $inst setLocation $x [lindex $origin 1]
            $inst setPlacementStatus FIRM
            incr slot
        }
    }
    puts "rowtest: $cell fixed at 14 places, [expr {$step}] sites apart"
}
