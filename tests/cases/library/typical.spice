.param fake_resistance={1k*fake_scale+fake_offset}
