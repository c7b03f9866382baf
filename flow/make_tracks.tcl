# Routing tracks on the standard cells' grid: the CoreSite is 0.48 um wide (x pitch 0.48) and the
# technology LEF gives the horizontal layers a 0.42 um pitch (y pitch 0.42), on Metal1 to Metal5.
# The platform's own make_tracks.tcl gives Metal1, Metal3 and Metal5 a y pitch of 0.48, Metal2 and
# Metal4 an x pitch of 0.42 and Metal5 an x pitch of 3.48, which miss that grid; the tool notes
# ("The logic's OpenROAD flow on SG13G2") record the whole flow at 17 min on one core with these
# tracks against 52 min with the platform's. TopMetal1 and TopMetal2 as the platform has them.
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
