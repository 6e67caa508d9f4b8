# Block benches at the crossings of the ranges

Each leaf block's shortest bench was run once, by hand and outside CI, at four corners that the
specification's ranges allow but the locked corners do not hold, with
`signoff sim signoff/crossings/crossings.toml BENCH --corner NAME` (schematic, 22 Dec 2026). The
blocks and benches are those of commit eb1fc5e; the bias, readout loop, cell and phase generator
runs were made on a working tree equal to it in those blocks and benches, the others on
eb1fc5e itself, with write_pulse as corrected in the commit after it (its cell-control line).

| corner | transistors | vdd | vddl | temperature | resistors, capacitors |
|---|---|---|---|---|---|
| ss_cold | ss | 3.0 V | 1.08 V | −30 °C | typical |
| ff_hot_low | ff | 3.0 V | 1.08 V | 85 °C | typical |
| ff_wcs | ff | 3.6 V | 1.32 V | 85 °C | worst case (wcs) |
| ss_bcs | ss | 3.0 V | 1.08 V | −30 °C | best case (bcs) |

Every row that these benches carry held at all four crossings, so no block was mended and no case
was added as a row.

| bench, figure | limit | ss_cold | ff_hot_low | ff_wcs | ss_bcs |
|---|---|---|---|---|---|
| bias_start, start-up (µs) | at most 2 | 0.044 | 0.049 | 0.052 | 0.041 |
| bias_start, current in SLEEP (µA) | at most 1 | 0.0012 | 0.0019 | 0.0019 | 0.0012 |
| buffer_loop, phase margin (°) | at least 60 | 73.3 | 68.1 | 73.1 | 67.6 |
| readout_loop, phase margin (°) | at least 60 | 74.0 | 69.5 | 76.0 | 68.5 |
| noise, total (µV) | at most 200 | 154.8 | 185.5 | 180.5 | 160.4 |
| skew_timing, pb delay (ns) | at most 2 | 1.36 | 1.14 | 0.88 | 1.37 |
| skew_timing, skew (ns) | 0.5 to 1.2 | 0.94 | 0.88 | 0.85 | 0.88 |
| skew_timing, gap (ns) | 2.5 to 3.5 | 2.89 | 3.22 | 3.47 | 2.70 |
| skew_timing, break-before-make (ns) | at least 1 | 2.99 | 2.21 | 2.52 | 2.27 |
| cell_rw, R_top flatness (Ω) | at most 30 | 20.1 | 13.9 | 18.1 | 20.1 |
| cell_rw, R_top + R_bot (Ω) | at most 300 | 235 | 265 | 206 | 235 |
| cell_rw, bottom-plate leakage (pA) | at most 50 | 1.10 | 1.15 | 1.15 | 1.10 |
| cell_rw, select level shifters (ns) | at most 5 | 0.69 | 0.61 | 0.48 | 0.69 |
| buffer_sleep, SLEEP current (nA) | at most 100 | 9.4 | 15.7 | 20.1 | 9.4 |
| buffer_sleep, bus back within 1 mV (µs) | at most 0.5 | 0.41 | 0.30 | 0.35 | 0.33 |
| readout_sleep, SLEEP current (nA) | at most 100 | 0.21 | 2.92 | 4.40 | 0.21 |
| readout_sleep, back within 1 mV (ns) | at most 250 | 109 | 95 | 112 | 198 |
| write_pulse, peak-sample error (mV) | no row | −0.08 | +1.94 | −2.75 | +1.87 |

The gap at ff_wcs, 3.47 ns, is the nearest to its bound: the rppd ramp resistor is at its highest
there while the fast transistors leave the rest of the sequence short. The cell bench's row figures
at ss_cold and ss_bcs are equal: they are switch resistances, leakage and gate delays, which the
passives' corner does not move. rail_start was not run at the crossings, since its row is not met at the
locked corners either (signoff/pending).
