# the options in another order, with the platform's values
make_tracks Metal1 -x_pitch 0.48 -x_offset 0.0 -y_pitch 0.48 -y_offset 0.0
make_tracks Metal2 -y_offset 0.0 -y_pitch 0.42 -x_offset 0.0 -x_pitch 0.42
