# Layout of crivo_core

Our gdstk generator, crivo.layout, draws crivo_core from its rendered netlist with primitives of its own: 5 V nfets and pfets with their fingers and contacts, taps and guard rings, contacts and vias up to met3, and labelled pins. The rule values come from the kit's periphery rules, named by rule, in crivo/layout/rules.py. `make layout` writes build/gds/crivo_core.gds, and signoff checks it for DRC and LVS and extracts it with parasitics.

## The generator's parts

The generator has generic parts and one floorplan for each drawn cell. None of the generic parts names a cell or a net of one.

| Module | Holds |
|---|---|
| crivo/layout/primitives.py | the drawing, fets with their strips and gates, taps, guard rings, pads and vias, each held to its rule |
| crivo/layout/rules.py | the kit's rule values, named by rule |
| crivo/layout/reading.py | the reader that turns a rendered subcircuit into devices and their fingers |
| crivo/layout/placement.py | groups drawn inside their guard rings, stacks of two groups whose fingers share columns, and rows set side by side from the bottom with each centre group on the row's axis |
| crivo/layout/routing.py | the channel router, a channel of met2 tracks below each row and one above the top row, planned from the floorplan's channel specs, with met1 stubs down from strips, gates and ring ties |
| crivo/layout/cell.py | the floorplan record, build(netlist, floorplan) and the junctions of the placed strips |
| crivo/layout/floorplans/crivo_core.py | crivo_core's groups, rows, stacks, columns and channels, as data with the reason for each choice |
| crivo/layout/core.py | crivo_core's entry points, build_core and core_junctions, for the callers |
| crivo/layout/wiring.py | each net's wiring capacitance from a drawing (doc/wiring.md) |

A floorplan is a short module of data in crivo/layout/floorplans/.

- Its groups name chains of devices, whether a group is symmetric, and the sides and ties of its ring.
- Its rows name the heads of their gates, the centre group and the groups to its left and right, and the sides that run through.
- Its stacks pair a lower and an upper group, and two nets may set the columns that they share.
- One channel spec for each channel lists the nets on its tracks, with Twins for a pair of nets kept side by side, Beside, GAP and FREE.
- It names the nets labelled in the top cell and the supplies.

A new cell adds such a module and an entry point like crivo/layout/core.py. The split of the generator left the GDS of crivo_core unchanged shape for shape. tests/cases/layout_digest.py writes tests/cases/crivo_core_shapes.txt, the count and hash of the shapes on each layer, and tests/test_layout.py holds the drawn core to it and names a layer that differs. The fixture was written before the split, and the split drew the same shapes for the committed sizes and for three other size sets, a pair of 0.5 um long fingers, latch devices 2 um wide and a pair of two fingers. The fixture was then written again once the generator labelled the devices for the guard-ring check, and only the layer of those labels changed. It was written a third time when the thick-oxide marker was grown to reach 0.18 um past every diffusion and tap, and only the marker's layer changed.

## Floorplan of crivo_core

crivo_core stands in three rows, each group in its own guard ring, with a channel of met2 tracks below each row and one above the top row.

| Row, from the bottom | Groups | Ring |
|---|---|---|
| 1 | the input pair M1 and M2, ABBA with a dummy at each end | P+ tap tied to VSS |
| 2 | the latch nfets and the switches with the output inverters' nfets, the tails Mt1 and Mt2, and the clock and delay-line nfets | P+ tap tied to VSS, one a group |
| 3 | the latch and reset pfets with the equaliser and the output inverters' pfets, and the clock and delay-line pfets | N+ tap in the n-well tied to VDD, one a group |

The latch and the clock stand in columns, each nfet under the pfet that shares its drain, and the switches' source strips stand straight over drain strips of the pair on the same nets, so that each preamp drain rises in one column from the pair to the latch. The latch rows face each other across the channel between them, where the latch and the clock are wired. clk1 and clk2 are labelled on metal in the top cell, as are the ports, so that a bench can probe them under a layout fault.

![crivo_core](crivo_core.png)

The picture comes from char/layout_picture.py under KLayout's Python, the script of `make layout-picture`, run on the GDS that commit 18bcc66 draws, in the kit's layer colours with the thick-oxide marker and the implants hidden. The pair is the wide row at the bottom right.

One thick-oxide marker covers the whole cell. It is the bounding box of the other layers, grown wherever a diffusion or tap lies less than 0.18 um inside it (difftap.22), which on crivo_core is the pair's ring on the right, whose implant ends 0.125 um past its tap. tests/test_layout.py holds the drawn core to the 0.18 um and checks the growth with a tap 0.175 um and 0.185 um from the edge.

The cell's bounding box is 33.86 um x 19.52 um, 661 um2, on commit 18bcc66, against 10,000 um2 that the stretch row tile_area allows the tile.

## Capacitance of the switching nets

`make net-caps` (char/net_caps.py) reads each switching net's wiring from Magic's extraction in the last signoff run, summing every capacitor on any piece of the net, to ground and to other nets, and gives beside it the capacitance of the devices on the net at tt_27 from the sizer's model: gate capacitance averaged over a full swing, the drains' overlap, and the junctions of the drawn strips at half VDD of reverse bias. The outputs leave out their 20 fF load. The table comes from its run on the extraction of the signoff run on the design of commit 5c2f030, whose layout is that of 6ffb46b.

| Net | Wiring, extracted (fF) | Devices, tt_27 (fF) | Other side's wiring | Other side's devices |
|---|---|---|---|---|
| clk_bar | 2.21 | 1.79 |  |  |
| clk1 | 7.76 | 11.63 |  |  |
| clk2_bar | 2.61 | 3.11 |  |  |
| clk2 | 2.20 | 5.03 |  |  |
| pre_minus / pre_plus | 6.09 | 7.58 | 6.10 | 7.58 |
| latch_minus / latch_plus | 6.43 | 7.60 | 6.42 | 7.60 |
| tail | 9.02 | 75.19 |  |  |
| latch_tail | 3.26 | 3.09 |  |  |
| OUTP / OUTN | 1.22 | 0.95 | 1.22 | 0.95 |

The two sides of each pair of nets agree to 0.01 fF in their wiring, and their devices are alike by construction. The tail carries the pair's gates and its ten junctions, which is why its devices dwarf its wiring. doc/wiring.md compares our own wiring estimate from the drawing with Magic's, net by net.

## Guard rings

`make guard-rings` (crivo/guard_rings.py) checks that every drawn cell has the guard rings that design/guard_rings.toml asks of it, and `make test` runs it. It reads the GDS with KLayout, not the generator's own data, so it judges what is drawn. Each ring of the table has its cell, a name, the tap kind, substrate or well, its net, and the devices that it must enclose. crivo_core has six rings, the pair's, the latch nfets', the tails' and the clock nfets' on VSS, and the latch pfets' and the clock pfets' on VDD. The DAC's cells join the table when they are drawn.

A gate is poly over diffusion, and the generator labels each gate with its finger's name, M1_0 for example, on the kit's text layer 83/44, which Magic reads as a comment, so the labels change neither DRC nor LVS. A device is the set of gates that carry its name. For each ring the check asks the following.

- **Closed.** The ring is one rectangular loop of tap, the closed loop whose hole holds the most of its named gates.
- **Tap kind.** A substrate ring lies wholly under psdm and outside the n-well, a well ring under nsdm and inside it.
- **Contacts.** Along each side no stretch of tap is without a licon for more than one contact pitch, licon.1 plus licon.2, 0.34 um. The generator leaves 0.17 um between contacts and at most 0.24 um at the ends of a side.
- **Local interconnect.** li covers a band a contact wide along the loop's centre line from corner to corner.
- **Enclosure.** The diffusion of each named device lies inside the hole, at least 0.37 um from the tap of a substrate ring (difftap.15b) and 0.27 um from that of a well ring (difftap.3).
- **Net.** The ring's li reaches, through mcon, met1, via, met2 and via2, a label of its net and of no other net.

Each ring prints a pass or its reason, and any failure exits 1, as do a missing or unreadable GDS, a cell missing from it, a garbled table and a missing klayout module. The generator draws its rings in tap, licon and li, with met1 only on the pads where a ring is tied, so the check does not ask for met1 along the whole length. signoff/pending lists that as crivo:guard_ring_check:met1.

tests/test_rings.py holds a good ring, a gap in one side, a deleted ring, both wrong tap kinds, a substrate ring in the n-well, a ring tied to no net and one tied to another, a device left outside, a named device not drawn, a break in the li, the enclosure at 0.37 um and 0.365 um, a contact gap of 340 nm and 345 nm, the widest gap named at either end, a missing and a garbled GDS, a garbled ring entry and an unreadable table, and a missing klayout module. Each failure names its ring, except an unreadable table, which names the file. The committed core passes.

The planted fault guard_ring_deleted (tests/faults/guard_ring_deleted.patch) draws the pair's ring into a scratch cell that is thrown away. Its [[fault]] in signoff/comparator.toml runs `make guard-rings` on the faulted copy, which must print "ring pair (crivo_core): no tap ring encloses M1, M2, Md1, Md2".
