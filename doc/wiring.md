# Wiring capacitance of crivo_core

The sizer needs the wiring of every switching net of each candidate it draws. crivo.layout.wiring reads it from the drawing that our generator returns, with the rules and values of Magic's extraction in the kit. On the current design it stands within 1 % of Magic's extraction on every switching net. The drain junctions are not part of it, since the devices carry them as ad, as, pd and ps.

## Design

The conductors are poly, li, met1, met2 and met3, though the generator draws no met3 today. A licon joins poly to li, an mcon li to met1, a via met1 to met2 and a via2 met2 to met3. Shapes of one layer that overlap or abut are joined. Diffusion is not a conductor here, since one diffusion holds a device's source and drain, but it is a plate under the layers above.

Each connected group takes its net from the generator's terminals, the met1 pads of strips, gates and ring ties, and from the labels of the pins. A group that touches no terminal or label is an error, and so is a group with two names.

The shapes are laid on a grid of every conductor and diffusion edge, so that a net's area and perimeter on a layer are those of the union of its rectangles. The values come from the extract section of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, style ngspice, at its nominal variant, which is the one that signoff's extraction uses. A missing file, a missing value or a line that does not parse is an error.

## What is counted

We apply Magic's rules as its extractor does, in aF/um2 and aF/um from the tech file. A plate is the nearest conductor or diffusion below or above a shape, so that a plate between two others shields them from each other.

| Part | Value | Goes to |
|---|---|---|
| Area over no plate | areacap times the area | ground |
| Area over another net's plate | overlap value times the area | that net |
| Area over the net's own plate | nothing | |
| Edge fringe | perimeter value times the length | ground |
| Edge fringe facing a shape of the same layer at distance d within the halo | only the part within d, 2/pi atan(k d), with k 0.02 times the layer's areacap | ground |
| Fringe onto a plate below, within that reach | sideoverlap value times the length times its share between the plate's near and far distance, with k 0.02 times the pair's overlap value, and that share taken from the ground fringe | the plate's net |
| Fringe up onto a plate above | the same, with nothing taken from ground | the plate's net |
| Sidewall to the nearest shape of another net on the same layer | sidewall value times the facing length over the gap plus the rule's offset | that net |

The halo is the tech file's sidehalo, 8 um. Coupling to VDD and VSS counts as ground. net_capacitance adds the coupling to other signal nets as though it went to ground, and extract keeps it apart by net.

A few cases need a decision.

- Poly over diffusion is a gate, whose capacitance the device model holds. Its area and its boundary with the field poly count nothing. The gate is still a plate for li and metal above, as in Magic. Poly over diffusion outside a gate cannot occur, since Magic reads any such poly as a device.
- Met2 over met1 of another net couples to that net with the overlap value. The met1 under it keeps its own area capacitance to ground.
- Over the n-well the capacitance goes to the well, which VDD holds. We count it as ground, with the same value as over the substrate.
- Poly and diffusion lie in one plane of Magic's, so neither is a plate for the other.
- The totals of VDD and VSS lack the wells and the diffusion and are not meant for use.

## Interface

| Call | Returns |
|---|---|
| `net_capacitance(drawing, terminals=None, technology=None)` | each net's wiring in F, ground and all coupling |
| `extract(drawing, terminals=None, technology=None)` | a Wiring with ground, coupling by pair, area and perimeter by layer, and the ground of each layer's area and fringe |
| `read_technology(path=None)` | the kit's values, from $PDK_ROOT unless a path is given |

The drawing is the Layout that `build` or `build_core` returns, whose terminals come from its groups, or a Drawing or gdstk cell with labels. Terminals may be given as Terminal objects besides. The drawing must be a flat cell of rectangles.

On the design of commit f1a83e0 the call takes 59 ms, the median of 20 calls on our build machine, against 22 ms for `build_core` itself.

## Comparison with Magic

char/wiring_compare.py draws the core from a rendered netlist, checks that the drawing equals the layout that Magic extracted shape for shape, pins aside, and compares each switching net with Magic's RC extraction. There a net is split by resistors into pieces, and a net's wiring is the sum of the capacitors at any of its pieces. A capacitor between two pieces of one net counts as nothing. The script fails when a net's total stands more than 10 % off Magic's. `make wiring-compare` runs it on build/netlist against the last signoff run.

The figures below come from `python3 char/wiring_compare.py --netlist build/wiring/crivo_core.spice`, with the netlist rendered from design/crivo_core.toml, on the working tree of commit f1a83e0 with this change. The tree held other uncommitted changes of issue 17, which move no shape, as the script's check of the layout found. Magic's figures are those of build/signoff/comparator/netlists/crivo_core.spice, from the signoff run on the design of that commit, with Magic 8.3.629. Supplies is ground together with the coupling to VDD and VSS, and signals is the coupling to every other net. All are in fF.

| Net | Supplies, Magic | Ours | Signals, Magic | Ours | Total, Magic | Ours | Ours / Magic |
|---|---|---|---|---|---|---|---|
| clk_bar | 1.39 | 1.39 | 1.17 | 1.17 | 2.56 | 2.56 | 1.000 |
| clk1 | 6.05 | 6.02 | 3.07 | 3.07 | 9.12 | 9.09 | 0.997 |
| clk2_bar | 1.51 | 1.51 | 1.35 | 1.35 | 2.86 | 2.86 | 0.999 |
| clk2 | 1.19 | 1.19 | 0.91 | 0.91 | 2.10 | 2.10 | 1.002 |
| pre_minus | 2.37 | 2.41 | 3.64 | 3.64 | 6.01 | 6.04 | 1.006 |
| pre_plus | 2.37 | 2.41 | 3.64 | 3.64 | 6.01 | 6.05 | 1.006 |
| latch_minus | 2.81 | 2.81 | 3.73 | 3.73 | 6.54 | 6.54 | 1.000 |
| latch_plus | 2.80 | 2.80 | 3.73 | 3.73 | 6.53 | 6.53 | 1.000 |
| tail | 5.05 | 5.14 | 3.87 | 3.87 | 8.92 | 9.01 | 1.009 |
| latch_tail | 1.93 | 1.95 | 1.09 | 1.09 | 3.02 | 3.05 | 1.007 |
| OUTP | 1.04 | 1.05 | 0.57 | 0.57 | 1.61 | 1.61 | 1.004 |
| OUTN | 1.06 | 1.06 | 0.55 | 0.55 | 1.60 | 1.61 | 1.002 |

The coupling to signal nets agrees to the last digit on every net. The supplies column reads up to 1.8 % high, on the tail and the preamp drains, for reasons we have not traced. Coupling is 40 to 60 % of the total of the preamp drains, the latch nodes and the tail. The latch nodes alone couple 2.40 fF to each other, and the preamp drains' strips 0.69 fF to the pair's gates.

The estimate follows Magic's own rules, so this agreement shows that the net tracing, the unions and the shielding are right. It does not test Magic's rules against a field solver. Before the core we checked the rules on test structures that Magic extracted, with a script kept outside the repository. Lone lines on each layer, pairs of met1 lines from 0.14 to 4 um apart, met2 over and across met1 and met1 across poly agreed to 0.01 aF. One 5 V nfet of 3 um x 1.25 um read 0.7 % high on its gate and 2.5 % high on its drain and source.

In an exploratory run outside the repository we drew the core with pair fingers 0.5 um and 2.5 um long, labelled every net and extracted each with Magic under signoff's settings. Every switching net stood within 1 % again, the tail worst at 1.007 and 1.008. The generator refused a pair 4 um long, as the sizer expects of some candidates.

The design file's fixed table holds an extraction at commit 28711ad, with a pair of 2 um x 2 um fingers. It gives clk1 8.70, a preamp drain 6.44, a latch node 6.78 and the tail 8.50 fF, where the current layout reads 9.09, 6.04, 6.54 and 9.01 fF.

## Not done

- net_capacitance counts coupling between two switching nets as though it went to ground. For the latch nodes, which part at clk2, that is an approximation that we have not tested.
- Only the kit's nominal variant is read.
- The sizer now calls net_capacitance on every design it weighs, and the design file's fixed table is gone (doc/sizer.md). The comparison above was made before that change, on the sizes of commit f1a83e0.
