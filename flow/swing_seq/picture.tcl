# ------------------------------------------------------------------------------
# picture.tcl   PNG of the routed sequencer for the datasheet
# ------------------------------------------------------------------------------

# The PNG is generated from the flow's final database. Display controls
# work only inside the GUI, so the drawing runs through gui::show, which
# with QT_QPA_PLATFORM=offscreen opens no window.

foreach name {SEQ_DATABASE SEQ_PICTURE} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}

proc draw_picture { } {
  gui::fit
  gui::set_display_controls "Instances/Physical/*" visible false
  gui::set_display_controls "Misc/Scale bar" visible true
  save_image -width 640 $::env(SEQ_PICTURE)
}

read_db $::env(SEQ_DATABASE)
file delete -force $::env(SEQ_PICTURE)
gui::show draw_picture false
if { ![file exists $::env(SEQ_PICTURE)] } {
  error "no picture was written to $::env(SEQ_PICTURE)"
}
puts "picture written"
