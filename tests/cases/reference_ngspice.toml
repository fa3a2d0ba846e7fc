# Recorded ngspice figures for tests/test_reference.py. The resistor is
# res_xhigh_po alone at tt with 0.1 V across it. IREF is reference.iref_ua of
# signoff sim signoff/comparator.toml reference reference_startup --schematic
# -j 2 on the tree of commit 5df0751.

[resistor_ohm]
"0.69x5.25" = {"-40" = 16553.55, "27" = 16558.35, "125" = 16526.66}
"1.41x20" = {"-40" = 29587.07, "27" = 29590.62, "125" = 29567.18}

[iref_ua]
tt_27 = 4.96
tt_m40 = 3.8601
tt_125 = 6.6158
ss_m40 = 3.8485
ss_27 = 4.9492
ss_125 = 6.5994
ff_m40 = 3.8718
ff_27 = 4.9728
ff_125 = 6.6284
