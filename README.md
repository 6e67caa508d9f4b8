# turnstile-sca

turnstile-sca is one channel of a 40 MHz switched-capacitor analog memory, a hard macro for a
silicon-strip calorimeter readout on IHP SG13G2. Sixteen 1 pF cells are written in turn with
shaper samples; a level-1 trigger holds three of them (before, at and after the peak, a pin-set
latency back), and a flip-around amplifier reads them out to the ADC. Sampling is bottom-plate:
each cell's bottom switch opens before its top switch, by a skew from a current-starved delay
line, so the charge it keeps does not depend on the signal. The channel has SLEEP and RUN modes.

```
 vin ──► sca_buffer ──────── wbus ──────────┐
         (pMOS-in Miller, ×1)               ▼
 clk ──► sca_skew ── pb, pt, g ──► 16 × sca_cellctl ── wb, wt/wtb, rd/rdb ──► sca_array
         (LS + current-starved line)        ▲  ▲ phr, phx        (16 × [1 pF, 4 switches])
 clk rst_n run trig lat[3:0] rd_en          │  └─ sca_skew (non-overlap of ro_rst)  │rout │rinv
   └──► sca_ctrl (SystemVerilog, vddl) ─────┘ wsel[15:0], rsel[15:0], ro_rst, pd    ▼     ▼
        rd_valid rd_addr[3:0] rd_idx[1:0] busy ready trig_lost   vrefr ──► sca_readout ──► vout
 vref ──► bottom switches only                                   sca_bias ──► buffer, readout, skew
```

## Results

RESULTS_TABLE

## Running it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, xschem, Verilator, Icarus
Verilog, GNU make, Python 3 with NumPy, Matplotlib and pytest, and `signoff`, the project's
sign-off tool (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off; today's
runs end `SIGNOFF OPEN`, with every open item in `signoff/pending`.

The main job, the whole channel at the typical corner with its plot (`build/channel_tt.png`):

    make channel

The tests (measurement code, kit known answers, the logic's unit testbench):

    make test

CI runs `.ci/run`: it installs what is missing, builds everything from source, runs `make test`,
then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` and its own
wall time.

CPU_TIME

## Design

DESIGN

## Files

| path | contents |
|---|---|
| `xschem/` | leaf blocks: sca_buffer, sca_readout, sca_bias, sca_skew, sca_cellctl |
| `spice/` | sca_array (16 explicit cells) and the channel top, turnstile |
| `rtl/` | sca_ctrl, and its wrapper for ngspice's d_cosim |
| `tb/` | the logic's unit testbench and reset test (Icarus) |
| `benches/` | ngspice decks under the names the sign-off rows use |
| `measure/` | bench stimuli and the Python measurements behind the channel-level figures |
| `tests/` | tests of the measurements and known-answer runs of the kit |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/design_review.rst` | the review findings, their fixes and the tests that cover them |
| `docs/failures.md` | design failures met so far, with cause and fix |
