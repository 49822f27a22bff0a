# slice_nand2_x2

`slice_nand2_x2` drives the pad's `c2p` pin with `A` gated by `B`, which also runs on to the pad's `c2p_en` pin (`Y = !(A & B)`). It is one pad pitch wide and abuts the core-side edge of `sg13g2_IOPadInOut4mA`, the other slices of its column and the slices of the neighbouring pads. Its kit counterpart in the timing bench is `sg13g2_nand2_2`.

![Layout of slice_nand2_x2](slice_nand2_x2.png)

![Devices of slice_nand2_x2, between x = 14 and 23 um](slice_nand2_x2_devices.png)

## Ports

| Port | Direction | Column | Edge |
|---|---|---|---|
| A | input | `c2p` | core |
| B | input | `c2p_en` | pad to core |
| Y | output | `c2p` | pad |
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
| A capacitance (fF) | 7.44 | 7.19 |
| B capacitance (fF) | 8.17 | 7.91 |
| p2c capacitance (fF) | 1.27 | 1.27 |
| A to Y rise delay (ps) | 102 | 138 |
| A to Y fall delay (ps) | 101 | 142 |
| B to Y rise delay (ps) | 106 | 144 |
| B to Y fall delay (ps) | 103 | 149 |
| Leakage, largest state (pW) | 325 | 1706 |

## Against sg13g2_nand2_2

The bench `timing_nand2_x2` drives `slice_nand2_x2` and `sg13g2_nand2_2` from one `sg13g2_buf_2` and loads each with the pad's own `sg13g2_GateDecode`. Delays run from the cell's input to the pad pin. The skew is taken against an `sg13g2_buf_4` enable path, the same for both cells, because `slice_oen` is not built yet. The delay change per mV comes from runs at VDD and 10 mV above.

| Figure | slice_nand2_x2 tt | sg13g2_nand2_2 tt | slice_nand2_x2 ss | sg13g2_nand2_2 ss |
|---|---|---|---|---|
| Rise delay (ps) | 71 | 64.1 | 110 | 99.5 |
| Fall delay (ps) | 75.4 | 92 | 118 | 144 |
| Rise and fall mismatch (%) | 5.98 | 35.7 | 6.93 | 36.8 |
| Delay change, larger edge (ps/mV) | 0.126 | 0.154 | 0.242 | 0.298 |
| Skew to the enable path (ps) | 22.4 | 17.3 | 38.1 | 29.5 |

| Row | Limit | tt | ss | Status |
|---|---|---|---|---|
| `nand2_x2_mismatch` | at most 8 | 5.98 | 6.928 | met |
| `nand2_x2_mismatch_kit` | at most 1 | 0.1677 | 0.1883 | met |
| `nand2_x2_dvdd_kit` | at most 1 | 0.8205 | 0.8126 | met |
| `nand2_x2_skew_kit` | at most 1 | 1.294 | 1.294 | missed (stretch) |
| `nand2_x2_delay_kit` | at most 1 | 0.9375 | 0.9327 | met (stretch) |

Misses: `nand2_x2_skew_kit` (data-to-enable skew magnitude of slice_nand2_x2 over that of its kit counterpart paired with sg13g2_buf_4 as the enable path).

Every figure on this page comes from the run of `signoff run signoff/driverslice.toml` (signoff 1.6c) whose inputs equal the files of commit 0519dd3. This page was written by `driverslice.views.datasheet`.
