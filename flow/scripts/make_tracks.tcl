# the tech LEF's own pitches, each layer at the same pitch both ways
make_tracks Metal1 -x_offset 0 -x_pitch 0.42 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.48
make_tracks Metal3 -x_offset 0 -x_pitch 0.42 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.48
make_tracks Metal5 -x_offset 0 -x_pitch 0.42 -y_offset 0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 2.28 -y_offset 1.64 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

# origins on the grid
# The offsets count from the die origin, while initialize_floorplan snaps the core to whole sites
# and rows from x = y = 0, so a die origin off the grid leaves every row off its tracks.
proc wa_track_origins {block} {
    set x_pitch [ord::microns_to_dbu 0.48]
    set y_pitch [ord::microns_to_dbu 0.42]
    set die [$block getDieArea]
    set origins [list "die" [$die xMin] [$die yMin]]
    foreach row [$block getRows] {
        lappend origins "row [$row getName]" {*}[$row getOrigin]
    }
    if {[llength $origins] == 3} {
        error "make_tracks: the floorplan has no rows"
    }
    set off {}
    foreach {name x y} $origins {
        if {$x % $x_pitch != 0 || $y % $y_pitch != 0} {
            lappend off "$name at ([ord::dbu_to_microns $x], [ord::dbu_to_microns $y])"
        }
    }
    if {[llength $off] > 0} {
        error "make_tracks: off the 0.48 by 0.42 um grid: [join $off {, }]"
    }
    puts "make_tracks: die and [expr {[llength $origins] / 3 - 1}] rows start on the track grid"
}

wa_track_origins [ord::get_db_block]
