.param fake_slow={fake_resistance*fake_extra}
