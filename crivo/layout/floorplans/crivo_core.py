from crivo.layout.cell import Floorplan
from crivo.layout.placement import Group, Pair, Row
from crivo.layout.routing import FREE, GAP, Beside, Twins

GROUPS = (
    Group("pair", "nfet", (Pair("M1", "M2", "Md1", "Md2"),)),
    Group("latch_nfets", "nfet", (("Mopn",), ("M7", "M3"), (), ("M4", "M8"), ("Monn",)), symmetric=True, sides=(("VSS", "up"),)),
    Group("tails", "nfet", (("Mt2", "Mt1"),)),
    Group("clock_nfets", "nfet", (("Mck1n", "Mck2n", "Mdl1n", "Mdl2n"),), sides=(("VSS", "down"),), ties=("down",)),
    Group("latch_pfets", "pfet", (("Mopp",), ("M5", "M9"), ("Meq",), ("M10", "M6"), ("Monp",)), symmetric=True, sides=(("VDD", "down"),), ties=("down",)),
    Group("clock_pfets", "pfet", (("Mck1p", "Mck2p", "Mdl1p", "Mdl2p"),), sides=(("VDD", "down"),), ties=("down",)),
)

# The pair sits alone with its gates on the channel below. The latch rows face
# each other across the channel between them, where the latch and the clock
# are wired. The latch's lower ties stop at the first track, above the pair's
# drain stubs, and wall its columns off from the groups beside it.
ROWS = (
    Row("down", "pair", through=("up", "down")),
    Row("up", "latch_nfets", left=("tails", "clock_nfets"), through=("up",)),
    Row("down", "latch_pfets", left=("clock_pfets",)),
)

# The latch and the clock stand in columns, each nfet under the pfet that
# shares its drain, and M3 under M9, whose gate is clk1. Only stubs of one net
# then meet across the channel, except clk1 over latch_plus, whose track runs higher.
STACKS = (("clock_nfets", "clock_pfets"), ("latch_nfets", "latch_pfets"))

# The source strips of M3 and M4 stand straight over drain strips of the pair on
# the same nets, so that each preamp drain rises in one column from the pair to
# the latch. The upper rows share an axis, set by this and centred between
# the two columns, and the latch groups spread at their centres to reach them.
COLUMNS = ("pre_minus", "pre_plus")

# Each pair of twins that share a span lies between two tracks of one static
# net as wide as they are, so that both twins face the same conductors. The
# pair's drain stubs reach higher than anything but the tail's stubs, which
# stand between them all the way up. A corner of the latch's ring can stand
# over a tail stub of the pair, whose place moves with the pair's finger
# length; the router then leaves that wall out.
CHANNELS = (
    ("VSS", Twins("INP", "INN"), "VSS"),
    ("VSS", Twins("pre_minus", "pre_plus"), "VSS", "tail", GAP, "latch_tail"),
    ("VSS", Twins("latch_minus", "latch_plus"), "VSS", (Beside("OUTP", "OUTN"), Beside("pre_minus", "pre_plus")), "clk1", FREE),
    ("VDD",),
)

FLOORPLAN = Floorplan(
    "crivo_core",
    GROUPS,
    ROWS,
    CHANNELS,
    stacks=STACKS,
    columns=COLUMNS,
    labelled=("clk1", "clk2"),
    supplies=("VSS", "VDD"),
)
