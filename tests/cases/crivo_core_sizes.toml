# Sizes for the netlist tests, kept apart from the design file so that
# resizing the design does not move the cases.
# Width is per finger, in um. A device of n fingers is n repeated instances.

# CLOCK BUFFER AND DELAY
[clock_in]
nfet = {width = 1.0, length = 0.5, fingers = 1}
pfet = {width = 2.0, length = 0.5, fingers = 1}

[clock_drive]
nfet = {width = 2.0, length = 0.5, fingers = 1}
pfet = {width = 2.0, length = 0.5, fingers = 2}

[delay_first]
nfet = {width = 1.0, length = 1.0, fingers = 1}
pfet = {width = 2.0, length = 1.0, fingers = 1}

[delay_second]
nfet = {width = 1.0, length = 0.5, fingers = 1}
pfet = {width = 2.0, length = 0.5, fingers = 1}

# PREAMPLIFIER
[tail]
nfet = {width = 2.0, length = 0.5, fingers = 1}

# Four fingers a side, drawn ABBA as pairs of fingers that share a drain
[pair]
nfet = {width = 1.0, length = 2.0, fingers = 4}

[pair_dummy]
nfet = {width = 1.0, length = 2.0, fingers = 1}

[switch]
nfet = {width = 1.0, length = 0.5, fingers = 1}

[equaliser]
pfet = {width = 0.5, length = 0.5, fingers = 1}

# LATCH
[latch]
nfet = {width = 1.0, length = 0.5, fingers = 1}
pfet = {width = 1.0, length = 0.5, fingers = 1}

[reset]
pfet = {width = 1.0, length = 0.5, fingers = 1}

[latch_tail]
nfet = {width = 2.0, length = 0.5, fingers = 1}

# Strong pull-down, weak pull-up: the switching point sits below the latch's
# common-mode dip, so the losing output stays low
[output]
nfet = {width = 2.0, length = 0.5, fingers = 1}
pfet = {width = 1.0, length = 0.5, fingers = 1}
