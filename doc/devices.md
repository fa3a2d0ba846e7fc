# The 5 V devices

Every transistor of Crivo is a thick-oxide sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5. This note describes the data that the sizer stands on: gm/ID lookup tables of both devices at the nine corners of the specification, and Pelgrom coefficients from our own Monte Carlo. Every figure below comes from our own ngspice 45 runs on the kit's combined model library ($PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice), and each names the commit whose run made it.

## Tables

`make tables` runs one ngspice process per device and corner, 18 in all, each on one thread with `.option klu`. Make runs them in parallel on `JOBS` processes. Each deck holds one instance per length on shared gate, drain and bulk nodes, and sweeps VGS and VDS with nested DC sweeps, once for each VSB. The deck is written to build/tables/ only when its text changes, so Make rebuilds a table only when its deck or grid has changed. The deck's first line carries a format number, which we raise when the stored quantities change.

Each instance is one reference finger, W = 5 um and nf = 1, with drain and source areas of 0.29 um times W and perimeters of 2 (W + 0.29) um. Every current, conductance and capacitance is stored per um of width, scaled from that finger.

| Axis | Points |
|---|---|
| L | 0.5, 0.75, 1, 1.5, 2, 4 and 8 um |
| VGS | 0 to 2.2 V in 20 mV steps, then 2.25 to 3.3 V in 50 mV steps |
| VDS | 0 to 50 mV in 3.125 mV steps, to 150 mV in 6.25 mV, to 300 mV in 12.5 mV, to 1.2 V in 25 mV, then to 3.3 V in 50 mV steps |
| VSB | 0 to 1.5 V in 75 mV steps |

For the pfet the table holds magnitudes, with the source at the top and every voltage taken from source to terminal. The stored quantities are in the table below. We add each overlap capacitance to the intrinsic one, and ngspice's intrinsic cgs and cgd carry the sign of a charge derivative, so the table stores their negatives.

| Name | Meaning |
|---|---|
| id | drain current |
| gm, gds, gmb | transconductance, output conductance, body transconductance |
| vth, vdsat | threshold and saturation voltage from the model |
| cgg | gate capacitance, intrinsic plus both overlaps |
| cgs, cgd | gate to source and gate to drain, intrinsic plus overlap |
| cdd | the drain's own capacitance: intrinsic, gate overlap and drain junction |

gm/ID, gm/gds and fT = gm / (2 pi cgg) follow from them. The gate-to-bulk overlap cgbo is zero in every bin of both models, so the decks do not ask for it.

### Interpolation

The reader, crivo/tables.py, interpolates linearly between the grid points around a bias. Currents, conductances and capacitances vary exponentially with VGS and VSB below threshold and about in proportion to L or 1/L, so these quantities interpolate in their logarithm along VGS, VSB and log L wherever all neighbours are positive. Along VDS, id, gm and gmb rise from zero in proportion to VDS and so stay linear. vth and vdsat are linear throughout.

A length, voltage or corner outside the grid raises an error that names the value and the range. The reader does not extrapolate.

### Queries

One operating point prints as `name = value` lines, with currents in uA/um, conductances in uS/um, capacitances in fF/um and fT in GHz.

    python -m crivo.tables query nfet_g5v0d10v5 --corner tt_27 --length 1 --vgs 1.2 --vds 1.65 --vsb 0

The sizer asks the reverse question. It gets the VGS and the current density that give a wanted gm/ID at a length and VDS, on the side of the curve where gm/ID falls from its peak. The peak is sought above 1e-9 A/um, since leakage raises gm/ID again far below threshold.

    python -m crivo.tables reverse nfet_g5v0d10v5 --corner tt_27 --length 1 --vds 1.65 --gm-id 12

At commit bde7cab these print id = 8.87 uA/um, gm/ID = 4.51 /V and fT = 2.46 GHz for the first, and VGS = 0.921 V at 1.157 uA/um for the second.

## Grid steps

We picked the steps from interpolation error, not the other way round. `python -m crivo.tables steps DEVICE` runs fine direct sweeps along one axis at a time at tt_27 (5 mV in VGS, 6.25 mV in VDS, 25 mV in VSB, at L of 0.5, 1 and 8 um). It then reports the largest error of interpolation on a grid two to ten times coarser, judged only in strong and moderate inversion. We take that region from 70 mV below the model's threshold up, which is where the EKV model puts an inversion coefficient of 0.1 for the slope factors below.

The largest errors at the chosen steps, from the run at 8625bcf, in percent:

| Axis and band | Step | nfet id | nfet gm | nfet gds | pfet id | pfet gm | pfet gds |
|---|---|---|---|---|---|---|---|
| VGS, 0 to 3.3 V | 20 mV | 0.43 | 0.66 | 0.62 | 0.46 | 0.69 | 0.94 |
| VDS, 50 to 150 mV | 12.5 mV | 0.44 | 0.45 | 0.47 | 0.52 | 0.58 | 1.09 |
| VDS, 150 to 300 mV | 12.5 mV | 0.07 | 0.09 | 0.24 | 0.08 | 0.12 | 0.56 |
| VDS, 0.3 to 1.2 V | 25 mV | 0.08 | 0.12 | 0.37 | 0.09 | 0.17 | 0.98 |
| VDS, 1.2 to 3.3 V | 50 mV | 0.03 | 0.06 | 0.28 | 0.03 | 0.10 | 0.87 |
| VSB, 0 to 1.8 V | 75 mV | 0.56 | 0.95 | 0.81 | 0.35 | 0.57 | 0.84 |

The table uses half the 12.5 mV step from 50 to 150 mV, and 3.125 mV below 50 mV, where the study's finest step of 6.25 mV is too coarse to judge. cgg stays within 0.25 % on every axis. The pfet's gds at the knee set the VDS steps.

The study judges one axis at a time, so we then checked the whole grid. `python -m crivo.tables accuracy DEVICE` sweeps ngspice directly at the centre of every cell of the bias grid, at every table length, and compares the table there. The centre of a cell is the furthest point from its corners. We leave out the first VDS cell, from 0 to 3.125 mV, where the current starts from zero. The largest errors at tt_27 in strong and moderate inversion, from the run at bde7cab, in percent:

| Device | id | gm | gds | gmb | cgg | cdd | gm/ID |
|---|---|---|---|---|---|---|---|
| nfet_g5v0d10v5 | 1.20 | 1.68 | 1.43 | 1.62 | 0.07 | 0.77 | 0.82 |
| pfet_g5v0d10v5 | 1.09 | 1.28 | 1.92 | 1.23 | 0.08 | 0.67 | 0.55 |

Every quantity stays within 2 %. The largest errors lie at small VDS in moderate inversion, and for the pfet's gds at the knee. We ran this check at tt_27 only.

### Lengths between the table's

The same command also sweeps lengths of 0.6, 1.25, 3 and 6 um on the bias grid. There the table is much worse than 2 %. At 0.6 um id is off by up to 31 % for the nfet and 16 % for the pfet, and gds by up to 40 % for the pfet. The model's bins meet at 0.6, 0.8, 1, 2, 4 and 8 um, and between table lengths the device does not follow a power of L. A designer who needs such a length runs ngspice on it, or adds it to the table. tests/test_tables.py holds this as a listed miss.

## The curves

The plots show gm/ID against current density and against intrinsic gain gm/gds at each length, at tt_27, VDS = 1.65 V and VSB = 0. `make plots` draws them from the tables with doc/devices_plots.py, which also writes the commit into each figure. Both were drawn from the tables of commit bde7cab.

![gm/ID of the nfet](devices_nfet.png)

![gm/ID of the pfet](devices_pfet.png)

A few things stand out.

- The nfet's gm/ID levels off at about 17.3 /V in weak inversion, with a slope factor n of 2.24 from the same sweep, and rises to a small peak of 18.4 /V near 0.1 uA/um before it falls. The pfet reaches 21.6 /V with n = 1.79.
- At L = 1 um, VGS 1.2 V and VDS 1.65 V, gm/gds is 307 for the nfet and 145 for the pfet.
- The pfet has less gain at 8 um than at 4 um. The accuracy run's direct sweeps agree with the table at both lengths, so this is the model's behaviour.
- Below about 1e-5 uA/um leakage raises the nfet's gm/ID again at long lengths. The plots stop at 1e-5 uA/um.

A few operating points over corners, at L = 1 um, VDS = 1.65 V and VSB = 0, from the tables of bde7cab:

| Device | Corner | vth (V) | id at VGS 1.2 V (uA/um) | VGS for gm/ID 10 (V) | id at gm/ID 10 (uA/um) | Weak-inversion gm/ID (1/V) |
|---|---|---|---|---|---|---|
| nfet | tt_27 | 0.808 | 8.87 | 0.963 | 1.84 | 17.3 |
| nfet | ss_m40 | 0.925 | 6.49 | 1.093 | 2.78 | 22.2 |
| nfet | ff_125 | 0.654 | 11.09 | 0.772 | 0.99 | 13.0 |
| pfet | tt_27 | 0.973 | 1.13 | 1.172 | 0.86 | 21.6 |
| pfet | ss_m40 | 1.157 | 0.14 | 1.342 | 1.11 | 27.8 |
| pfet | ff_125 | 0.726 | 3.33 | 0.932 | 0.57 | 16.4 |

## Checks of the tables

tests/test_tables.py holds these checks. Those marked ngspice run a second simulation.

- Against ngspice operating points (ngspice): at L = 1 um, VGS 1.2 V, VDS 1.65 V and VSB 0, which is on the grid, and at VGS 0.93 V, VDS 0.83 V and VSB 0.4 V, which is not, for each device. The off-grid bias must stay within 2 % in id, gm, gds, gmb, the capacitances, vth, gm/ID and fT. On the tables of bde7cab it came within 0.6 %.
- Weak inversion: gm/ID where the current density lies between 1e-11 and 1e-9 A/um must equal 1/(n UT) within 10 %, with n from the slope of log(ID) against VGS over the same points, and n must lie between 1 and 3. gm/ID must fall with VGS above its moderate-inversion peak. A gm off by a factor of 2 either way fails, as does a gm/ID that rises with VGS. Every built table passes at 0.5, 1 and 8 um.
- A law that the interpolation reproduces exactly (exponential in VGS and VSB, a power of L, linear in VDS) comes back at off-grid points.
- A missing table, a table with a NaN, a garbled table file, a garbled or truncated sweep output, a sweep on another grid, a request outside the grid, an unknown corner and the device name nokit each fail with a message that says what is wrong.

## Mismatch

`make pelgrom` runs crivo/pelgrom.py. For each device and gate area it builds one deck of 200 pairs, 400 instances on shared gate and drain nodes, each with its own 0 V source so that its current is read alone. The deck loads the tt_mm section of the model library, which switches on the mismatch draws, at 27 C. Every deck has its own seed through `.option seed`, so the runs repeat exactly. With `set rndseed` in the control block they do not, because the draws are made when the netlist is read.

- Bias: saturation at |VDS| = 3.3 V, with |VGS| swept from 0 to 2 V in 5 mV steps.
- Threshold: where the tangent to sqrt(ID) at its steepest point crosses zero. Current factor: beta = 2 (steepest slope of sqrt(ID))^2. On a square law these return its own threshold and beta.
- Pairs: delta Vth = Vth1 - Vth2, and delta beta / beta = (beta1 - beta2) / mean(beta1, beta2).
- Fit: sigma of the pair difference at each area with its chi-square interval, then weighted least squares of sigma on 1/sqrt(WL) through the origin. The interval is widened by the Birge ratio where that exceeds 1.

Results of the run at bde7cab, tt, 27 C, 200 pairs per area:

| Device | A_VT (mV um) | 95 % interval | A_beta (% um) | 95 % interval |
|---|---|---|---|---|
| nfet_g5v0d10v5 | 11.39 | 10.77 to 12.01 | 0.088 | 0.069 to 0.107 |
| pfet_g5v0d10v5 | 17.83 | 16.94 to 18.71 | 0.435 | 0.351 to 0.520 |

| Device | W x L (um) | Area (um2) | sigma(delta Vth) (mV) | 95 % interval (mV) |
|---|---|---|---|---|
| nfet | 0.42 x 0.5 | 0.21 | 25.76 | 23.46 to 28.57 |
| nfet | 1 x 1 | 1 | 11.92 | 10.85 to 13.22 |
| nfet | 2 x 2 | 4 | 5.26 | 4.79 to 5.84 |
| nfet | 4.5 x 4.5 | 20.25 | 2.52 | 2.29 to 2.79 |
| pfet | 0.42 x 0.5 | 0.21 | 41.56 | 37.85 to 46.09 |
| pfet | 1 x 1 | 1 | 17.36 | 15.81 to 19.25 |
| pfet | 2 x 2 | 4 | 8.74 | 7.96 to 9.70 |
| pfet | 4.5 x 4.5 | 20.25 | 3.87 | 3.52 to 4.29 |

The models draw their mismatch as a threshold shift alone. The beta we extract still moves a little, because the steepest slope of sqrt(ID) depends on how far above threshold it lies. Its spread is almost fully tied to delta Vth (correlation -0.97 to -1.00) and does not follow the area law (Birge ratio about 4). We report A_beta as measured. An offset budget should not add it to A_VT, since that would count the same spread twice.

The fit predicts a third geometry that it did not use, W = 2 um and L = 1 um, the size of one finger of the input pair. The same run measures that pair's own Monte Carlo.

| Device | Predicted sigma (mV) | Measured sigma (mV) | 95 % interval (mV) | Error |
|---|---|---|---|---|
| nfet | 8.06 | 7.98 | 7.27 to 8.85 | +0.9 % |
| pfet | 12.61 | 12.08 | 11.00 to 13.39 | +4.4 % |

Both stay within the 15 % that tests/test_pelgrom.py requires. Those tests also fit synthetic pairs of known A_VT, check that the known value lies in the interval and that swapping the order of the areas gives the same fit, and check the extraction against a square law by hand.

## Cost

The tables and the fit run in every CI job, since the tests read them. doc/ci_time.md records their cost.

## Not done

- The tables cover tt, ss and ff at the nine corners of the specification. sf and fs are not built.
- The accuracy check ran at tt_27 only.
- The Pelgrom fit runs at tt, 27 C only, at one bias in saturation.
- The tables hold one finger width. Narrow fingers, with their edge effects, are not tabulated.
