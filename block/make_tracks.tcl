# Vertical tracks every 0.48 from the die origin, where the sudyn pins land.
# Horizontal routing tracks lie half a pitch off the row grid. On the row
# grid, A6 and A7 of sudyn_eccd_or8_1 can leave only through one shared
# Metal3 track, because the cell's own Metal2 encloses both landings, and the
# detailed router then needs minutes of stubborn iterations or never settles.
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
foreach layer {Metal2 Metal4} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
foreach layer {Metal3 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
}

make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
