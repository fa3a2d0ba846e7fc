# Supply energy by block

The energy row holds the supply energy of one clock period, measured on the decision bench. The sizer's former model of it, predict_energy, charged each switching net's capacitance once a period and summed the charge by block. It read 0.57 to 0.71 of the runs below. The sizer now calls the model of this note instead, and predict_energy is gone. This note splits the supply charge of crivo_core by block in a transient of the decision bench, names the charge that the model misses, and describes crivo/energy.py, a model by block that counts it. Every run here is on the design of commit f1a83e0.

## The split

char/energy_split.py (`make energy-split`) takes a netlist of crivo_core and gives each block its own path from VDD.

- Every VDD terminal of a block's devices, source and well, goes through a 0 V source of that block. A capacitor of the extraction between VDD and another net goes through a source of its own, named wiring.
- The switches M3 and M4 get a 0 V source on their latch-node terminal, and the equaliser one on its pre_minus terminal.
- A device is told by its gate and channel nets, not by its name, so the extracted netlist, whose devices are X0, X1 and so on with drain and source in either order, splits like the schematic. A device on VDD that belongs to no block, or a resistor from VDD to another net, fails the split.

| Block | Devices |
|---|---|
| clock buffer | Mck1, Mck2 |
| delay line | Mdl1, Mdl2 |
| reset | M9, M10 |
| pull-ups | M5, M6 |
| outputs | Mop, Mon |
| equaliser | Meq's well |
| wiring | extracted capacitors to VDD |

The deck is the decision bench's own circuit from benches/decision.sp, with its clock, inputs and loads, at the energy row's vid of 1 mV. The corner's temperature, VDD, fclk, cload and Vcm come from the specification, and the models from the corner's section of the kit's library. The deck integrates each source over period 1, the bench's first comparison, and splits it where clk1 crosses VDD/2 into a reset and an evaluation phase. It also reads the levels of the drains, the tail and the latch tail at clk1, and of the latch nodes at clk2.

Two checks hold the split. The blocks must add up to the supply within 0.1 %, and the deck's supply must agree within 1 % with the decision bench that `signoff sim` runs on the same netlist, corner and Vcm. Both held in every run below, the sum within 0.0002 % and the bench within 0.03 %.

The script also measures three parts of the blocks.

- **Crowbar.** Each inverter's crowbar is the lesser of its pfet's and its nfet's channel current at each moment, integrated over the period. ngspice keeps the channel current of a device of the kit as a magnitude, so the pfet's counts while the output lies below VDD and the nfet's while it lies above ground. We first tried 0 V sources on the inverters' drains. Their currents carry the devices' own gate-drain and channel charge as well, and on Mck2 they read about ten times the crowbar that the channel currents give.
- **The preamp's share of the reset charge.** The charge through M3 and M4 in the reset phase is what the latch nodes pass on to the drains, the tail and the pair.
- **Reset crowbar.** Mt2's channel charge in the reset phase is what the reset pfets pass to ground through M7 or M8 while clk2 is still high.

The outputs' supply less their measured crowbar lies within 4 % of the model's charge of their load and drains in every run below, 0.252 against 0.251 pJ at tt_27 on the schematic. A crowbar figure off by a factor of two would show there.

## Where the missing charge goes

On the schematic at tt_27 and Vcm 1.65 V the run drew 1.286 pJ, and predict_energy on the same capacitances read 0.785 pJ. Against the run's split, by predict_energy's own parts:

| Part | predict_energy (pJ) | Run (pJ) | Run's blocks |
|---|---|---|---|
| clock | 0.243 | 0.371 | clock buffer and delay line |
| preamp | 0.197 | 0.388 | the switches' charge in reset |
| latch | 0.118 | 0.236 | reset and pull-ups less the preamp's share |
| output | 0.227 | 0.292 | outputs |
| total | 0.785 | 1.286 | |

The equaliser's well and the extracted capacitors to VDD drew less than 0.001 pJ in every run. Charge that a net's driver puts on a capacitor to VDD returns through that capacitor when the net falls.

We followed the missing charge with decks of our own kept outside the repository, on the schematic at tt_27, with 0 V sources on the gates and drains of single devices and ngspice's charge of each terminal. Five things make it up.

- **Gate-drain charge.** node_caps takes every gate and drain at a capacitance read with VDD/2 on the drain. A device whose gate and drain swing apart ends in triode, where cgd is about half the channel's capacitance. The gate of Mdl1n took 19.3 fC as clk1 rose, against 14.3 fC of gate capacitance times VDD. Its drain held 8.4 fC of channel charge before clk1 fell, and took 6.9 fC from clk2_bar as the device turned off. This is the largest share, 0.19 to 0.21 pJ in the model. It also slows the delay line. The model's own clock chain, which counts it, gives a t12 of 0.97 to 1.45 of the runs', where the sizer's reads 0.33 to 0.49.
- **The pair's channel.** Evaluation leaves the drains and the tail empty with the gates at Vcm, so the pair sits in triode with its whole channel, and reset takes that channel away. One finger's drain and source charge rose 10.1 fC over reset at Vcm 1.65 V, 6.9 fC coupled from the gate and 3.2 fC from the bulk. node_caps counts the pair's saturated cgs at the tail, which gives 5.6 fC. The model's term is 0.12 to 0.14 pJ at Vcm 1.65 V and 0.34 to 0.38 pJ at 3.0 V.
- **Crowbar in the latch.** clk2 falls about 180 ps after clk1, and meanwhile the reset pfet of the emptied node drives M8 and Mt2, 0.020 to 0.043 pJ. After clk2 the emptied node's pull-up feeds M7 and the other node's latch nfet takes current from its pull-up. Before clk2 the pull-ups feed the emptying drains through the switches once the latch nodes fall below a pfet threshold.
- **Crowbar in the inverters.** The clock buffer's is under 0.002 pJ. The delay line's, 0.013 to 0.060 pJ, is Mdl2's while clk2_bar falls slowly through the weak Mdl1n. The outputs', 0.040 to 0.223 pJ, comes from the dip of the node that stays high, the fall of the emptied node and its rise in reset. It grows with Vcm and at ff_125.
- **Levels.** The drains and the latch tail stand higher at the end of reset than predict_energy's threshold below VDD, and the latch nodes stand at 1.7 to 2.0 V at clk2 against the 2.7 to 2.9 V of sizer.discharge at Vcm 1.65 V, which sizes the pull-ups' share.

## The model

crivo/energy.py holds the model. `block_energy(corner, sizes, caps, levels, t12)` returns the energy of each block in J and the total, and `block_terms` returns each term's charge. It takes the capacitances as node_caps gives them, reads only the latch level of `levels`, and reads every device quantity from the corner's tables. An optional `vcm` stands in for the corner's own. Each energy is VDD times the charge.

| Block | Term | Charge |
|---|---|---|
| clock buffer | nets | (C_clk_bar + C_clk1) VDD |
| | gate-drain | sum over the gates of Mck2 on clk_bar and of Mdl1, Mt1, M9 and M10 on clk1 of the integral of cgd(VGS = VDD, v) dv from 0 to the drain's swing |
| | drain channel | sum over the devices of Mck1 and Mck2 of the integral of cgd(v, VDS = 0) dv from 0 to VDD |
| | crowbar | the integral of the lesser device current over each stage's transition, at both clock edges |
| delay line | nets, gate-drain, drain channel, crowbar | as the clock buffer, for clk2_bar and clk2, Mdl1 and Mdl2, and Mt2 on clk2 |
| reset | latch node | C_latch VDD, the emptied node from ground |
| | drains | 2 C_pre V_pre |
| | tail | C_tail V_tail |
| | pair channel | 2 (integral of (cgs + cgd)(1 + gmb/gm) at VDS = 0 along the tail from 0 to V_tail, less cgs V_tail) |
| | latch tail | C_latch_tail V_latch_tail |
| | gate-drain | the output inverter's gates as the emptied node rises |
| | reset crowbar | the current of M8 and Mt2 in series where the reset pfet meets them and the switch, times the lag of clk2's fall behind clk1's |
| pull-ups | latch node | C_latch (VDD − V_latch), the other node's return |
| | gate-drain | M7 and the emptied side's switch, gates on the returning node |
| | feed | 2 times the integral of a pull-up's current over t12, both nodes falling from VDD to V_latch |
| | regeneration | the integral of the emptied node's pull-up and the other node's latch nfet over the emptied node's fall |
| outputs | nets | C_out VDD |
| | drain channel | one inverter's devices |
| | crowbar | one inverter as the emptied node falls, the other as its node dips and returns, and the first again as the emptied node rises in reset |

The reset levels come from the followers that lift each node, the switch for the drains, the pair at Vcm for the tail and both latch nfets for the latch tail. A node stands where its follower's gm + gmb has fallen to the node's capacitance over the reset phase, half a clock period, since the follower creeps on below threshold.

The crowbar of a stage comes from a transition stepped in time with the tables' currents. The input is a linear ramp, and the output starts at its rail and charges the net's capacitance plus its gate-drain charge over VDD. The clock's edge is the bench's 100 ps, and each later stage's ramp is the previous stage's 20 to 80 % time over 0.6. The same chain gives the lag of clk2's fall and a t12 of its own. The output inverters' inputs are piecewise linear. Both latch nodes fall from VDD to V_latch over t12, then the emptied node falls to ground in the time that M7 and Mt2 in series take, while the other stays and then returns through its pull-up.

Every voltage looked up in the tables is rounded to a grid of VDD/200, so that the corner's cache of looked-up points stays bounded over a search. One call takes 0.02 to 0.3 s of CPU a corner, depending on how many of its points are cached.

## The model against the split

The runs are char/energy_split.py on the schematic of commit f1a83e0, rendered by that commit's crivo.netlist from design/crivo_core.toml, and on its extraction. We drew the layout with that commit's generator and extracted it with `signoff extract` under a copy of signoff/comparator.toml whose crivo_core cell points at these two files.

    git archive f1a83e0 crivo | tar -x -C build/energy_split/tree
    cd build/energy_split/tree
    python3 -m crivo.netlist crivo_core --sizes ../../../design/crivo_core.toml --output ../f1a83e0/schematic.spice
    python3 -m crivo.layout crivo_core --netlist ../f1a83e0/schematic.spice --output ../f1a83e0/crivo_core.gds
    cd ../../..
    signoff extract build/energy_split/f1a83e0/comparator.toml crivo_core -j 1 --out build/energy_split/f1a83e0/extract --to build/energy_split/f1a83e0
    python3 char/energy_split.py --schematic build/energy_split/f1a83e0/schematic.spice --extracted build/energy_split/f1a83e0/crivo_core.spice --jobs 2 --work build/energy_split/f1a83e0_run

The script prints a table like those below for each case and writes build/energy_split/f1a83e0_run/energy_split.json. `make energy-split` runs it on a schematic rendered from the working tree and on the last signoff run's extraction.

The model's side of these runs used crivo/sizer.py as it stood in the working tree beside this change, not yet committed, whose node_caps takes each net's wiring and drain junctions from a drawing. The script gives it the netlist's own capacitors and ad, pd, as and ps, so the schematic's capacitances hold no junction and no wiring.

Each cell gives the run, the model as the sizer calls it, with its own t12 and latch level, and the model at the run's t12 and latch level, in pJ.

Schematic:

| Block | tt_27, 1.65 V | tt_27, 3.0 V | ff_125, 1.65 V | ff_125, 3.0 V |
|---|---|---|---|---|
| clock buffer | 0.259 / 0.264 / 0.265 | 0.260 / 0.270 / 0.270 | 0.272 / 0.275 / 0.276 | 0.273 / 0.281 / 0.280 |
| delay line | 0.112 / 0.140 / 0.140 | 0.112 / 0.140 / 0.140 | 0.138 / 0.171 / 0.171 | 0.138 / 0.171 / 0.171 |
| reset | 0.513 / 0.505 / 0.505 | 0.893 / 0.949 / 0.949 | 0.568 / 0.572 / 0.572 | 0.950 / 1.038 / 1.038 |
| pull-ups | 0.110 / 0.064 / 0.093 | 0.096 / 0.077 / 0.078 | 0.143 / 0.069 / 0.112 | 0.130 / 0.098 / 0.094 |
| outputs | 0.292 / 0.258 / 0.286 | 0.322 / 0.280 / 0.280 | 0.344 / 0.268 / 0.315 | 0.394 / 0.316 / 0.313 |
| total | 1.286 / 1.232 / 1.290 | 1.683 / 1.716 / 1.718 | 1.465 / 1.354 / 1.446 | 1.886 / 1.903 / 1.896 |
| former predict_energy | 0.785 | 1.081 | 0.838 | 1.128 |

Extracted:

| Block | tt_27, 1.65 V | tt_27, 3.0 V | ff_125, 1.65 V | ff_125, 3.0 V |
|---|---|---|---|---|
| clock buffer | 0.428 / 0.409 / 0.411 | 0.430 / 0.415 / 0.415 | 0.440 / 0.419 / 0.421 | 0.442 / 0.425 / 0.425 |
| delay line | 0.212 / 0.216 / 0.216 | 0.212 / 0.216 / 0.216 | 0.248 / 0.257 / 0.257 | 0.248 / 0.257 / 0.257 |
| reset | 0.747 / 0.804 / 0.804 | 1.168 / 1.304 / 1.304 | 0.801 / 0.886 / 0.886 | 1.223 / 1.407 / 1.407 |
| pull-ups | 0.186 / 0.108 / 0.172 | 0.163 / 0.150 / 0.163 | 0.236 / 0.116 / 0.210 | 0.212 / 0.205 / 0.199 |
| outputs | 0.372 / 0.294 / 0.358 | 0.409 / 0.346 / 0.359 | 0.456 / 0.309 / 0.415 | 0.514 / 0.425 / 0.420 |
| total | 1.944 / 1.830 / 1.961 | 2.382 / 2.431 / 2.457 | 2.182 / 1.987 / 2.189 | 2.639 / 2.719 / 2.708 |
| former predict_energy | 1.310 | 1.699 | 1.372 | 1.751 |

The measured parts against the model's, at the run's t12 and latch level:

| Part, run / model (pJ) | tt_27, 1.65 V | tt_27, 3.0 V | ff_125, 1.65 V | ff_125, 3.0 V |
|---|---|---|---|---|
| delay line crowbar, schematic | 0.013 / 0.018 | 0.013 / 0.018 | 0.030 / 0.042 | 0.030 / 0.042 |
| delay line crowbar, extracted | 0.027 / 0.027 | 0.027 / 0.027 | 0.060 / 0.064 | 0.060 / 0.064 |
| output crowbar, schematic | 0.040 / 0.035 | 0.071 / 0.029 | 0.083 / 0.062 | 0.134 / 0.059 |
| output crowbar, extracted | 0.088 / 0.079 | 0.127 / 0.080 | 0.163 / 0.135 | 0.223 / 0.140 |
| preamp's share of reset, schematic | 0.388 / 0.356 | 0.765 / 0.799 | 0.442 / 0.417 | 0.818 / 0.883 |
| preamp's share of reset, extracted | 0.519 / 0.528 | 0.939 / 1.028 | 0.576 / 0.604 | 0.991 / 1.125 |
| reset crowbar, schematic | 0.021 / 0.027 | 0.020 / 0.027 | 0.024 / 0.029 | 0.023 / 0.029 |
| reset crowbar, extracted | 0.043 / 0.042 | 0.041 / 0.042 | 0.043 / 0.043 | 0.041 / 0.044 |

| t12 (ns), run / sizer / model's chain | tt_27, 1.65 V | tt_27, 3.0 V | ff_125, 1.65 V | ff_125, 3.0 V |
|---|---|---|---|---|
| schematic | 0.636 / 0.211 / 0.779 | 0.632 / 0.211 / 0.781 | 0.740 / 0.292 / 1.059 | 0.734 / 0.292 / 1.061 |
| extracted | 1.237 / 0.509 / 1.199 | 1.236 / 0.509 / 1.201 | 1.425 / 0.699 / 1.599 | 1.421 / 0.699 / 1.603 |

The model as the sizer calls it reads 0.91 to 1.03 of the runs' totals, and 0.99 to 1.03 at the runs' t12 and latch level. The former predict_energy read 0.57 to 0.71.

- The clock buffer lies within 5 % everywhere.
- The delay line reads 25 % high on the schematic and 2 to 4 % high on the extracted core. On the schematic the drain channel of Mdl1n is 9.2 fC in the model against the 6.9 fC of our own deck, and clk2_bar, lifted to 3.8 V by clk1's rise, returns charge to VDD through Mdl1p, which the model leaves out.
- Reset reads within 2 % at Vcm 1.65 V on the schematic and 6 to 15 % high elsewhere, most at Vcm 3.0 V on the extracted core. The tail's level reads 0.06 to 0.12 V high at 3.0 V, and the pair's channel reads 7 % high there, 24.6 fC a finger against 23.0 fC in our own deck at tt_27.
- The pull-ups and the outputs read low when the model takes the sizer's t12 and latch level, 0.48 to 0.97 and 0.68 to 0.88, because sizer.discharge then leaves the latch nodes at 2.7 to 2.9 V at Vcm 1.65 V, where neither the pull-ups nor the output inverters conduct much. At the runs' t12 and latch level they read 0.72 to 1.00 and 0.79 to 0.98. The output crowbar at Vcm 3.0 V reads 0.4 to 0.6 of the run's.

## Not done

- The runs above are on the design of commit f1a83e0, before the sizer called block_energy. doc/sizer.md (Energy by block before and after) holds the same split on the design that the sizer chose with it.
- The split ran at tt_27 and ff_125 only.
- The model leaves out the charge that Mt1 takes in the reset phase, as clk1 falls and again as it rises, about 6 fC at tt_27 in our own deck, the charge that overshooting nets return to VDD, the channels of the latch devices other than M7 and the switches, and the equaliser's channel, which the split measures at under 0.012 pJ.
- The t12 of the model's clock chain is reported, not used. The delay model and sizer.discharge keep the sizer's t12, and the energy model takes whatever t12 and latch level it is given (doc/sizer.md, Delay and t12).

## Tests

tests/test_energy.py checks each new term against a hand calculation on a corner of simple device laws. These are the gate-drain and drain channel charges, the pair's channel with and without its depletion share, the followers' reset level, a transition's crossings and its crowbar, the latch's fall time, the reset crowbar, the pull-ups' feed and the regeneration crowbar. A transition that does not settle within its step limit and a clock stage whose output never crosses 80 % fail. It holds the blocks to the sum of their terms and the total to the sum of the blocks, and the node terms of the clock nets, the latch nodes and the output to a hand calculation. For the split it checks that every VDD terminal of the schematic gets its block's source, that an extracted device is told by its nets in either order, and that a device on VDD of no block, a resistor to VDD, a missing reset pfet, a missing subcircuit or a garbled capacitor fails. A missing block or time, a line without its phase or its equals sign, an unknown name, a value that is no number and a repeated line fail the reading of the deck's output. Blocks 0.99 of the tolerance from the supply pass and 1.01 of it fail on either side, as do the bench check just past 1 % in both orders and a bench log without its two energy lines. One test runs the split deck on the schematic at tt_27 in ngspice.
