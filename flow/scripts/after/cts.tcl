source [file join [file dirname [info script]] .. wa_guard.tcl]
wa_check cts
