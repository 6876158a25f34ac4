# each of our cells unmirrored and mirrored, at an even and an odd site, between two kit buffers

proc rowtest_inst {block name} {
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
        error "rowtest: no instance $name"
    }
    return $inst
}

proc rowtest_place {inst site orient x y} {
    if {$x % $site != 0} {
        error "rowtest: [$inst getName] would start off a site"
    }
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
}

set block [ord::get_db_block]
set rows {}
foreach row [$block getRows] {
    if {[$row getOrient] eq "R0"} {
        lappend rows [list [lindex [$row getOrigin] 1] $row]
    }
}
set rows [lsort -integer -index 0 $rows]
set groups {{R0 even 0} {R0 odd 1} {MY even 0} {MY odd 1}}
# sites left free before, between and after the groups of a row
set gap 10
set index 1
foreach cell $::env(ROWTEST_CELLS) {
    set placed {}
    set row ""
    foreach group $groups {
        lassign $group orient parity shift
        set name fixed_${cell}_${orient}_${parity}
        set inst [rowtest_inst $block $name]
        set left [rowtest_inst $block ${name}_left]
        set right [rowtest_inst $block ${name}_right]

        # the groups go side by side, each starting on an even site, and a group that does not fit
        # in what is left of its row starts the next row
        foreach attempt {this next} {
            if {$row eq "" || $attempt eq "next"} {
                set row [lindex $rows $index 1]
                if {$row eq ""} {
                    error "rowtest: too few rows for the fixed instances of $cell"
                }
                incr index 2
                set site [[$row getSite] getWidth]
                lassign [$row getOrigin] row_x row_y
                set row_sites [$row getSiteCount]
                set start $gap
                set fresh 1
            } else {
                set fresh 0
            }
            set left_sites [expr {[[$left getMaster] getWidth] / $site}]
            set sites [expr {[[$inst getMaster] getWidth] / $site}]
            set right_sites [expr {[[$right getMaster] getWidth] / $site}]
            set start [expr {($start + $left_sites + 1) / 2 * 2}]
            set at [expr {$start + $shift}]
            if {$at + $sites + $right_sites + $gap <= $row_sites} {
                break
            }
            if {$fresh} {
                error "rowtest: a fixed group of $cell does not fit in one row"
            }
        }
        rowtest_place $left $site R0 [expr {$row_x + ($at - $left_sites) * $site}] $row_y
        rowtest_place $inst $site $orient [expr {$row_x + $at * $site}] $row_y
        rowtest_place $right $site R0 [expr {$row_x + ($at + $sites) * $site}] $row_y

        # the resizer would otherwise be free to size or remove a neighbour
        $left setDoNotTouch 1
        $right setDoNotTouch 1
        lappend placed "$orient at site $at of row [$row getName]"
        set start [expr {$at + $sites + $right_sites + $gap}]
    }
    puts "rowtest: $cell fixed between kit buffers, [join $placed {, }]"
}
