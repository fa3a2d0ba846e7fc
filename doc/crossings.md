# Crossing runs

The specification names nine corners, tt, ss and ff at -40, 27 and 125 C, all at Vcm 1.65 V and IREF 5 uA. The ranges it allows reach further. The converter moves Vcm from 1.4 to 3.0 V, the process may be skewed (sf and fs), the untrimmed reference may give IREF 25 % off, and the reference's resistor has corners of its own. We ran each block's short benches once at these crossings, outside CI, to find where a block stops working or misses a row.

## How we ran them

signoff/crossings.toml includes our configuration and adds the corners below. `make crossings` runs the crossing lines of this note. The runs of the decision benches at Vcm 1.4, 2.2 and 3.0 V at the specification's nine corners found that energy grows with Vcm, and the rows energy_over_vcm, delay_over_vcm and tile_energy of our configuration now make those runs in every CI run, so `make crossings` leaves them out. No row is judged by these runs, and `signoff sim` prints each bench's figures at the corners named on its line.

| Corner | Process | Temperature | Vcm | Resistor and capacitor |
|---|---|---|---|---|
| sf_m40, sf_27, sf_125 | sf | -40, 27, 125 C | 1.65 V | typical |
| fs_m40, fs_27, fs_125 | fs | -40, 27, 125 C | 1.65 V | typical |
| ss_m40_vcm_1p4 | ss | -40 C | 1.4 V | typical |
| ff_125_vcm_3p0 | ff | 125 C | 3.0 V | typical |
| ss_m40_res_high, ss_m40_res_low | ss | -40 C | 1.65 V | high, low |
| ff_125_res_high, ff_125_res_low | ff | 125 C | 1.65 V | high, low |

Each bench where a row sets Vcm (static, losing, recovery, tile_static) also runs at its row's four Vcm values. The IREF crossings run at the specification's nine corners with `--at iref=3.75e-6,6.25e-6`, and the Vcm crossings of the decision benches with `--at vcm=...`.

| Block | Benches | Netlist | Runs on the tree of |
|---|---|---|---|
| crivo_core | decision, static, losing, recovery | extracted | 30e5da9 |
| crivo_tile | tile_decision, tile_static, trim, trim_transfer | schematic | 30e5da9 |
| crivo_dac and crivo_bias | dac_headroom | schematic | 30e5da9 |
| crivo_ref | reference, reference_startup | schematic | 45e8771 |

For the transfer check we linked each IREF's three corner folders of the trim transfer run into a folder of their own and ran `python -m crivo.transfer` on it by hand. It took its offset sigma from the report of the CI run of commit 1141c3d, whose core is the same.

## Results

Nothing stopped working. No block missed a row of the specification or of our configuration at any crossing, except the reference's stretch row, which misses at its own corners too. Three results are close to a limit or miss one of our own checks, and they stand in signoff/pending.

### Comparator core

The extracted core at the skewed corners and at the ends of Vcm.

| Corner | Delay (ns) | Energy (pJ) | Static current (nA) | Losing output peak (V) | Recovery |
|---|---|---|---|---|---|
| sf_m40 | 0.52 | 1.86 | 0.04 | 0.10 | both right |
| sf_27 | 0.58 | 1.98 | 0.24 | 0.12 | both right |
| sf_125 | 0.67 | 2.16 | 12.4 | 0.15 | both right |
| fs_m40 | 0.60 | 1.81 | 2.57 | 0.10 | both right |
| fs_27 | 0.67 | 1.91 | 1.12 | 0.12 | both right |
| fs_125 | 0.79 | 2.09 | 4.48 | 0.17 | both right |
| ss_m40_vcm_1p4 | 0.77 | 1.69 | 0.22 | 0.08 | both right |
| ff_125_vcm_3p0 | 0.60 | 2.76 | 6.03 | 0.18 | both right |

Each figure is the worst of the bench's runs at that corner, over both input signs and, for the static current, the losing output and recovery, over the four Vcm values. The limits are 4 ns, 3 pJ, 100 nA and 1.65 V.

The energy grows with Vcm. The decision bench on the extracted core at the specification's corners reads the following worst energies, with those at 1.65 V from the signoff run of CI at 1141c3d.

| Corner | 1.4 V | 1.65 V | 2.2 V | 3.0 V | Delay at 1.4 V (ns) |
|---|---|---|---|---|---|
| tt_27 | 1.83 | 1.94 | 2.17 | 2.47 | 0.77 |
| tt_m40 | 1.74 | 1.83 | 2.06 | 2.36 | 0.71 |
| tt_125 | 2.00 | 2.12 | 2.37 | 2.69 | 0.88 |
| ss_m40 | 1.69 | 1.78 | 2.00 | 2.29 | 0.77 |
| ss_27 | 1.78 | 1.89 | 2.11 | 2.41 | 0.85 |
| ss_125 | 1.94 | 2.06 | 2.30 | 2.62 | 0.95 |
| ff_m40 | 1.80 | 1.89 | 2.12 | 2.43 | 0.65 |
| ff_27 | 1.89 | 2.00 | 2.23 | 2.54 | 0.71 |
| ff_125 | 2.06 | 2.19 | 2.44 | 2.76 | 0.81 |

Energies are in pJ. The delay is longest at 1.4 V, where the pair has the least overdrive, and it stays under 1 ns. From 1.65 to 3.0 V the extracted core draws 0.53 to 0.57 pJ more. On the schematic at ff_125 the core drew 1.44 pJ at 1.65 V and 1.90 pJ at 3.0 V.

### Tile

On the tile's schematic, TRIM at zero and at full scale of each sign.

| Crossing | Worst energy (pJ) | Where | Worst static current (nA) | Where |
|---|---|---|---|---|
| skewed corners and Vcm ends | 2.43 | ff_125_vcm_3p0, TRIM -15 | 22.1 | sf_125, TRIM 15, Vcm 1.4 V |
| Vcm 1.4 and 3.0 V at the nine corners | 2.43 | ff_125, Vcm 3.0 V, TRIM -15 | not run | |
| IREF 3.75 uA | 1.86 | ff_125, TRIM -15 | 17.9 | ff_125, TRIM -15, Vcm 1.4 V |
| IREF 6.25 uA | 2.07 | ff_125, TRIM -15 | under 17.9 | |

The tile at Vcm 3.0 V reads 2.43 pJ against 1.96 pJ at 1.65 V. Its schematic adds 0.53 pJ to the core's schematic at ff_125 and Vcm 3.0 V. Added to the extracted core's 2.76 pJ, that gives an estimate of about 3.3 pJ for the extracted tile, before the DAC's own wiring. The energy row is held at Vcm 1.65 V, where the same estimate is about 2.7 pJ. But the converter draws that energy over the whole Vcm range, so we hold energy at every Vcm with rows of our own and list the estimate under finding 11 of the plan review.

The tile's static readings at IREF 3.75 and 6.25 uA fell down to -0.73 nA 5 ns after clk2, as at the nominal IREF (the tile_static bench lists idd_na as printed).

### Trim DAC and bias

| Crossing | Worst headroom (V) | Where | Unit current (uA) |
|---|---|---|---|
| skewed corners and Vcm ends | 0.772 | fs_m40 | 0.152 to 0.157 |
| IREF 3.75 uA | 0.464 | ss_m40 | 0.115 to 0.117 |
| IREF 6.25 uA | 0.418 | ss_m40 | 0.191 to 0.194 |

The dac_headroom row's limit is 0.8 V. At fs_m40 a unit keeps 95 % of its current only down to 0.77 V, against 0.44 V at ss_m40, the worst of the specification's corners. At fs_27 it is 0.66 V and at fs_125 0.55 V. The sizer does not look at skewed corners, so its margin of 0.36 V at ss_m40 shrinks to 0.03 V at fs_m40. It meets the row.

The trimmed_offset row ran the trim bench on its 40 samples at tt_27 with IREF off. The transfer curve at tt_27, ss_m40 and ff_m40 came from the trim transfer bench, and our transfer check judged it.

| IREF | Samples that pass | LSB at tt_27 (mV) | Reach at tt_27 (mV) | Reach at ss_m40 | Reach at ff_m40 | Transfer check |
|---|---|---|---|---|---|---|
| 3.75 uA | 40 of 40 | 0.741 | 10.90 | 9.65 | 8.95 | fails, LSB and reach at tt_27 |
| 5 uA (doc/trim.md) | 40 of 40 | 1.092 | 16.30 | 14.15 | 12.85 | passes |
| 6.25 uA | 39 of 40 | 1.415 | 21.25 | 18.35 | 16.40 | fails, LSB at tt_27 |

The reach is the lesser half's. The LSB falls faster than IREF, to 0.68 of its value for 0.75 of the current. At 3.75 uA the reach at tt_27, 10.90 mV, is short of the 14.71 mV that three extracted sigma and the systematic offset ask. This draw of 40 samples still passes, because none of its offsets is that large. At 6.25 uA the truncating search leaves up to 1.4 mV, and one sample missed the 1.5 mV proof. The reference that gives IREF is untrimmed in this release and spreads from 3.3 to 7.9 uA (below), so the trim range depends on a trimmed or tracking IREF. This stands in signoff/pending as crivo:crossing:iref_reach.

### Reference

| Corner | IREF (uA) | Change per volt (%/V) | Start-up, 1 us ramp (us) | Start-up, 1 ms ramp (us) |
|---|---|---|---|---|
| sf_m40 | 3.86 | 3.55 | 0.10 | 0.10 |
| sf_27 | 4.96 | 3.04 | 0.11 | 0.11 |
| sf_125 | 6.60 | 2.67 | 0.12 | 0.23 |
| fs_m40 | 3.86 | 3.58 | 0.19 | 0.19 |
| fs_27 | 4.97 | 3.07 | 0.14 | 0.14 |
| fs_125 | 6.63 | 2.69 | 0.14 | 0.15 |
| ss_m40_res_high | 3.34 | 3.63 | 0.16 | 0.16 |
| ss_m40_res_low | 4.55 | 3.45 | 0.12 | 0.12 |
| ff_125_res_high | 5.73 | 2.73 | 0.12 | 0.16 |
| ff_125_res_low | 7.88 | 2.64 | 0.11 | 0.15 |

The two Vcm corners read as ss_m40 and ff_125 do, so the table leaves them out. The reference started from its held zero-current state at every crossing and after both ramps (doc/reference.md describes the start-up bench). The stretch row reference_current, 3.75 to 6.25 uA, misses at four of these ten corners. The resistor's corners move IREF by -14 % (high) and +19 % (low) at the temperature ends, on top of the 1.7 times from -40 to 125 C that the nine corners show.

## What the runs did not cover

- The crossings ran once, on schematics except for the core. The tile, DAC, bias and reference are not laid out.
- The offset, trim and noise rows did not run at the skewed corners. Offset over Vcm is the cm_sweep bench's (doc/trim.md).
- VDD stayed at 3.3 V for every bench but the reference's supply sweep.
