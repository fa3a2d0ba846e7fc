* Fake model library for tests/test_spice.py. Section typical holds a nested
* .lib of a library in another folder, whose include is relative to that folder.
.lib typical
.param fake_scale=1
+ fake_offset=0
.include typical.spice
.lib nested/inner.spice slow
.endl typical

.lib fast
.param fake_scale=0.5 fake_offset=0
.include typical.spice
.endl
