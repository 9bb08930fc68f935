# ----------------------------------------------------------------------
# tracks_platform_matching.tcl    Preferred tracks equal to the tech LEF
# ----------------------------------------------------------------------
# Only the preferred direction matches, so a comparison on the wrong axis
# reports a difference.
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
