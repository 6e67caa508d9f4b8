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

The datasheet, `doc/datasheet.md`, is written for a designer who integrates the macro: pins,
timing, the read slot, SLEEP and RUN, every row at every corner and the main curves.

## Results

Every row at every corner, from the `signoff run` of `.ci/run` on a clean clone of commit
01b5882 (24 Dec 2026, 3,926 s of wall time on 8 cores, 491 CPU minutes of ngspice; exit 0,
`SIGNOFF OPEN` with the two rows of `signoff/pending` open). The storage array is drawn
(`layout/sca_array.tcl`), and the netlist column says what each row's runs simulated: the
array's capacitance-only extraction with the other blocks as schematics ("extracted"), or
schematics alone; signoff's own status words say "on the schematic" for both. A row with
mismatch samples shows the worst of its three fixed-seed samples; droop is at 85 °C at every
corner. Rows not met are listed in `signoff/pending` with their reasons. The table is made by
`measure/results_table.py --netlist` from that run's `spec/values.csv` and `spec/table.md`.
function misses at ss (6.80 mV against 5): the channel deck now reads leading edges of 34 to
98 mV/ns, on which the buffer's tail current moves with the slope (docs/failures.md);
model_agreement misses at ss (2.30 mV), where a trigger's three reads at 1.6 V spread by 3.2 mV
in the channel and the model has one pedestal and gain. The INL at ss (1.03 mV, met) rose from
0.42 mV in the first landing's deck; it depends on the order of the reads, because at ss a read
depends on the level of the read before it. RUN power (7.66 mW at tt) leaves out the logic; with
the flow's estimate for it (0.87 to 1.33 mW) the macro is above 8 mW, and the row stays open
(power_run_logic).

| row | limit | tt | ss | ff | sf | fs | unit | netlist | status |
|---|---|---|---|---|---|---|---|---|---|
| channel writes a 40 MHz pulse train, holds it, reads back three samples per trigger (function_tt) | at most 5 | 3.854 |  |  |  |  | mV | extracted | met on the schematic |
| the same, at every corner (function) | at most 5 | 3.854 | 6.796 | 3.038 | 3.842 | 4.243 | mV | extracted | missed on the schematic |
| INL of the write-to-read transfer, 0.6 to 1.6 V, endpoint fit (inl) | at most 2 | 0.5599 | 1.025 | 0.814 | 0.5981 | 0.6793 | mV | extracted | met on the schematic |
| added input-referred noise, estimate from .noise plus kT/C (noise) | at most 200 | 169.7 | 144.5 | 198.2 | 154.5 | 184.3 | uV | extracted | met on the schematic |
| added input-referred noise, stretch (noise_stretch) | at most 150 | 169.7 | 144.5 | 198.2 | 154.5 | 184.3 | uV | extracted | missed on the schematic (stretch) |
| cell-to-cell pedestal sigma over 16 cells, untrimmed, fixed-seed mismatch (pedestal_sigma) | at most 0.5 | 0.3418 | 0.2571 | 0.3538 | 0.3202 | 0.3721 | mV | extracted | met on the schematic |
| cell-to-cell pedestal sigma, stretch (pedestal_sigma_stretch) | at most 0.25 | 0.3418 | 0.2571 | 0.3538 | 0.3202 | 0.3721 | mV | extracted | missed on the schematic (stretch) |
| settling of a 1.0 V change, 20 ns after the top switch closes (settling) | at most 0.5 | 0.06099 | 0.07156 | 0.1249 | 0.07233 | 0.05095 | mV | extracted | met on the schematic |
| hold droop over 1 us at 85 C (droop) | at most 0.5 | 0.01246 | 0.004315 | 0.02499 | 0.02952 | 0.009756 | mV | extracted | met on the schematic |
| wake-up from SLEEP to a pedestal within 1 mV of settled (wake) | at most 2 | 0.4605 | 0.4855 | 0.4605 | 0.4605 | 0.4605 | us | extracted | met on the schematic |
| RUN power, both supplies (power_run) | at most 8 | 7.661 |  |  |  |  | mW | extracted | met on the schematic |
| SLEEP current, both supplies (reported) (sleep_current) | no limit | 1.073 | 0.8291 | 1.705 | 0.8735 | 1.346 | uA | extracted | measured on the schematic (stretch) |
| input buffer phase margin at unity gain, the worse of the write bus alone and with a cell (buffer_stability) | at least 60 | 68.99 | 74 | 63.31 | 69.57 | 68.56 | deg | extracted | met on the schematic |
| readout phase margin, the worse of flip-around (a cell and 2 pF) and reset (readout_stability) | at least 60 | 74.41 | 77.12 | 70.66 | 76.32 | 72.01 | deg | schematic | met on the schematic |
| beta-multiplier leaves the zero-current state, from supply ramp and from power-down (bias_startup) | at most 2 | 0.1782 | 0.1763 | 0.1537 | 0.1496 | 0.1789 | us | schematic | met on the schematic |
| real-number model against the transistor channel at five input levels (model_agreement) | at most 1 | 0.9534 | 2.301 | 0.6574 | 0.9066 | 0.5922 | mV | extracted | missed on the schematic |
| self-checking logic bench around the model: failures (logic_bench) | at most 0 | 0 |  |  |  |  |  | logic | met |
| self-checking logic bench around the model: checks made (logic_checks) | at least 30 | 1.008e+04 |  |  |  |  |  | logic | met |
| reset test in Icarus: outputs unknown after reset (logic_reset) | at most 0 | 0 |  |  |  |  |  | logic | met |
| logic through the kit's stock OpenROAD flow: routing violations (flow_violations) | at most 0 | 0 |  |  |  |  |  | logic | met |
| logic: worst setup or hold slack at the slow corner, 5% derate (flow_slack_slow) | at least 0 | 0.318 |  |  |  |  | ns | logic | met |
| logic: worst setup or hold slack at the fast corner, 5% derate (flow_slack_fast) | at least 0 | 0.107 |  |  |  |  | ns | logic | met |
| each read comes from the cell that the logic wrote its sample into (channel_cells) | at most 0 | 0 | 0 | 0 | 0 | 0 |  | extracted | met on the schematic |
| with the shipped wake-up count, the first samples the logic accepts are written within 2 us of run (wake_shipped) | at most 2 | 1.935 | 1.935 | 1.935 | 1.935 | 1.935 | us | extracted | met on the schematic |
| and the pedestal is within 1 mV of settled before the first of them is written (wake_shipped_settled) | at least 0 | 1.425 | 1.4 | 1.425 | 1.425 | 1.425 | us | extracted | met on the schematic |
| the logic's unit testbench: selects never overlap, no read outside busy, refusals as specified (ctrl_unit_failures) | at most 0 | 0 |  |  |  |  |  | logic | met |
| the logic's unit testbench: checks made (ctrl_unit_checks) | at least 1000 | 1.685e+04 |  |  |  |  |  | logic | met |
| phase generator: pb falls within 2 ns of the clock's rising edge (skew_delay) | at most 2 | 1.016 | 1.347 | 0.8838 | 1.182 | 1.094 | ns | extracted | met on the schematic |
| phase generator: the top switch opens 0.5 to 1.2 ns after the bottom switch (skew_skew) | at least 0.5, at most 1.2 | 0.8441 | 0.9811 | 0.7314 | 0.7516 | 0.9631 | ns | extracted | met on the schematic |
| phase generator: switches stay open 2.5 to 3.5 ns, so every cell tracks at least 20 ns (skew_gap) | at least 2.5, at most 3.5 | 3.071 | 3.187 | 2.953 | 3.045 | 3.153 | ns | extracted | met on the schematic |
| phase generator: reset drive and read phase never overlap, at least 1 ns apart (skew_break_before_make) | at least 1 | 2.421 | 3.702 | 1.521 | 3.244 | 1.724 | ns | extracted | met on the schematic |
| bias: SLEEP leaves it at zero current (bias_in_sleep) | at most 1 | 0.04609 | 0.03679 | 0.05789 | 0.03675 | 0.05737 | uA | schematic | met on the schematic |
| write top switch: R_top flat within 30 ohm over 0.6 to 1.6 V (write_switch_flatness) | at most 30 | 10.81 | 20.06 | 18.13 | 12.09 | 9.068 | ohm | extracted | met on the schematic |
| a cell's bottom plate leaks at most 50 pA (cell_leakage) | at most 50 | 1.109 | 1.101 | 1.149 | 1.101 | 1.148 | pA | extracted | met on the schematic |
| cell control: select level shifters within 5 ns (select_shifter_delay) | at most 5 | 0.5325 | 0.6913 | 0.481 | 0.5843 | 0.652 | ns | extracted | met on the schematic |
| buffer in SLEEP: leakage only, at least 1 us after pd rises (buffer_sleep_current) | at most 100 | 9.806 | 9.666 | 20.43 | 10.64 | 12.03 | nA | extracted | met on the schematic |
| buffer's write bus back within 1 mV of its level after pd falls, the plan's 0.5 us for the amplifiers (buffer_wake) | at most 0.5 | 0.3359 | 0.4688 | 0.2271 | 0.3682 | 0.3007 | us | extracted | met on the schematic |
| readout in SLEEP: leakage only, at least 1 us after pd rises (readout_sleep_current) | at most 100 | 0.44 | 0.3535 | 5.046 | 0.5073 | 0.8395 | nA | schematic | met on the schematic |
| readout back within 1 mV of its reset level after pd falls (readout_wake) | at most 250 | 90.63 | 115.3 | 78.48 | 87.61 | 115.2 | ns | schematic | met on the schematic |
| a read that starts with vout at either rail gives the same sample (rail_start_read) | at most 0.5 | 0.228 | 0.3759 | 0.1154 | 0.2 | 0.272 | mV | schematic | met on the schematic |
| the released model parameters (model/params) give read values within the model's agreement limit of the corner's block benches (model_released) | at most 1 | 0.0001055 |  |  |  |  | mV | extracted | met on the schematic |

The drawn array alone (`signoff/sca_array.toml`, same run: SIGNOFF PASS, kit DRC clean, LVS
matched, planted fault array_rinv_via_missing caught by LVS):

| row | limit | tt | ss | ff | sf | fs | unit | status |
|---|---|---|---|---|---|---|---|---|
| coupling from wbus to rinv while a cell is read, through the wiring and the held cells (wbus_rinv_coupling) | at most 1 | 0.6832 | 0.6602 | 0.6871 | 0.692 | 0.6581 | fF | met, extracted |

SLEEP current is taken over the last 0.1 µs of a SLEEP that has lasted 1.04 µs. Both amplifiers
power down on pdh and the phase generator stops the clock, so what remains is leakage. The
bottom-plate leakage includes the simulator's 1 TΩ path to ground (`rshunt`, 1.1 pA at 1.1 V).

The block benches at the crossings of the ranges (slow and cold, fast and hot at 3.0 V, fast
transistors with worst-case passives, slow ones with best-case passives) are in
`docs/crossings.md`.

The channel at typical, from the same run: the shaper's output and every sample read back, at the
instant its trigger and the latency predict, with its error after the fitted aperture delay and
pedestal. The plot is made by `measure/plot_channel.py`.

![channel at typical](docs/channel_tt.png)

## Running it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, xschem, Magic, Verilator,
Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, GNU make,
Python 3 with its venv module, and `signoff`, the project's sign-off tool (`signoff help`). Only
a run whose last line is `SIGNOFF PASS` is signed off; today's runs end `SIGNOFF OPEN`, with
every open item in `signoff/pending`. Both commands below first make the project's Python
environment, `.venv`, from `requirements.txt` (NumPy, Matplotlib, pytest), so on a fresh
machine they are the whole set-up.

The main job, the whole channel at the typical corner with its plot (`build/channel_tt.png`):

    make channel

The tests (measurement code, kit known answers, the logic's unit testbench and reset test, and
the logic's bench around the model):

    make test

CI runs `.ci/run`: it installs what is missing, builds everything from source, runs `make test`,
then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`, the CPU time
(ngspice's analysis time summed from every run log, by bench, and the user and system time of
everything it ran) and its own wall time. The crossings configuration in `signoff/crossings/` is
run by hand, one bench and corner at a time.

### CPU time

CI has 7,200 s; the aim is 3,600 s of wall time on 8 cores and at most 400 CPU minutes of
ngspice (240 would let a 2-core machine finish), and CI must end below 4,500 s in any case. In
the `.ci/run` behind the results above (clean clone of 01b5882, 8 cores) the whole run took
3,926 s and ngspice's analysis time, summed from every run log, 491.3 CPU minutes:

| bench | runs | CPU min |
|---|---|---|
| pedestal | 15 | 153.6 |
| model (comparison, few-cell and noise decks) | 15 | 114.5 |
| channel | 5 | 89.0 |
| wake | 5 | 70.1 |
| droop | 5 | 30.5 |
| skew_timing | 5 | 9.0 |
| model_blocks (tt and its planted fault) | 4 | 7.9 |
| bias_start | 5 | 7.8 |
| cell_rw | 10 | 5.0 |
| the other seven benches | 35 | 3.9 |
| all | 104 | 491.3 |

A second `.ci/run` on a clean clone of 4549bbe (the same decks; every figure the same) took
4,410 s and 543.6 CPU minutes: identical work varies by about 10 % with the machine. So the wall
time is within 4,500 s on this machine, barely in the second run, but not at the aim, and the
CPU minutes miss 400. The same machine can be slower: CI's own run of a3f450f took 6,975 s for 709 CPU minutes,
where its channel runs took 33 CPU minutes each against 18 in this run. The `times` line of
.ci/run ("all processes", 470.2 CPU minutes in this run) reads less than the ngspice sum, so it
misses some of signoff's grandchildren; the per-bench sum is the figure to use.

What brought it down from the 839 CPU minutes of the landing at 904dd14: KLU in every transient
but the noise deck (the wake deck 672 s against 896 s at tt, by hand on a3f450f); droop on a
few-cell bench (30.5 against 81); the pedestal deck on the logic's own outputs, replayed, starting
awake just before its first sample (153.6 against 270 to 326, and accurate only at trtol=1,
docs/failures.md); the model's parameters from a few-cell deck and its channel deck cut to the
five comparison levels (2.37 µs against the 3.67 µs of the deck that held both parts); the phase generator's bench with three
cell controls and the others' gates lumped (9.0 against 17 to 38). The largest lever left is the
cell control: the 16 controls, 576 of about 1,000 MOS, are 55 to 65 % of every channel-level
deck, and the pedestal, model, channel and wake decks are 87 % of the sum. Leaner controls of 23
and 25 MOS were built and withdrawn (docs/failures.md), and none is in this tree.

Where the time goes, from `rusage all` on the first 700 ns of the tt channel deck (tree of
commit ffbc7ca, about 850 PSP devices, ngspice alone on the machine): 6,050 accepted and 2,221
rejected time points, 30,887 Newton iterations on 5,989 equations, 192 s of analysis, of which
140 s loading the devices, 31 s factoring and 8 s solving; 4.6 CPU minutes a simulated µs, and
about twice that with eight decks side by side. The time points gather after each clock edge
(the sampling sequence and the next cell joining the bus, then the logic's outputs and the select
shifters), about 230 a cycle. No solver setting tried moved that (docs/failures.md), so the levers
are the device count and the simulated time. The phase generator went from 78 to 58 MOS. A 23 MOS cell
control (from 36) made the read depend on the signal, through a floating read gate; mended, as 25
MOS, it saved 23 % of a channel deck's time but lost a held cell when a read started from a rail
at ff and fs and read the pulse peak lower at ss, so the 36 MOS control stays (docs/failures.md). The decks are as short as their rows allow: the channel deck has seven triggers (three
staircase triggers, whose steps also give the settling figure, and four shaper pulses, three read
on their leading edges and one at the peak), the pedestal deck six triggers with a latency each,
whose eighteen reads reach all sixteen cells (found by simulating the logic), and the wake deck
1.1 µs of SLEEP before run for its SLEEP current (a shorter SLEEP reads a current still falling,
docs/failures.md).

## Design

### Operation

In RUN the logic puts the next free cell on `wsel` at every falling clock edge. The phase
generator answers each rising edge with the sampling sequence: pb falls about 1 ns after the edge
and opens the bottom switch of the cell that has been tracking (this is the sampling instant),
pt falls about 0.85 ns later and opens its top switch, and both rise again about 3 ns after
their fall. While both are low (g high), the next cell's control latches its select, so that cell
tracks the write bus for about 20 ns until the next edge. Because the bottom plate floats before
the top switch opens, the charge it keeps does not depend on the signal.

A trigger at rising edge T holds the cells of s(T−L−1), s(T−L) and s(T−L+1), L being the pin-set
latency (4 to 12 cycles, clamped). Each is read in a four-cycle slot: the readout sits in reset
(β = 1) until 1½, the cell's bottom plate then joins the inverting input and its top plate the
output (flip-around), rd_valid rises at 3½, the ADC samples at the rising edge 4, and the cell is
released at 4½. The readout stays in reset whenever no cell is selected. A trigger is refused
(trig_lost) while another is held, before `ready`, or when one of its samples has already been
overwritten or committed to a newer one.

### Pins

| pin | dir | domain | meaning |
|---|---|---|---|
| vin | in | vdd | shaper output, 0.6–1.6 V, through the shaper's 1 kΩ |
| vref | in | vdd | 1.10 V reference for the bottom switches only (10 pF of MIM on the macro) |
| vrefr | in | vdd | the same reference on its own pin, for the readout's (+) input |
| vout | out | vdd | read sample, drives 2 pF |
| clk | in | vddl | 40 MHz, 50 % duty |
| rst_n | in | vddl | power-on reset to SLEEP; hold it low until both supplies are in range |
| run | in | vddl | 1 = RUN, 0 = SLEEP (clears every held trigger and read) |
| trig | in | vddl | level-1 trigger, one cycle, sampled at the rising edge |
| lat[3:0] | in | vddl | latency L in cycles, 4–12 |
| rd_en | in | vddl | the ADC is ready; held cells stay held while it is low |
| rd_valid, rd_addr[3:0], rd_idx[1:0] | out | vddl | vout is settled (the ADC samples as it falls), its cell, and 0/1/2 for pre/peak/post |
| busy, ready, trig_lost | out | vddl | a trigger is held; the wake-up count has elapsed; a trigger was refused |
| vdd, vddl, vss | supply | | 3.3 V (3.0–3.6) analog, 1.2 V (1.08–1.32) logic, ground |

### Blocks

| block | what it is | devices |
|---|---|---|
| sca_buffer | pMOS-input two-stage Miller OTA at unity gain (feedback pin `wfb` closed at the bus), class-AB pull-up, Cc 2.5 pF, 1.36 mA at tt, power-down on pd | 13 MOS |
| sca_readout | pMOS-input two-stage Miller OTA, flip-around, nMOS reset switch with a half-size dummy, Cc 3 pF, power-down on pd with a 100 ns wake pulse that resets its class-AB bias; window comparators on rinv that, some 55 ns after the amplifier leaves its working range outside a read, tie stage1 to the mirror and vout to vrefr, so a read never starts from a rail | 60 MOS |
| sca_bias | constant-gm beta-multiplier on an rppd resistor, start-up that turns off, power-down | 12 MOS |
| sca_skew | common-gate level shifters (the clock stops in SLEEP), current-starved delay line for the skew, an rppd RC ramp for the gap, break-before-make for the read phase | 58 MOS |
| sca_cellctl (×16) | latching level shifter for wsel (loads while g is high), level shifter for rsel, write and read gate drivers | 36 MOS |
| sca_array | 16 cells: 1 pF cap_cmim, write-bottom nMOS (20 µm) to vref, write-top TG (16/56 µm) to wbus whose pMOS well follows T while it is on, read-top TG to vout, read-bottom nMOS to rinv; write bus about 0.6 pF (225 fF of wiring in the extraction, about 23 fF of off switch a cell) | 128 MOS |
| sca_ctrl | SystemVerilog at vddl: write pointer and history, trigger acceptance, read slots, wake-up count (N_READY = 74) | RTL |

In the channel decks the logic runs as RTL through ngspice's d_cosim (Verilator), and every
select or control bit reaches its level shifter through a kit inverter at vddl.

### Layout

The array is drawn by `layout/sca_array.tcl` in Magic (`make layout`), one 28 × 74 µm tile a
cell in a row of eighteen: a dummy capacitor at each end with both plates on vss, then cells 0 to
15, each the same tile at the same orientation with the same wiring to wbus, rout and rinv
(37,145 µm² in all). In a tile the 1 pF capacitor sits at the bottom, its switches above it in an
nMOS and a pMOS row, then the buses, and the five gate lines end at the top edge. rinv runs on
Metal4 between two vss lines over a vss Metal3 plane, nearest the devices, so no wbus wire
crosses it. `signoff/sca_array.toml` judges the array alone (kit DRC, LVS against
`spice/sca_array.spice`, and the coupling from wbus to rinv during a read on the extraction), and
every deck of `signoff/turnstile.toml` simulates that extraction (capacitance only) in place of
the schematic. Magic's extraction has no junction for the switched n-well under the write-top
pMOS, which the schematic once estimated at 25 fF; it loads only the write, not the held value.
The picture is made by `measure/plot_layout.py` (the left dummy and cells 0 to 2).

![the array's layout, left end](docs/sca_array_layout.png)

### Benches

The decks whose rows are about the whole channel (`channel`, `wake` and the model's comparison
deck `model_channel`) run the channel with its logic as RTL through d_cosim; they start in
SLEEP, raise run and read only after `ready`. To keep CI's time, all but the wake deck run the
logic with a wake-up count of 22 cycles (0.55 µs, past the buffer's own wake-up of at most
0.49 µs) instead of the shipped 74; the wake deck runs the least count (4) and reports both the
analog's own wake-up time and whether the first samples the shipped logic would accept are
settled. The unit testbench checks the shipped count itself.

The pedestal deck (`benches/pedestal.sp` on `benches/core_bench.inc`) holds the channel's whole
analog part, all sixteen cells under their own controls, and drives the kit inverters at its
inputs with the logic's own outputs: the logic is simulated alone in Icarus on the deck's
stimulus (six triggers, a latency each, whose eighteen reads cover the sixteen cells) and its
select and reset bits are replayed from rising edge 24 on, each 0.3 ns after its clock edge as
in the d_cosim decks. The deck starts awake from its operating point with every plate at the
reference, just before the first sample it reads. The few-cell decks (`benches/cells_bench.inc`:
droop, the model's parameters, and the aperture records) keep cells 0 to 2 under their own
controls with the phase generator, bias, buffer, drawn array and readout, tie the other cells'
gate lines to their off levels and hang the thirteen absent controls' gates on the phase lines as
lumped devices biased as in a deselected control. The pedestal and few-cell decks, which have
no XSPICE device, run at trtol=1, as ngspice runs the d_cosim decks; at its default of 7 the
pedestal deck read cells up to 3 mV off (docs/failures.md).

### Model, logic bench and flow

`model/turnstile_model.sv` is the channel's real-number model: sca_ctrl as it is, and the analog
around it as equations. A cell written at rising edge n keeps vin(t_n − t_ap) and droops at a
fixed rate while held. A read gives

    read = v_mid + pedestal[c] + slot[k] + (gain[c] + slot_gain[k]) x
           + (curvature + slot_curvature[k]) x² + noise[c] · N(0, 1),   x = held − v_mid,

reached by vout with the readout's time constant while the cell is selected; vout sits at v_mid
in reset and at 0 V in SLEEP. The parameters of a corner come from two decks that
`measure/model.py` runs at that corner: a few-cell deck (`benches/model_cells.sp` on
`benches/cells_bench.inc`: cells 0 to 2 under their own controls with the buffer, phase
generator, bias, drawn array and readout), which writes and reads a 10 mV/ns ramp and four DC
levels between the comparison's (0.725, 0.975, 1.225 and 1.475 V) in each cell and holds one
sample 8 cycles longer with everything still (pedestal, gain, curvature, aperture delay, droop,
readout time constant), and the noise bench. The slot terms and the per-cell values are zero in
the released sets (docs/failures.md says why). The bench `model` then runs the transistor
channel with its logic at five levels over 0.6 to 1.6 V (`benches/model_channel.sp`, 15 reads)
and the model, in Icarus, on the same stimulus, and compares them read by read.
model_agreement stays in `signoff/pending` with its figures.

The released sets are in `model/params/` (generated by `python3 -m measure.model release` from
`signoff sim` of model_blocks at the five corners on the tree of 3fbe2a3), and the bench
`model_blocks` holds the typical one to the circuit (row model_released). The planted fault
readout_dummy_on_phx, the readout's reset dummy driven by the wrong phase, moves the pedestal
to 17.3 mV and fails that row by 17.1 mV (`signoff sim` of model_blocks at tt on a patched copy
of 3fbe2a3 with these sets). `make model-records` runs the records
too long for CI on the typical set; with the released tt set: an endpoint INL over 1,001 levels
of 0.31 mV (the model's own bow, curvature 0.0012 /V; the channel's staircase reads 0.56 mV at
tt, because its cells differ), a noise of 168.0 µV rms over 10,000 reads of 1.1 V, and the
latency scan, in which codes 0 to 3 act as 4, 4 to 12 as given and 13 to 15 as 12.

The logic's own bench (`make logic-bench`, also in `make test`) and the logic's run through the
kit's stock OpenROAD flow (`make flow`, `flow/run.sh`, 40 MHz, slow and fast corners, 5 % derate)
are signoff command benches. In `signoff sim signoff/turnstile.toml logic flow` at commit
023e74f the bench made 10,078 checks with no failure, and the routed block (1,788 cells,
21,876 µm² of them) had no routing violation, a worst slack of 0.318 ns at the slow corner and
0.107 ns at the fast one (both hold slacks; setup 4.902 and 6.317 ns); the flow took 281 s of wall
time. Its power report is in the datasheet: the logic's power is not in the RUN power row.

![sca_ctrl routed](docs/sca_ctrl_routed.png)

## Files

| path | contents |
|---|---|
| `xschem/` | leaf blocks: sca_buffer, sca_readout, sca_bias, sca_skew, sca_cellctl |
| `spice/` | sca_array (16 explicit cells) and the channel top, turnstile |
| `layout/` | the array's layout, a Magic Tcl script |
| `rtl/` | sca_ctrl, and its wrapper for ngspice's d_cosim |
| `model/` | the channel's real-number model, and its released parameters at each corner |
| `flow/` | sca_ctrl through the kit's stock OpenROAD flow: the script, its configuration and constraints |
| `tb/` | the logic's unit testbench and reset test, the logic's bench around the model and the model's replay bench (Icarus) |
| `benches/` | ngspice decks under the names the sign-off rows use |
| `measure/` | bench stimuli and the Python measurements behind the channel-level figures |
| `tests/` | tests of the measurements and known-answer runs of the kit |
| `signoff/` | the sign-off configurations (the channel, the drawn array), the locked limits and the pending list |
| `doc/datasheet.md` | the datasheet, for a designer who integrates the macro |
| `doc/design_review.rst` | the review findings, their fixes and the tests that cover them |
| `docs/failures.md` | design failures met so far, with cause and fix |
