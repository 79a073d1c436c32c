# Routing tracks from the row template

if { ![info exists ::env(FOLSA_ROW)] || ![file readable $::env(FOLSA_ROW)] } {
  puts "make_tracks: FOLSA_ROW does not name a readable row template"
  exit 1
}

# read route.LAYER.AXIS.pitch lines, in nanometres
set pitches [dict create]
set template [open $::env(FOLSA_ROW)]
foreach line [split [read $template] "\n"] {
  set line [string trim [lindex [split $line "#"] 0]]
  if { [regexp {^route\.(\w+)\.([xy])\.pitch\s+(\d+)$} $line -> layer axis pitch] } {
    dict set pitches $layer $axis $pitch
  } elseif { [string match "route.*" $line] } {
    puts "make_tracks: cannot read '$line' in $::env(FOLSA_ROW)"
    exit 1
  }
}
close $template

# tracks start half a pitch from the origin
foreach layer {li1 met1 met2 met3 met4 met5} {
  if { ![dict exists $pitches $layer x] || ![dict exists $pitches $layer y] } {
    puts "make_tracks: $::env(FOLSA_ROW) has no x and y pitch for $layer"
    exit 1
  }
  set x [expr {[dict get $pitches $layer x] / 1000.0}]
  set y [expr {[dict get $pitches $layer y] / 1000.0}]
  make_tracks $layer -x_offset [expr {$x / 2}] -x_pitch $x -y_offset [expr {$y / 2}] -y_pitch $y
}
