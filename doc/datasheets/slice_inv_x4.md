# slice_inv_x4

`slice_inv_x4` drives the pad's `c2p` pin with the inverse of `A` (`Y = !A`). It is one pad pitch wide and abuts the core-side edge of `sg13g2_IOPadInOut4mA`, the other slices of its column and the slices of the neighbouring pads. Its kit counterpart in the timing bench is `sg13g2_inv_4`.

![Layout of slice_inv_x4](slice_inv_x4.png)

![Devices of slice_inv_x4, between x = 14 and 23 um](slice_inv_x4_devices.png)

## Ports

| Port | Direction | Column | Edge |
|---|---|---|---|
| A | input | `c2p` | core |
| Y | output | `c2p` | pad |
| c2p_en | input | `c2p_en` | pad to core |
| p2c | input | `p2c` | pad to core |
| VDD | supply | Metal3 strap and Metal4 spine | left to right, bottom to top |
| VSS | supply | Metal3 strap and Metal4 spine | left to right, bottom to top |

## Size

| Width (um) | Height (um) | Tracks of 0.42 um | Area (um2) |
|---|---|---|---|
| 80.000 | 7.980 | 19 | 638.4 |

## Liberty

The delays are the entries of `lib/driverslice_CORNER.lib` at 0.1 ns input transition and the load nearest the pad's `c2p` pin (27.6 fF), as in the Verilog model.

| Figure | tt | ss |
|---|---|---|
| A capacitance (fF) | 13.1 | 12.6 |
| c2p_en capacitance (fF) | 1.18 | 1.18 |
| p2c capacitance (fF) | 1.27 | 1.27 |
| A to Y rise delay (ps) | 70 | 90 |
| A to Y fall delay (ps) | 63 | 82 |
| Leakage, largest state (pW) | 324 | 1902 |

## Against sg13g2_inv_4

The bench `timing_inv_x4` drives `slice_inv_x4` and `sg13g2_inv_4` from one `sg13g2_buf_2` and loads each with the pad's own `sg13g2_GateDecode`. Delays run from the cell's input to the pad pin. The skew is taken against an `sg13g2_buf_4` enable path, the same for both cells, because `slice_oen` is not built yet. The delay change per mV comes from runs at VDD and 10 mV above.

| Figure | slice_inv_x4 tt | sg13g2_inv_4 tt | slice_inv_x4 ss | sg13g2_inv_4 ss |
|---|---|---|---|---|
| Rise delay (ps) | 50.4 | 50.4 | 80.1 | 80.2 |
| Fall delay (ps) | 51.3 | 54.1 | 80.7 | 85.3 |
| Rise and fall mismatch (%) | 1.74 | 7 | 0.799 | 6.15 |
| Delay change, larger edge (ps/mV) | 0.0926 | 0.0971 | 0.174 | 0.183 |
| Skew to the enable path (ps) | 66.7 | 63.9 | 106 | 102 |

| Row | Limit | tt | ss | Status |
|---|---|---|---|---|
| `inv_x4_mismatch` | at most 8 | 1.743 | 0.7994 | met |
| `inv_x4_mismatch_kit` | at most 1 | 0.249 | 0.13 | met |
| `inv_x4_dvdd_kit` | at most 1 | 0.9538 | 0.9508 | met |
| `inv_x4_skew_kit` | at most 1 | 1.044 | 1.045 | missed (stretch) |
| `inv_x4_delay_kit` | at most 1 | 0.9726 | 0.972 | met (stretch) |

Misses: `inv_x4_skew_kit` (data-to-enable skew magnitude of slice_inv_x4 over that of its kit counterpart paired with sg13g2_buf_4 as the enable path).

Every figure on this page comes from the run of `signoff run signoff/driverslice.toml` (signoff 1.6c) whose inputs equal the files of commit 0519dd3. This page was written by `driverslice.views.datasheet`.
