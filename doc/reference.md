# Reference

crivo_ref is the beta-multiplier current reference that makes IREF, 5 uA into the tile's IREF pin. It is sized and simulated in this release and is schematic-only. We lay it out and trim it in the next release, and no layout is drawn for it now.

## Design

The loop is a beta multiplier with a res_xhigh_po resistor under the source device.

| Device | Role | Size |
|---|---|---|
| Md | diode, gate_n | 4 x 10 um x 2 um |
| Ms | source device, gate_n, source on the resistor | 32 x 10 um x 2 um, the diode's finger repeated |
| XR | res_xhigh_po from the source to VSS | 0.69 um x 5.25 um |
| Mm, Mf | pfet mirror, Mm diode-connected at gate_p | 4 x 4 um x 4 um each |
| Mo | output, sources IREF | 4 x 4 um x 4 um |
| Mc | start-up capacitor, gate on the start-up node, body at VDD | 5 um x 5 um |
| Mi | start-up injector, pulls gate_p down | 1 um x 1 um |
| Mn | start-up sense, gate on gate_n | 1 um x 1 um |

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | the only substrate tie |
| IREF | output | 5 uA sourced from VDD into the bias cell's self-cascode replica, which sits at 0.92 to 1.15 V |

The sizes are the sizer's, in design/crivo_ref.toml.

## Normal operation

- The mirror forces equal currents in the diode and the source branch. The source device is eight times the diode, so the two gate-source voltages differ by the drop on the resistor, and that sets the current.
- The devices sit in moderate to weak inversion, so the current hardly moves with the ss and ff corners. It follows the loop's drop, which grows with temperature.
- Mo copies the mirror's current into IREF. The reference draws three such currents from VDD, about 15 uA at tt_27.
- Once the loop conducts, Mn holds the start-up node at VSS, Mi is off and Mc carries no DC current. The start-up branch then carries leakage only.

## Sizing

crivo.reference sizes the cell from the [reference] and [search.reference] sections of design/crivo_sizer.toml and the gm/ID tables. It writes build/sizer/crivo_ref.toml, whose committed copy is design/crivo_ref.toml, and its predictions to build/sizer/crivo_ref.json. `make size` runs it.

- For each source ratio (2, 4 and 8) and diode finger width (2.5, 5 and 10 um) it finds the resistance that gives 5 uA of IREF at tt_27 with IREF at 1.0 V, and rounds the resistor's length to 0.05 um.
- It solves the loop at every corner from the tables, with the source device's body effect and the mirror devices' drain levels, and takes IREF from the output device at its own drain level.
- It keeps the candidate with the least spread of IREF over the nine corners, the smaller gate area on a tie. Ratio 8 with 10 um fingers won with a spread of 1.71.
- The change per volt is the difference of IREF at 3.0 and 3.6 V over 0.6 V, as a share of IREF at 3.3 V.

The resistor is characterised from the kit's model. It has a body of 2 kOhm a square on the effective length and width, and two heads of 188.2 ohm um over the width plus 1.41 um. ngspice 45 applies the heads' temperature coefficients but not the body's, because the body's value is an expression of its own voltage. Against ngspice at tt, 0.1 V across 0.69 um x 5.25 um and 1.41 um x 20 um, the characterisation agreed within 0.2 % at -40, 27 and 125 C, and the simulated resistance moved by under 0.2 % over that range. With the body's coefficients of the model file (-2.47e-3 and 2.7e-6 per K about 25 C) the sizer predicts 3.31 to 8.64 uA over the corners, against 3.88 to 6.65 uA as simulated. The silicon figure may well be nearer the first.

## Start-up

The zero-current state is a second solution of the loop, and the start-up branch must move the loop out of it.

We chose a capacitively coupled start-up. Mc lifts the start-up node with the supply ramp, Mi then pulls gate_p down and the mirror conducts. Mn empties the node once gate_n rises. A diode stack from gate_p to gate_n, the usual alternative, would by our estimate have to stay off with about 1.6 V across it at 3.6 V and the fast hot corner, and conduct with about 3 V across it at the slow cold corner. We judged that out of reach for thick-oxide thresholds and did not simulate it. An inverter on gate_n draws current at its input level. We ran ramps of 1 us and 1 ms only. A much slower ramp lets Mn's leakage empty the node, and a supply that sits high while the loop stops is not restarted.

Left free, the loop without its start-up branch started in our runs too, because gate_p lags the ramp behind the source device's drain junctions and the mirror turns on. The bench therefore holds the loop in its zero-current state through the ramp, with bench switches from gate_p to VDD and from gate_n to VSS, and releases it 1 ns after the ramp. It then reads IREF 20 us after the ramp. The start-up row's figure is 1 when that IREF is within 2 % of the operating point found by the DC solution, and 0 otherwise. Trapezoidal integration left the loop ringing about its operating point by 12 to 19 % after 200 us at the corners we tried, so the transient uses Gear.

## Results

Run: `signoff sim signoff/comparator.toml reference reference_startup --schematic -j 2 --out build/signoff/reference` on the tree of commit 5df0751, and `python -m crivo.reference` on the same tree. IREF flows into crivo_bias. The supply current includes IREF. The start-up time runs from the release to the last time IREF is 10 % from its operating point, with a 1 us ramp.

| Corner | IREF sizer (uA) | IREF bench (uA) | Supply sizer (uA) | Supply bench (uA) | Per volt sizer (%/V) | Per volt bench (%/V) | Start-up (us) | IREF sizer with body coefficients (uA) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 4.99 | 4.96 | 14.9 | 14.8 | 3.10 | 3.05 | 0.11 | 5.01 |
| tt_m40 | 3.89 | 3.86 | 11.6 | 11.5 | 3.53 | 3.56 | 0.11 | 3.32 |
| tt_125 | 6.64 | 6.62 | 19.8 | 19.8 | 2.70 | 2.67 | 0.12 | 8.64 |
| ss_m40 | 3.88 | 3.85 | 11.6 | 11.5 | 3.51 | 3.55 | 0.14 | 3.31 |
| ss_27 | 4.98 | 4.95 | 14.9 | 14.8 | 3.06 | 3.06 | 0.13 | 5.01 |
| ss_125 | 6.64 | 6.60 | 19.8 | 19.7 | 2.69 | 2.68 | 0.14 | 8.63 |
| ff_m40 | 3.90 | 3.87 | 11.6 | 11.5 | 3.58 | 3.57 | 0.10 | 3.32 |
| ff_27 | 5.00 | 4.97 | 14.9 | 14.8 | 3.04 | 3.06 | 0.11 | 5.02 |
| ff_125 | 6.65 | 6.63 | 19.8 | 19.8 | 2.66 | 2.69 | 0.12 | 8.64 |

The sizer reads within 1 % of the bench at every corner, and tests/test_reference.py holds it within 5 %. The stretch row reference_current misses at the three 125 C corners, where IREF is 6.60 to 6.63 uA against 6.25 uA. Its spread of 1.71 over temperature is past the 1.67 that 5 uA within 25 % allows, whatever the centre, so the trim of the next release, made at one temperature, cannot meet the row alone. A resistor that rises with temperature in series with the loop's, or a loop with less spread, would be needed, and we did not try either.

The start-up row on the same run:

| Corner | Ramp | End IREF (uA) | Started | Start-up (us) |
|---|---|---|---|---|
| ss_m40 | 1 us | 3.85 | 1 | 0.14 |
| ss_m40 | 1 ms | 3.85 | 1 | 0.14 |
| ff_125 | 1 us | 6.63 | 1 | 0.12 |
| ff_125 | 1 ms | 6.63 | 1 | 0.16 |

With the planted fault no_reference_startup, on a copy of the same tree, all four runs ended at 0.00001 to 0.00002 uA and read 0, so the row fails.

Once the loop runs, the start-up branch is off. An operating point of the reference into crivo_bias, in a deck of ours kept outside the project, on the netlist of commit 44b6d3a, read the start-up node at 0 V and the injector's drain current at 0.25 pA at tt_27 and 65 pA at ff_125, against IREF of 4.96 and 6.63 uA. The sense device and the capacitor carried no current.
