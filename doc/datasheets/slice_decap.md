# slice_decap

`slice_decap` decouples the column's supply. Its nmos gates are tied to VDD and its pmos gates to VSS, so both stacks sit in inversion at the supply, and the stacks fill the slice from side to side under the three feedthroughs, which pass `c2p`, `c2p_en` and `p2c` from edge to edge as in `slice_tap`. The devices use Metal1 and below, so each feedthrough keeps the capacitance that it has in the other slices. The pmos row takes most of the height, because for the same capacitance a pmos gate leaks about a sixth of what an nmos gate leaks.

It is one pad pitch wide and abuts the core-side edge of `sg13g2_IOPadInOut4mA`, the other slices of its column and the slices of the neighbouring pads. It has no logic, so its DC bench stands in for the logic check.

![Layout of slice_decap](slice_decap.png)

![Devices of slice_decap, between x = 0 and 9 um](slice_decap_devices.png)

## Ports

| Port | Direction | Column | Edge |
|---|---|---|---|
| c2p | input | `c2p` | pad to core |
| c2p_en | input | `c2p_en` | pad to core |
| p2c | input | `p2c` | pad to core |
| VDD | supply | Metal3 strap and Metal4 spine | left to right, bottom to top |
| VSS | supply | Metal3 strap and Metal4 spine | left to right, bottom to top |

## Size and devices

| Width (um) | Height (um) | Tracks of 0.42 um | Area (um2) | NWell (um2) |
|---|---|---|---|---|
| 80.000 | 7.980 | 19 | 638.4 | 232.58 |

| Device | Terminals | Count | W (um) | L (um) | Area (um2) |
|---|---|---|---|---|---|
| `sg13_lv_nmos` | VSS VDD | 22 | 0.6 | 3 | 39.6 |
| `sg13_lv_pmos` | VDD VSS | 22 | 1.75 | 3 | 115.5 |

## Liberty

The figures come from `lib/driverslice_CORNER.lib`.

| Figure | tt | ss |
|---|---|---|
| c2p capacitance (fF) | 1.3 | 1.3 |
| c2p_en capacitance (fF) | 1.25 | 1.25 |
| p2c capacitance (fF) | 1.32 | 1.32 |
| Leakage, mean over the input states (pW) | 35398 | 9033 |

## Against sg13g2_decap_8

The bench `dc_decap` puts the extracted `slice_decap` and `sg13g2_decap_8` in one deck, each on its own supply source at the corner's VDD. Magic extracts no well diode, so each cell also gets its NWell over the substrate in the kit's `dsub_2kv_mod`, sized by the merged NWell that `driverslice.characterise.well` measures on the built GDS and on the kit's GDS. The capacitance is the susceptance of an AC run at 10 MHz, which reads the same from 100 kHz to 1 GHz, and the leakage is the supply current at the operating point. Each cell's area is its LEF size. The kit's transistor models are quasi-static and the extracted netlists hold no resistors, so the figures say nothing of the channel's resistance. By hand, a pmos finger of 1.75 by 3.0 um has about 33 kOhm of channel at ss, which with its 70 fF rolls the finger off near 0.9 GHz, where the kit cell's 1 um gates reach about 7 GHz.

| Figure | slice_decap tt | sg13g2_decap_8 tt | slice_decap ss | sg13g2_decap_8 ss |
|---|---|---|---|---|
| VDD to VSS capacitance (fF) | 1957 | 36.19 | 1868 | 34.55 |
| Capacitance per area (fF/um2) | 3.065 | 2.85 | 2.926 | 2.72 |
| Supply leakage (nA) | 29.5 | 0.6545 | 11.93 | 0.3236 |
| Leakage per capacitance (pA/pF) | 15075 | 18085 | 6390 | 9366 |

| Row | Limit | tt | ss | Status |
|---|---|---|---|---|
| `decap_density_kit` | at least 1 | 1.076 | 1.075 | met |
| `decap_leakage_kit` | at most 1 | 0.8336 | 0.6822 | met |

Misses: none.

Every figure on this page comes from the run of `signoff run signoff/driverslice.toml` (signoff 1.6c) whose inputs equal the files of commit 371ae4b. This page was written by `driverslice.views.datasheet`.
