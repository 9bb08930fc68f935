# ----------------------------------------------------------------------
# tracks_platform_no_metal1.tcl    Platform tracks without a Metal1 line
# ----------------------------------------------------------------------
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
