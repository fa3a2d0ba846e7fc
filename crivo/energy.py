from crivo import sizer

# Edge of the clock that the decision bench drives, benches/decision.sp
CLOCK_EDGE = 100e-12

# Steps of an inverter's input ramp and of the charge integrals
STEPS = 40
INTEGRAL_STEPS = 20

# The output of a transition moves at most this share of VDD in one step
STEP_SHARE = 0.02

# Every voltage looked up in the tables is rounded to a grid of this many
# steps of VDD, so that the corner's cache of looked-up points stays bounded
# over a sizer's search
GRID = 200

# A transition ends once its input has settled and its output has crossed
# 80 % of its swing or its current has fallen below this share of its peak,
# and within a count of steps
SETTLED = 1e-3
STEP_LIMIT = 4000


class EnergyError(Exception):
    pass


# BLOCKS


def block_energy(corner, sizes, caps, levels, t12, vcm=None):
    """Supply energy of one period in J by the block whose devices draw it from VDD, and the total.

    VCM is the corner's own unless given.
    """
    terms = block_terms(corner, sizes, caps, levels, t12, vcm)
    energies = {block: corner.vdd * sum(charges.values()) for block, charges in terms.items()}
    energies["total"] = sum(energies.values())
    return energies


def block_terms(corner, sizes, caps, levels, t12, vcm=None):
    """Charge of each term in C, by block.

    The terms nets, latch_node, drains, tail and latch_tail charge the node
    capacitances of node_caps, each in the block that supplies it, with the
    levels of reset_levels(). The others are charge that those capacitances
    do not hold.
    """
    vdd = corner.vdd
    vcm = corner.vcm if vcm is None else vcm
    reset = reset_levels(corner, sizes, caps, vcm)
    reset["pair_channel"] = pair_channel(corner, sizes, reset["tail"], vcm)
    latch = min(max(levels["latch"], 0.0), vdd)
    gates, drains = clock_charges(corner, sizes, reset, latch)
    chain = clock_chain(corner, sizes, {net: caps[net] + (gates[net] + drains[net]) / vdd for net in gates})
    falling, held, restored = latch_waveforms(corner, sizes, caps, latch, t12, reset, chain["reset_lag"])

    clock_buffer = {
        "nets": (caps["clk_bar"] + caps["clk1"]) * vdd,
        "gate_drain": gates["clk_bar"] + gates["clk1"],
        "drain_channel": drains["clk_bar"] + drains["clk1"],
        "crowbar": chain["crowbar"]["clock_in"] + chain["crowbar"]["clock_drive"],
    }
    delay_line = {
        "nets": (caps["clk2_bar"] + caps["clk2"]) * vdd,
        "gate_drain": gates["clk2_bar"] + gates["clk2"],
        "drain_channel": drains["clk2_bar"] + drains["clk2"],
        "crowbar": chain["crowbar"]["delay_first"] + chain["crowbar"]["delay_second"],
    }

    # One output rises and falls each period
    output = {
        "nets": caps["output"] * vdd,
        "drain_channel": drain_channel(corner, sizes, ["output"]),
        "crowbar": sum(inverter_transition(corner, sizes["output"], caps["output"], waveform)["crowbar"]
                       for waveform in (falling, held, restored)),
    }
    reset_block = {
        "latch_node": caps["latch"] * vdd,
        "drains": 2 * caps["pre"] * reset["pre"],
        "tail": caps["tail"] * reset["tail"],
        "pair_channel": reset["pair_channel"],
        "latch_tail": caps["latch_tail"] * reset["latch_tail"],
        "gate_drain": gate_drain(corner, sizes, [("output", "nfet", vdd), ("output", "pfet", vdd)]),
        "reset_crowbar": reset_crowbar(corner, sizes, chain["reset_lag"]),
    }

    # The returning node is the gate of M7 and of the switch on the emptied
    # side, whose drains fall from the latch level to ground meanwhile
    pull_ups = {
        "latch_node": caps["latch"] * (vdd - latch),
        "gate_drain": gate_drain(corner, sizes, [("latch", "nfet", latch), ("switch", "nfet", latch)]),
        "feed": pull_up_feed(corner, sizes, latch, t12),
        "regeneration": regeneration_crowbar(corner, sizes, latch, falling[-1][0] - falling[-2][0]),
    }
    return {"clock_buffer": clock_buffer, "delay_line": delay_line, "reset": reset_block, "pull_ups": pull_ups, "output": output}


def clock_charges(corner, sizes, reset, latch):
    """Gate-drain charge of each clock net's loads and of its driver's drains, in C.

    The emptied node's reset pfet turns on with its drain at ground, the
    other's with its drain at LATCH.
    """
    vdd = corner.vdd
    loads = {
        "clk_bar": [("clock_drive", "nfet", vdd), ("clock_drive", "pfet", vdd)],
        "clk1": [("delay_first", "nfet", vdd), ("delay_first", "pfet", vdd), ("tail", "nfet", reset["tail"]),
                 ("reset", "pfet", vdd), ("reset", "pfet", vdd - latch)],
        "clk2_bar": [("delay_second", "nfet", vdd), ("delay_second", "pfet", vdd)],
        "clk2": [("latch_tail", "nfet", reset["latch_tail"])],
    }
    drivers = {"clk_bar": "clock_in", "clk1": "clock_drive", "clk2_bar": "delay_first", "clk2": "delay_second"}
    gates = {net: gate_drain(corner, sizes, found) for net, found in loads.items()}
    drains = {net: drain_channel(corner, sizes, [stage]) for net, stage in drivers.items()}
    return gates, drains


# RESET LEVELS


def reset_levels(corner, sizes, caps, vcm=None):
    """Levels of the preamp drains, the pair's tail and the latch tail at the end of reset.

    Each node is lifted through a follower whose gate is fixed, the drains
    through a switch whose gate is at VDD, the tail through the pair at Vcm
    and the latch tail through both latch nfets. The follower leaves strong
    inversion and creeps on below threshold, and a node stands where its
    follower's gm + gmb has fallen to the node's capacitance over the reset
    phase, half a clock period.
    """
    vcm = corner.vcm if vcm is None else vcm
    time = 0.5 / corner.fclk
    pre = follower_level(corner, [sizes["switch"]["nfet"]], corner.vdd, corner.vdd, caps["pre"], time)
    pair = sizes["pair"]["nfet"]
    tail = follower_level(corner, [pair, pair], vcm, pre, caps["tail"], time)
    latch = sizes["latch"]["nfet"]
    latch_tail = follower_level(corner, [latch, latch], corner.vdd, corner.vdd, caps["latch_tail"], time)
    return {"pre": pre, "tail": tail, "latch_tail": latch_tail}


def follower_level(corner, devices, gate, drain, cap, time):
    """Source level where the followers' gm + gmb falls to CAP over TIME."""
    target = cap / time

    def excess(level):
        points = [device(corner, "nfet", size, gate - level, drain - level, level) for size in devices]
        return target - sum(point["gm"] + point["gmb"] for point in points)

    return sizer.crossing(excess, 0.0, min(gate, drain), steps=24)


# GATE AND DRAIN CHARGE
# node_caps counts each gate and drain at a capacitance taken with VDD/2 on
# the drain. The gate-drain capacitance of a device whose gate and drain
# swing apart takes more, on the gate while the drain falls to the source
# with the gate on, and on the drain while the gate turns the device off with
# the drain at the source. There the device is in triode and the
# capacitance is about half its channel's.


def gate_drain(corner, sizes, loads):
    """Charge the gates of LOADS take while their drains fall to their sources with the gates on.

    LOADS are (group, kind, swing) for each device whose gate the net drives
    and whose drain swings the other way by SWING.
    """
    vdd = corner.vdd
    return sum(integral(lambda vds, size=sizes[group][kind], kind=kind: device(corner, kind, size, vdd, vds)["cgd"], 0.0, swing)
               for group, kind, swing in loads)


def drain_channel(corner, sizes, groups):
    """Charge the drains of both devices of each inverter of GROUPS take while their gates turn them off from triode.

    In triode a drain holds about half the channel, which it gives up as the
    device turns off, once a period for each device.
    """
    vdd = corner.vdd
    return sum(integral(lambda vgs, size=sizes[group][kind], kind=kind: device(corner, kind, size, vgs, 0.0)["cgd"], 0.0, vdd)
               for group in groups for kind in ("nfet", "pfet"))


def pair_channel(corner, sizes, tail, vcm):
    """Charge of the pair's channel past the saturated cgs that node_caps counts at the tail.

    Evaluation leaves the drains and the tail empty with the gates at Vcm, so
    the pair sits in triode with its whole channel. Reset lifts drains and
    tail together, and at each level the channel gives up the charge of
    cgs + cgd at zero drain voltage, times 1 + gmb/gm for the depletion
    charge that the rising channel also takes from the bulk. gm vanishes
    with the drain voltage in the tables, so the ratio is read at 1 V.
    """
    pair = sizes["pair"]["nfet"]

    def channel(level):
        point = device(corner, "nfet", pair, vcm - level, 0.0, level)
        slope = device(corner, "nfet", pair, vcm - level, 1.0, level)
        body = slope["gmb"] / slope["gm"] if slope["gm"] > 0 else 0.0
        return (point["cgs"] + point["cgd"]) * (1 + body)

    # node_caps adds the pair's cgs at the corner's own Vcm and 1 V on the
    # drain to the tail
    counted = device(corner, "nfet", pair, corner.vcm, 1.0)["cgs"] * tail
    return 2 * (integral(channel, 0.0, tail) - counted)


# CROWBAR


def inverter_transition(corner, group, load, waveform):
    """Crowbar charge of an inverter whose input follows WAVEFORM, and when its output crosses 20, 50 and 80 % of VDD.

    WAVEFORM is a list of (time, level) points, linear between them and held
    at the last. The output starts at the rail that the first input level
    selects and is stepped from the tables' currents into LOAD. The crowbar
    is the lesser of the two devices' currents at each step.
    """
    vdd = corner.vdd
    output = 0.0 if waveform[0][1] > vdd / 2 else vdd
    rising = output == 0.0
    duration = waveform[-1][0]
    step = max(duration, CLOCK_EDGE) / STEPS
    marks = {share: None for share in (0.2, 0.5, 0.8)}
    crowbar = 0.0
    time = 0.0
    peak = 0.0
    for _ in range(STEP_LIMIT):
        level = input_level(waveform, time)
        pull_down = device(corner, "nfet", group["nfet"], level, output)["id"]
        pull_up = device(corner, "pfet", group["pfet"], vdd - level, vdd - output)["id"]
        current = pull_up - pull_down
        if time >= duration and (marks[0.8] is not None or abs(current) <= SETTLED * peak):
            break
        peak = max(peak, abs(current))

        # Once the input has settled, the output's own pace sets the step
        dt = STEP_SHARE * vdd * load / abs(current) if current else step
        if time < duration:
            dt = min(dt, step)
        crowbar += min(pull_up, pull_down) * dt
        previous = output
        output = min(max(output + current * dt / load, 0.0), vdd)
        time += dt
        for share in marks:
            mark = share * vdd if rising else (1 - share) * vdd
            if marks[share] is None and previous != output and (previous - mark) * (output - mark) <= 0:
                marks[share] = time - dt * (output - mark) / (output - previous)
    else:
        raise EnergyError(f"an inverter's output at {corner.name} does not settle within {STEP_LIMIT} steps")
    return {"crowbar": crowbar, "marks": marks}


def input_level(waveform, time):
    for (start, low), (end, high) in zip(waveform, waveform[1:]):
        if time <= end:
            return low + (high - low) * (time - start) / (end - start) if end > start else high
    return waveform[-1][1]


def clock_chain(corner, sizes, loads):
    """Crowbar of the clock buffer's and delay line's stages over both clock edges, the lag of clk2's fall behind clk1's and t12.

    LOADS is the capacitance of each clock net in F, with its gate-drain
    charge taken as capacitance over VDD. Each stage's input is a ramp as
    long as the previous stage's output took from 20 to 80 % of VDD, over
    0.6 of the swing.
    """
    vdd = corner.vdd
    stages = [("clock_in", "clk_bar"), ("clock_drive", "clk1"), ("delay_first", "clk2_bar"), ("delay_second", "clk2")]
    crowbar = {stage: 0.0 for stage, _ in stages}
    delays = {}
    for rising in (True, False):
        ramp = CLOCK_EDGE
        level_in = rising
        for stage, net in stages:
            waveform = [(0.0, 0.0), (ramp, vdd)] if level_in else [(0.0, vdd), (ramp, 0.0)]
            result = inverter_transition(corner, sizes[stage], loads[net], waveform)
            marks = result["marks"]
            if marks[0.2] is None or marks[0.8] is None:
                raise EnergyError(f"{stage} at {corner.name}: its output does not cross 80 % of VDD")
            crowbar[stage] += result["crowbar"]
            delays[(stage, rising)] = marks[0.5] - ramp / 2
            ramp = (marks[0.8] - marks[0.2]) / 0.6
            level_in = not level_in
    return {"crowbar": crowbar, "reset_lag": delays[("delay_first", False)] + delays[("delay_second", False)],
            "t12": delays[("delay_first", True)] + delays[("delay_second", True)]}


# LATCH


def latch_waveforms(corner, sizes, caps, latch, t12, reset, lag):
    """Inputs of the output inverters over one period.

    Both latch nodes fall linearly from VDD to LATCH over t12. Then one falls
    on to ground in the time that M7 and Mt2 in series take to empty it,
    while the other stays, and only then returns to VDD through its pull-up,
    whose gate the emptied node is. In reset the emptied node waits for clk2
    to fall and is then lifted by its reset pfet, which also fills the drain
    below it and half the tail.
    """
    vdd = corner.vdd
    fall = latch_fall_time(corner, sizes, caps, latch)
    # Off the grid, which would round a node just under VDD to no current
    pull_up = corner.device("pfet", sizes["latch"]["pfet"], vdd, (vdd - latch) / 2)["id"]
    reset_up = sizer.average_current(corner, "pfet", sizes["reset"]["pfet"])
    # A node that the pair left at VDD has nothing to return
    if not reset_up > 0 or (latch < vdd and not pull_up > 0):
        raise EnergyError(f"no pull-up current at {corner.name}")
    back = caps["latch"] * (vdd - latch) / pull_up if latch < vdd else 0.0
    charge = caps["latch"] * vdd + caps["pre"] * reset["pre"] + (caps["tail"] * reset["tail"] + reset["pair_channel"]) / 2
    falling = [(0.0, vdd), (t12, latch), (t12 + fall, 0.0)]
    held = [(0.0, vdd), (t12, latch), (t12 + fall, latch), (t12 + fall + back, vdd)]
    restored = [(0.0, 0.0), (lag, 0.0), (lag + charge / reset_up, vdd)]
    return falling, held, restored


def latch_fall_time(corner, sizes, caps, latch):
    """Time for M7 and Mt2 in series to empty a latch node from LATCH, at the currents that predict_delay takes.

    M7's gate is the other node, at LATCH when regeneration starts. Below
    VDD/2 it is taken at VDD/2, since the other node has to rise before M7
    can take over from the pair.
    """
    vdd = corner.vdd
    if latch == 0.0:
        return 0.0
    pull = device(corner, "nfet", sizes["latch"]["nfet"], max(latch, vdd / 2), latch / 2)["id"]
    tail = device(corner, "nfet", sizes["latch_tail"]["nfet"], vdd, latch / 2)["id"]
    return caps["latch"] * latch / sizer.in_series(pull, tail)


def reset_crowbar(corner, sizes, lag):
    """Charge that a reset pfet passes to ground through M8 and Mt2 while clk2 is still high at the start of reset.

    The emptied node stands where the reset pfet's current meets that of the
    latch nfet, whose gate is the other node at VDD, in series with Mt2, and
    that of the switch below it, which fills the emptied drain. Only the
    latch nfet's share passes to ground.
    """
    vdd = corner.vdd

    def down(level):
        return sizer.in_series(device(corner, "nfet", sizes["latch"]["nfet"], vdd, level / 2)["id"],
                               device(corner, "nfet", sizes["latch_tail"]["nfet"], vdd, level / 2)["id"])

    def excess(level):
        up = device(corner, "pfet", sizes["reset"]["pfet"], vdd, vdd - level)["id"]
        return down(level) + device(corner, "nfet", sizes["switch"]["nfet"], vdd, level)["id"] - up

    level = sizer.crossing(excess, 0.0, vdd, steps=24)
    return down(level) * max(lag, 0.0)


def pull_up_feed(corner, sizes, latch, t12):
    """Charge that M5 and M6 pass through the switches into the emptying drains over t12.

    Both latch nodes fall together from VDD to LATCH, and each pull-up's gate
    is the other node, so each carries its current at a source-gate and a
    source-drain voltage of VDD less the node's level.
    """
    vdd = corner.vdd

    def current(time):
        drop = (vdd - latch) * time / t12
        return device(corner, "pfet", sizes["latch"]["pfet"], drop, drop)["id"]

    return 2 * integral(current, 0.0, t12)


def regeneration_crowbar(corner, sizes, latch, fall):
    """Charge that passes straight to ground in the latch while one node falls from LATCH over FALL and the other stays.

    The falling node's pull-up, whose gate is the other node, feeds M7, and
    the other node's latch nfet, whose gate is the falling node, takes
    current from that node's pull-up.
    """
    vdd = corner.vdd

    def current(time):
        falling = latch * (1 - time / fall)
        up = device(corner, "pfet", sizes["latch"]["pfet"], vdd - latch, vdd - falling)["id"]
        down = device(corner, "nfet", sizes["latch"]["nfet"], falling, latch)["id"]
        return up + down

    return integral(current, 0.0, fall)


# TABLES


def device(corner, kind, size, vgs, vds, vsb=0.0):
    """The corner's table quantities of a whole device, at voltages rounded to the grid.

    Each point is kept on the corner with the device's size, since a search
    asks for the same grid points many times over.
    """
    step = corner.vdd / GRID
    steps = (round(vgs / step), round(vds / step), round(vsb / step))
    key = ("grid", kind, size["width"] * size["fingers"], size["length"], *steps)
    found = corner.points.get(key)
    if found is None:
        found = corner.points[key] = corner.device(kind, size, *(index * step for index in steps))
    return found


def integral(function, low, high, steps=INTEGRAL_STEPS):
    """Trapezoidal integral over equal steps."""
    if high <= low:
        return 0.0
    width = (high - low) / steps
    values = [function(low + index * width) for index in range(steps + 1)]
    return width * (sum(values) - (values[0] + values[-1]) / 2)
