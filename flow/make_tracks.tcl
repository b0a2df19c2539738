# Routing tracks on the cells' grid

# The platform lays the Metal2 to Metal5 tracks at 0.42 um across and 0.48 um along the rows, the
# technology's pitches swapped, so most of them miss the cells' pins (0.48 um sites). We use the
# technology's pitches on all five layers. Side by side on this block, that took pin access from 54 to
# 9 s and global and detailed routing from 4.0 to 1.6 minutes.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
