.lib slow
.param fake_extra=2
.include slow.spice
.endl slow
