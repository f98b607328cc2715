# bd33 routing tracks
# Tracks pass through the site centres (x = 0.24 + 0.48 i, y = 0.21 + 0.42 j), so the
# core's lower left corner must lie on a multiple of 0.48 um by 0.42 um.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
}

# Keep the kit's tracks on the top metals, which carry only the supply
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
