# slice_esd2

`slice_esd2` is a secondary clamp for the `padres` pin of `sg13g2_IOPadAnalog`, the pad node behind the pad's own `rppd` and protection diodes. It is drawn for that pad's pin column, so it abuts the pad's `padres` pin and offers `padres` to the core at its upper edge. A grounded-gate `sg13_lv_nmos` and a `dantenna` run from `padres` to VSS. Both are thin-oxide 1.2 V devices, so the signal on `padres` must stay between 0 and 1.2 V. The nmos carries almost all of the clamp current when `padres` falls below VSS, because its drain then acts as its source with the gate above it. The diode adds a clamp to VSS that does not rest on the nmos gate.

It is one pad pitch wide and abuts the core-side edge of `sg13g2_IOPadAnalog`, the other slices of its column and the slices of the neighbouring pads. It has no logic, so its DC bench stands in for the logic check.

![Layout of slice_esd2](slice_esd2.png)

![Devices of slice_esd2, between x = 45 and 63 um](slice_esd2_devices.png)

## Ports

| Port | Direction | Column | Edge |
|---|---|---|---|
| padres | inout | `padres` | pad to core |
| VDD | supply | Metal3 strap and Metal4 spine | left to right, bottom to top |
| VSS | supply | Metal3 strap and Metal4 spine | left to right, bottom to top |

## Size and devices

| Width (um) | Height (um) | Tracks of 0.42 um | Area (um2) | NWell (um2) |
|---|---|---|---|---|
| 80.000 | 7.980 | 19 | 638.4 | 212.74 |

| Device | Terminals | Count | W (um) | L (um) | Area (um2) |
|---|---|---|---|---|---|
| `dantenna` | VSS padres | 1 | 4 | 1.04 | 4.16 |
| `sg13_lv_nmos` | padres VSS | 20 | 0.92 | 0.13 | 2.392 |

## Liberty

The figures come from `lib/driverslice_CORNER.lib`.

| Figure | tt | ss |
|---|---|---|
| padres capacitance (fF) | 20.8 | 21.2 |
| Leakage, mean over the input states (pW) | 0 | 0 |

## DC bench

The bench `dc_esd2` holds the extracted `slice_esd2` with VDD at the corner's supply. It sets `padres` to 1.2 V and reads the current into the node (leakage), then sets it 0.8 V below VSS and reads the current that the cell returns into the node (clamp current).

| Figure | tt | ss |
|---|---|---|
| Current into padres at 1.2 V (nA) | 0.508 | 4.111 |
| Current returned with padres 0.8 V below VSS (mA) | 3.443 | 4.698 |

| Row | Limit | tt | ss | Status |
|---|---|---|---|---|
| `esd2_leakage` | at most 100 | 0.508 | 4.111 | met |
| `esd2_clamp` | at least 2 | 3.443 | 4.698 | met |

Misses: none.

## Not covered

The positive event is not simulated. A grounded-gate nmos conducts above its supply only by snapback, which the kit's transistor models do not hold, so no figure here tells how much positive current the clamp carries. `signoff` does not judge voltages across devices either, so nothing here checks that a device stays within its rated voltage. Keep the node within 0 to 1.2 V in normal operation. The SG13G2 Process Specification gives the drain breakdown of a thin-oxide nmos (BVDSSN013) as at least 2.0 V, while the pad's own secondary protection holds `padres` only near its `iovdd` plus a diode drop, so a level between the two can break the clamp's nmos down.

The leakage row holds at the corners of the specification, which never put fast silicon at 125 C. An ngspice run of the extracted netlist at `mos_ff`, 1.32 V and 125 C gives 122 nA into `padres` at 1.2 V, above the 100 nA of `esd2_leakage`, and 29 nA at `mos_tt` and 125 C. With fewer fingers the clamp current at ss and -40 C falls below 2 mA (2.30 mA with 20 fingers), so no finger count meets both figures at both of those corners.

Every figure on this page comes from the run of `signoff run signoff/driverslice.toml` (signoff 1.6c) whose inputs equal the files of commit 371ae4b. This page was written by `driverslice.views.datasheet`.
