# slice_rxbuf

`slice_rxbuf` takes the pad's `p2c` from its `sg13g2_LevelDown` on `PAD` and drives it into the core on `Z` (`Z = PAD`). It is one pad pitch wide and abuts the core-side edge of `sg13g2_IOPadInOut4mA`, the other slices of its column and the slices of the neighbouring pads. Its kit counterpart in the timing bench is `sg13g2_buf_4`.

![Layout of slice_rxbuf](slice_rxbuf.png)

![Devices of slice_rxbuf, between x = 53 and 61 um](slice_rxbuf_devices.png)

## Ports

| Port | Direction | Column | Edge |
|---|---|---|---|
| PAD | input | `p2c` | pad |
| Z | output | `p2c` | core |
| c2p | input | `c2p` | pad to core |
| c2p_en | input | `c2p_en` | pad to core |
| VDD | supply | Metal3 strap and Metal4 spine | left to right, bottom to top |
| VSS | supply | Metal3 strap and Metal4 spine | left to right, bottom to top |

## Size

| Width (um) | Height (um) | Tracks of 0.42 um | Area (um2) |
|---|---|---|---|
| 80.000 | 7.980 | 19 | 638.4 |

## Liberty

The delays are the entries of `lib/driverslice_CORNER.lib` at 0.1 ns input transition and the load nearest each output's load (`Z` into the core, 53.5 fF, the receive bench's 300 um route and the `D` input of an `sg13g2_dfrbp_1`), as in the Verilog model.

| Figure | tt | ss |
|---|---|---|
| PAD capacitance (fF) | 6.11 | 5.89 |
| c2p capacitance (fF) | 1.24 | 1.24 |
| c2p_en capacitance (fF) | 1.18 | 1.18 |
| PAD to Z rise delay (ps) | 121 | 170 |
| PAD to Z fall delay (ps) | 105 | 147 |
| Leakage, mean over the input states (pW) | 376 | 1961 |

## Against sg13g2_buf_4

The bench `timing_rxbuf` drives `PAD` of `slice_rxbuf` and `A` of `sg13g2_buf_4` each from its own copy of the pad's `sg13g2_LevelDown`, whose pad node takes one source at the corner's pad supply (3.3 V at tt, 3.0 V at ss) with its edge swept over three values (edges 1 to 3). Each copy's `p2c` carries 5.14 fF, the wiring of the pad's own `p2c` net measured on the extracted pad. In the copies each protection diode of the pad's `sg13g2_SecondaryProtection` is its depletion capacitance, because the kit's diode model stops ngspice after every fall of the pad node. Each cell drives the `D` input of an `sg13g2_dfrbp_1` behind 51.92 fF, a 300 um route at the OpenROAD flow's signal wire capacitance for the kit, lumped at the output. A pad's input net runs from the ring across the core's margin to a synchroniser, about that far in a small core. The `p2c` transitions are measured from 20 to 80% and printed. They follow the LevelDown's output stage rather than the source, so they are held within twice those of a third copy, the reference, which carries the wiring alone. Mismatch and delay change per mV run from `p2c` to `Z`. The mean delay runs from the reference's `p2c`, so that the LevelDown's own delay, which both cells share, stays out of the ratio while a cell's input capacitance still slows its own copy. The delay change per mV comes from runs at VDD and 10 mV above, with the LevelDown on the raised supply too. A row of the specification takes the worst of each cell over the three edges, and a kit ratio is the slice's worst over the kit cell's worst.

A receive buffer has no enable of its own, so the skew is taken as for an inverter slice, against an `sg13g2_buf_4` enable path behind its own `sg13g2_inv_1`, the same for both cells, whose source is a 1.2 V copy of the pad source. `Z`'s arrival runs from the reference `p2c`, so the row is the cell's delay against a fixed arrival, and a faster cell shows more skew. Read it beside the mean delay.

| Pin | slice_rxbuf tt | sg13g2_buf_4 tt | slice_rxbuf ss | sg13g2_buf_4 ss |
|---|---|---|---|---|
| PAD (fF) | 6.11 | 3.7 | 5.89 | 3.46 |

The slice's input capacitance comes from `lib/driverslice_CORNER.lib` and the kit cell's from the kit's `sg13g2_stdcell` Liberty at the same corner. `PAD`'s capacitance is the charge that a copy of the pad's `sg13g2_LevelDown` hands into it over its swing, as the pad drives it in use.

At tt:

| Figure | edge 1 slice | edge 1 kit | edge 2 slice | edge 2 kit | edge 3 slice | edge 3 kit | worst slice | worst kit |
|---|---|---|---|---|---|---|---|---|
| p2c transition, rise (ps) | 25.1 | 23.3 | 28.3 | 26.5 | 31.7 | 30 |  |  |
| p2c transition, fall (ps) | 75.8 | 73.4 | 75.8 | 73.4 | 75.8 | 73.4 |  |  |
| PAD to Z rise delay (ps) | 95.3 | 109 | 96.2 | 110 | 97.4 | 112 |  |  |
| PAD to Z fall delay (ps) | 97.6 | 114 | 97.6 | 114 | 97.6 | 114 |  |  |
| Rise and fall mismatch (%) | 2.45 | 3.85 | 1.51 | 2.97 | 0.292 | 1.85 | 2.45 | 3.85 |
| Delay change, larger edge (ps/mV) | 0.193 | 0.219 | 0.193 | 0.219 | 0.192 | 0.219 | 0.193 | 0.219 |
| Mean delay from the reference p2c (ps) | 103 | 116 | 104 | 116 | 105 | 117 | 105 | 117 |
| Skew to the enable path (ps) | 45.1 | 32.7 | 78.5 | 66.1 | 103 | 90.4 | 103 | 90.4 |

At ss:

| Figure | edge 1 slice | edge 1 kit | edge 2 slice | edge 2 kit | edge 3 slice | edge 3 kit | worst slice | worst kit |
|---|---|---|---|---|---|---|---|---|
| p2c transition, rise (ps) | 37 | 34.5 | 41.5 | 38.8 | 45.2 | 42.5 |  |  |
| p2c transition, fall (ps) | 119 | 115 | 119 | 115 | 119 | 115 |  |  |
| PAD to Z rise delay (ps) | 151 | 174 | 153 | 176 | 154 | 177 |  |  |
| PAD to Z fall delay (ps) | 158 | 183 | 158 | 183 | 158 | 183 |  |  |
| Rise and fall mismatch (%) | 4.45 | 5.34 | 2.98 | 4.11 | 2.12 | 3.33 | 4.45 | 5.34 |
| Delay change, larger edge (ps/mV) | 0.368 | 0.421 | 0.367 | 0.421 | 0.367 | 0.421 | 0.368 | 0.421 |
| Mean delay from the reference p2c (ps) | 165 | 185 | 166 | 187 | 167 | 187 | 167 | 187 |
| Skew to the enable path (ps) | 53.5 | 32.9 | 99.4 | 79.1 | 136 | 116 | 136 | 116 |

| Row | Limit | tt | ss | Status |
|---|---|---|---|---|
| `rxbuf_mismatch` | at most 8 | 2.452 | 4.447 | met |
| `rxbuf_mismatch_kit` | at most 1 | 0.6367 | 0.8333 | met |
| `rxbuf_dvdd_kit` | at most 1 | 0.8787 | 0.8741 | met |
| `rxbuf_skew_kit` | at most 1 | 1.137 | 1.175 | missed (stretch) |
| `rxbuf_delay_kit` | at most 1 | 0.8924 | 0.8907 | met (stretch) |

Misses: `rxbuf_skew_kit` (data-to-enable skew magnitude of slice_rxbuf over that of its kit counterpart paired with sg13g2_buf_4 as the enable path).

Every figure on this page comes from the run of `signoff run signoff/driverslice.toml` (signoff 1.6c) whose inputs equal the files of commit 371ae4b. This page was written by `driverslice.views.datasheet`.
