# Metal1 to Metal5 on the cells' grid (the site width across, a ninth of the row height up)
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

# top metals for the grid only, as the technology LEF has them
make_tracks TopMetal1
make_tracks TopMetal2
