source [file join [file dirname [info script]] .. wa_guard.tcl]
wa_protect [ord::get_db_block]
if {[info exists ::env(ROWTEST_FIXED)]} {
    source $::env(ROWTEST_FIXED)
}
wa_check floorplan
