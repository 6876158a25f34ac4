# our cells and NFS nets kept as they went in, checked after every flow stage

proc wa_expected {} {
    if {![info exists ::env(WA_MASTERS)] || ![file exists $::env(WA_MASTERS)]} {
        error "wa_guard: WA_MASTERS names no file of the netlist's wa_* instances"
    }
    set expected [dict create]
    set stream [open $::env(WA_MASTERS)]
    foreach line [split [read $stream] "\n"] {
        if {[string trim $line] eq ""} { continue }
        if {[llength $line] != 2 || ![string match wa_* [lindex $line 0]]} {
            close $stream
            error "wa_guard: garbled line '$line' in $::env(WA_MASTERS)"
        }
        dict set expected [lindex $line 1] [lindex $line 0]
    }
    close $stream
    if {[dict size $expected] == 0} {
        error "wa_guard: $::env(WA_MASTERS) lists no wa_* instance"
    }
    return $expected
}

proc wa_driver {net} {
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} {
            return [$iterm getInst]
        }
    }
    return "NULL"
}

# a buffer that CTS inserted from WA_CLOCK_BUFFERS is fed from a port or from another such buffer
proc wa_in_tree {inst expected tree} {
    if {[lsearch -exact $tree [[$inst getMaster] getName]] < 0 || [dict exists $expected [$inst getName]]} {
        return 0
    }
    foreach iterm [$inst getITerms] {
        if {[$iterm isInputSignal]} {
            set net [$iterm getNet]
            if {$net eq "NULL"} { return 0 }
            if {[llength [$net getBTerms]] > 0} { return 1 }
            set driver [wa_driver $net]
            if {$driver eq "NULL"} { return 0 }
            return [wa_in_tree $driver $expected $tree]
        }
    }
    return 0
}

proc wa_compare {stage expected block} {
    set tree {}
    if {[info exists ::env(WA_CLOCK_BUFFERS)]} {
        set tree $::env(WA_CLOCK_BUFFERS)
    }
    set problems {}
    set counts [dict create]
    set clock 0
    dict for {name master} $expected {
        set inst [$block findInst $name]
        if {$inst eq "NULL"} {
            lappend problems "$name ($master) is gone"
        } elseif {[[$inst getMaster] getName] ne $master} {
            lappend problems "$name is [[$inst getMaster] getName], not $master"
        } elseif {![$inst isDoNotTouch]} {
            lappend problems "$name lost dont_touch"
        } else {
            dict incr counts $master
        }
    }
    foreach inst [$block getInsts] {
        set master [[$inst getMaster] getName]
        if {![string match wa_* $master] || [dict exists $expected [$inst getName]]} {
            continue
        }
        if {[wa_in_tree $inst $expected $tree]} {
            incr clock
        } else {
            lappend problems "[$inst getName] ($master) was added"
        }
    }
    if {[info exists ::env(WA_NFS_NETS)]} {
        foreach name $::env(WA_NFS_NETS) {
            set net [$block findNet $name]
            if {$net eq "NULL"} {
                lappend problems "NFS net $name is gone"
            } elseif {![$net isDoNotTouch]} {
                lappend problems "NFS net $name lost dont_touch"
            }
        }
    }
    if {[llength $problems] > 0} {
        error "wa_guard: after $stage: [join $problems {; }]"
    }
    return [list $counts $clock]
}

# supplies are joined first, because global_connect leaves a dont_touch instance alone
proc wa_protect {block} {
    add_global_connection -net VDD -pin_pattern {^VDD$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    global_connect
    dict for {name master} [wa_expected] {
        set inst [$block findInst $name]
        if {$inst eq "NULL"} {
            error "wa_guard: the netlist's $name ($master) is not in the design"
        }
        $inst setDoNotTouch 1
    }
    if {[info exists ::env(WA_NFS_NETS)]} {
        foreach name $::env(WA_NFS_NETS) {
            set net [$block findNet $name]
            if {$net eq "NULL"} {
                error "wa_guard: NFS net $name is not in the design"
            }
            $net setDoNotTouch 1
        }
    }
}

proc wa_check {stage} {
    lassign [wa_compare $stage [wa_expected] [ord::get_db_block]] counts clock
    puts "wa_guard: after $stage the netlist's wa_* instances are all in place: $counts; clock tree buffers: $clock"
}
