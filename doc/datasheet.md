# turnstile-sca datasheet

turnstile-sca is one channel of a 40 MHz switched-capacitor analog memory, a hard macro on IHP
SG13G2 for a silicon-strip calorimeter readout. It writes the shaper's output into sixteen 1 pF
cells in turn, one cell a clock cycle. A level-1 trigger holds three samples (before, at and
after the pulse peak, a pin-set latency back), and a flip-around amplifier reads each of them to
vout for the ADC. Sampling is bottom-plate, so the charge a cell keeps does not depend on the
signal. The logic runs at 1.2 V and the analog at 3.3 V. In SLEEP the analog draws only
leakage, and so does the logic once clk is stopped outside the macro.

## Operating conditions

| quantity | value |
|---|---|
| analog supply vdd | 3.3 V (3.0 to 3.6 V) |
| logic supply vddl | 1.2 V (1.08 to 1.32 V) |
| temperature | −30 to 85 °C |
| input vin | 0.6 to 1.6 V, the shaper's output through its 1 kΩ |
| references vref, vrefr | 1.10 V each, from one source (the benches use 50 Ω) |
| clock | 40 MHz, 50 % duty (the benches use 0.5 ns edges) |
| load on vout | 2 pF (the ADC's input) |

## Pins

The ports are those of the `turnstile` subcircuit (`spice/turnstile.spice`); the logic pins
belong to `sca_ctrl` (`rtl/sca_ctrl.sv`).

| pin | dir | domain | function |
|---|---|---|---|
| vin | in | vdd | signal input, 0.6 to 1.6 V |
| vref | in | vdd | reference for the cells' bottom switches only, 1.10 V; 10 pF of MIM decouple it on the macro |
| vrefr | in | vdd | the same reference for the readout's (+) input; no switch current flows in it |
| vout | out | vdd | the sample being read; the readout's reset level (vrefr) between reads |
| clk | in | vddl | 40 MHz clock; stopped inside the macro in SLEEP |
| rst_n | in | vddl | asynchronous reset, active low, to SLEEP; hold it low until both supplies are in range |
| run | in | vddl | 1 for RUN, 0 for SLEEP; taken at the rising edge of clk |
| trig | in | vddl | level-1 trigger, high for one cycle, taken at the rising edge |
| lat0 to lat3 | in | vddl | latency L in clock cycles, codes 4 to 12; lower codes act as 4 and higher ones as 12 |
| rd_en | in | vddl | the ADC can take a sample; a read slot starts only at a rising edge with rd_en high |
| rd_valid | out | vddl | vout has settled; the ADC samples vout as rd_valid falls |
| rd_addr0 to rd_addr3 | out | vddl | the cell being read, for a per-cell pedestal correction |
| rd_idx0, rd_idx1 | out | vddl | which of the three samples is being read: 0 before the peak, 1 at it, 2 after it |
| busy | out | vddl | a trigger is held or being read |
| ready | out | vddl | the wake-up count has elapsed; triggers are taken from now on |
| trig_lost | out | vddl | high for one cycle after a trigger was refused |
| vdd, vddl, vss | supply | | analog supply, logic supply, common ground |

The logic pins are CMOS levels of vddl. The benches change the inputs 2 ns after a falling
edge, half a cycle away from the edge that takes them. The routed logic is timed with its inputs
changing between 1 ns and 5 ns after a rising edge of clk, driven by a kit buffer of drive 4,
and its outputs loaded with 10 fF (`flow/constraint.sdc`); it meets that window at both timing
corners (see the end of the results).

## Timing

### Writing

In RUN the logic puts the next free cell on its write select at every falling edge of clk. That
cell tracks vin through the input buffer for about 20 ns, and at the next rising edge its bottom
switch opens (1.0 ns after the edge at tt, at most 1.35 ns at ss) and then its top switch, 0.75
to 1.0 ns later. The value kept is vin at the rising edge less the aperture delay, fitted in
the channel runs on leading edges of 34 to 98 mV/ns: 0.39 ns at tt, 0.28 at ss, 0.30 at ff,
0.04 at sf and 0.51 ns at fs (.ci/run on a clean clone of 01b5882). It grows with the slope
(see "Aperture delay against slope" below). We call the sample taken at
rising edge n s(n). The write pointer skips cells that are held for a trigger or being read.

### Triggers and latency

A trigger taken at rising edge T holds the cells of s(T−L−1), s(T−L) and s(T−L+1), where L is
read from lat at that edge. The latency sets how far back the peak sample lies, so L is chosen
to match the shaper's peaking time and the trigger's own latency. With rd_en high the three
samples are read in three four-cycle slots, and the ADC samples them at rising edges T+4, T+8
and T+12 (100, 200 and 300 ns after the trigger). busy rises at T and falls at T+12½. With a
latency of 10 or less the next trigger can be taken from edge T+13; with 11 or 12 a trigger at
T+13 is refused, because its oldest sample has been overwritten or its cell selected for a
newer one. While rd_en is low the held cells wait; a slot that has begun always runs to its
end.

A trigger is refused, and trig_lost goes high for the following cycle, in these cases:

- the channel is in SLEEP, or ready is still low;
- another trigger is held or being read (busy is high);
- one of its three samples was written before ready rose;
- one of its three samples has been overwritten, or its cell already selected for a newer
  sample. While three cells are held the pointer cycles through the other thirteen, so with a
  latency of 11 or 12 a trigger that closely follows the previous one (at T+13, for example)
  finds its oldest sample gone.

### Read slot

Each read takes four cycles, counted from the rising edge that starts its slot (the trigger's
edge, or the last edge of the previous slot). The readout sits in reset, at unity gain with vout
at vrefr, until the middle of cycle 1. The cell's bottom plate then joins the amplifier's
inverting input and its top plate the output, so that vout becomes the written voltage plus the
channel's pedestal, whatever the cell's capacitance. vout has two cycles to settle before
rd_valid rises. The cell stays connected half a cycle after the ADC samples it, so vout holds
still across the sampling edge.

| time in the slot (cycles) | clk | event | vout |
|---|---|---|---|
| 0 | rise | the slot starts | the previous sample, until ½ |
| ½ | fall | the previous cell is released, the readout resets | returns to vrefr |
| 1 | rise | the cell's read select rises; rd_addr and rd_idx change | vrefr |
| 1½ | fall | the readout leaves reset; the read switches close at least 1 ns later (1.5 to 3.7 ns) | moves to the sample |
| 3½ | fall | rd_valid rises | settled (within 1 mV by cycle 3 in the tt run) |
| 4 | rise | rd_valid falls and the ADC samples vout; the next slot starts | the sample |
| 4½ | fall | the cell is released and the readout resets | returns to vrefr |

At ss one cycle of reset does not bring vout all the way back to vrefr after a read near either
end of the span. What is left is held on rinv and reaches the next read scaled by C_rinv/C, so a
read depends on the level of the read before it.

Because vout reproduces the written voltage from the two references, a difference between vref
and vrefr appears at vout one for one; both pins must come from the same source.

## SLEEP and RUN

rst_n low puts the channel in SLEEP at once, and run low does so at the next rising edge. In
SLEEP the bias, the buffer and the readout are powered down, the phase generator stops the
clock inside the macro, every select is low, held triggers and reads are dropped, and ready is
low. The supplies then draw only leakage: 0.83 to 1.70 µA for both together over the corners.
These figures leave out the logic, which keeps its clock while clk runs.

When run rises, the logic takes it at the next rising edge, and ready rises at the 74th rising
edge that sees run high (N_READY = 74). That is 1.825 µs after the first of those edges, and at
most 1.85 µs after run rises. Triggers are taken only for samples written after ready. The
analog has woken long before. In the wake bench the pedestal is within 1 mV of its settled value
0.46 to 0.49 µs after run, and the first three samples that the logic accepts are written by
1.935 µs after run, the first of them at least 1.4 µs after the pedestal has settled.

## Results

Every row of the specification's limits and every row of the project's own, at every corner,
from the `.ci/run` on a clean clone of 01b5882 (24 Dec 2026). A row with mismatch samples shows
the worst of its three fixed seeds, and droop is taken at 85 °C at every corner. The netlist
column says what the row's runs simulated. Extracted means that the deck holds the drawn array,
as a capacitance-only extraction, with the other blocks as schematics; schematic means that the
deck has no array, at most a single storage cell; logic means the logic alone in Icarus. The
status is signoff's own, which names every figure of this configuration "on the schematic"
whatever its decks held. The table is written by `python3 -m measure.results_table
signoff/turnstile.toml SPEC_DIR --netlist`.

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

The two stretch rows are missed: noise at every corner but ss (144.5 µV there), pedestal sigma
at every corner (its worst seed at ss 0.257 mV of 0.25). Two rows are met with little margin at ff: the noise (198.2 µV of 200) and the buffer's
phase margin (63.3° of 60). Two rows are missed at ss and stay open in `signoff/pending`:
function (6.80 mV, see the aperture delay against slope below) and model_agreement (2.30 mV).
RUN power is a row at typical only; the channel runs of the same run draw 5.32 mW at ss,
11.23 mW at ff, 7.99 mW at sf and 7.52 mW at fs, without the logic's own power (see the end of
the results).

The drawn array is also judged alone (`signoff/sca_array.toml`), in the same run, with kit DRC
clean and LVS matched:

| row | limit | tt | ss | ff | sf | fs | unit | netlist | status |
|---|---|---|---|---|---|---|---|---|---|
| coupling from wbus to rinv while a cell is read, through the wiring and the held cells (1 fF moves vout 1 mV per volt of wbus) (wbus_rinv_coupling) | at most 1 | 0.6832 | 0.6602 | 0.6871 | 0.692 | 0.6581 | fF | extracted | met |

### Real-number model, logic bench and flow

The real-number model (`model/turnstile_model.sv`) is sca_ctrl itself with the analog around it
as equations: a written cell keeps vin at the rising edge less the aperture delay and droops
while it is held, and a read gives v_mid + pedestal + gain·x + curvature·x² plus noise, with x
the held value less v_mid, reached with the readout's time constant. Its parameters at each
corner come from a few-cell deck (cells 0 to 2 under their own controls, with the buffer, phase
generator, bias, drawn array and readout; a 10 mV/ns ramp and four DC levels between the
comparison's in each cell, and one longer hold for the droop) and from the noise bench
(`measure/model.py`). These are the sets released in `model/params`, from `signoff sim
signoff/turnstile.toml model_blocks` at the five corners on the tree of 3fbe2a3:

| corner | gain | curvature (1/V) | pedestal (mV) | t_ap (ns) | droop (mV/µs) | τ read (ns) | noise (µV) |
|---|---|---|---|---|---|---|---|
| tt | 0.99948 | 0.00122 | 0.21 | 0.25 | -0.0005 | 6.48 | 169.7 |
| ss | 0.99988 | -0.00434 | 1.49 | 0.19 | -0.0125 | 8.14 | 144.5 |
| ff | 1.00028 | -0.00070 | -1.52 | 0.20 | 0.0181 | 4.90 | 198.2 |
| sf | 1.00002 | -0.00100 | -1.11 | -0.05 | -0.0055 | 6.56 | 154.5 |
| fs | 0.99969 | 0.00063 | 1.06 | 0.39 | 0.0051 | 6.22 | 184.3 |

The agreement is the largest difference over the 15 reads of the transistor channel at 0.6,
0.85, 1.1, 1.35 and 1.6 V (row model_agreement, at most 1 mV), in the results table at every
corner; while a corner misses, the row is open in `signoff/pending`. The channel's cells read a
few tenths of a mV apart, without mismatch, and the released sets carry one pedestal for all
cells, taken from three cells. The model supports a pedestal for each cell.

The logic's own bench (`tb/turnstile_model_tb.sv`, `make logic-bench`) runs sca_ctrl inside the
model in Icarus and checks it against a reference of its own: the write pointer skipping held
cells, every latency code (4 to 12 as given, lower and higher codes clamped), three reads a
trigger, trig_lost while busy, before ready and for overwritten samples, SLEEP entered and left
during a hold and during a read, and rd_en held low. In `signoff sim signoff/turnstile.toml logic
flow` at commit 023e74f it made 10,078 checks of 53 kinds (one kind for each latency code) with
no failure (rows logic_bench, logic_checks). The planted fault valid_cleared_late (a sample's valid
bit cleared one cycle late) fails it.

sca_ctrl goes through the kit's stock OpenROAD flow (`flow/run.sh`, `make flow`) at 40 MHz, with
the slow and fast timing corners and a 5 % derate on cells and nets. In the same run it placed
1,788 cells (21,876 µm²) in a 44,092 µm² block and routed them with no DRC or antenna violation
(flow_violations 0). The worst slacks are hold slacks, 0.318 ns at the slow corner and 0.107 ns
at the fast one (flow_slack_slow, flow_slack_fast); the setup slacks are 4.902 and 6.317 ns. The
flow took 281 s of wall time and 406 s of CPU time. The picture shows the routed block from that
flow (`make flow-plot`).

![sca_ctrl routed](../docs/sca_ctrl_routed.png)

The flow's final power report, without simulated activity (its default toggle rates), gives
0.87 mW for the logic at the slow corner and 1.33 mW at the fast one, of which the clock tree and
the flip-flops take about two thirds. That power is not in the RUN power row, whose
decks run the logic as RTL, and the logic does not gate its own clock in SLEEP. So the macro's
RUN power with its logic is above the 8 mW of the specification at typical by this estimate, and
clk must be stopped outside the macro to bring the logic to leakage in SLEEP. Both stay open in
`signoff/pending`.

## Cost of the benches

ngspice's analysis time, the unit of CI's time, summed from the run logs of the `.ci/run` on a
clean clone of 01b5882 (491 CPU minutes in all, 3,926 s of wall time on 8 cores).

| bench | runs | CPU minutes | what one run simulates |
|---|---|---|---|
| pedestal | 15 | 153.6 | the analog part, 16 cells under their own controls, on the logic's replayed outputs, 2.09 µs, six triggers at 1.1 V (three mismatch seeds a corner) |
| model | 15 | 114.5 | the channel with its logic at the five comparison levels (2.37 µs), the few-cell deck of the parameters (2.02 µs) and the noise bench |
| channel | 5 | 89.0 | the channel with its logic, 3.07 µs: three staircase triggers and four shaper pulses |
| wake | 5 | 70.1 | the channel with its logic, 1.1 µs of SLEEP, then run, 3.02 µs in all |
| droop | 5 | 30.5 | three cells under their own controls, 3.19 µs, held at 85 °C |
| skew_timing | 5 | 9.0 | the phase generator with three cell controls, the others' gates lumped |
| model_blocks | 4 | 7.9 | the few-cell and noise decks at tt, and under its planted fault |
| every other block bench | 70 | 16.7 | |

The logic's bench takes a few seconds of Icarus, and its flow about 7 CPU minutes of OpenROAD.

## Curves

The transfer at the nine staircase levels, at each corner, from the channel runs of the
`.ci/run` on a clean clone of 01b5882. The top panel shows the read value less the written
level, that is the channel's pedestal and gain error; the written level is the shaper's output at
the sampling instant that the trigger and latency predict. The bottom panel shows the INL to the
endpoint line, at most 1.03 mV (ss).

![read value less written level, and INL](../docs/transfer_inl.png)

Each cell's pedestal, read less the DC input of 1.1 V, for 16 cells, three mismatch seeds and
five corners, from the pedestal runs of the same run. On the left as read, on the right less its
own run's mean. The mismatch draw moves the whole channel by −3.1 to +5.2 mV over these 15 runs,
a seed giving much the same offset at every corner, while the cells spread about their run's
mean with a sigma of 0.22 to 0.37 mV. A per-cell correction indexed by rd_addr can remove the
cells' part; the common part is an offset of the channel.

![cell pedestals](../docs/pedestal_cells.png)

The input-referred noise density at tt in the track (write) configuration, less the shaper's
1 kΩ, and in the read configuration, from `.noise` between 1 kHz and 10 GHz, with sca_bias
biasing the amplifiers, from the noise run at tt of the same `.ci/run` (track 121.9 µV, read
108.8 µV, total 169.7 µV). The reset kT/C frozen on rinv is added to the total and is not in the
curves, and the shaper's 1 kΩ (dashed) is the source's, not the channel's. ngspice has no
periodic noise analysis, so the figure of this clocked circuit is an estimate.

![input-referred noise density](../docs/noise_spectrum.png)

The channel at typical, in the same run: the shaper's output and every sample read back at the
instant its trigger and the latency predict, and each read's error after the aperture delay
fitted on the three circled leading-edge reads and the pedestal.

![channel at typical](../docs/channel_tt.png)

### Aperture delay against slope

The aperture delay t_ap (a cell keeps vin at the rising edge less t_ap) depends on the input's
slope: the input buffer's tail node follows vin, and its tail source's gate-drain capacitance
moves the tail current during a fast edge, so rising edges are sampled later and falling edges
earlier than slow ones (docs/failures.md). The curve is from the aperture bench
(`signoff/records/records.toml`, cells 0 to 2 under their own controls, ramps of 10 to 100 mV/ns
up and down through 1.1 V and the 1.0 V pulse's leading edge 2, 6 and 11 ns in), `make aperture`
at the five corners on the tree of e0389a9:

| corner | up 10 | up 30 | up 60 | up 100 | down 10 | down 100 | pulse edge ~106 mV/ns | channel fit (34 to 98 mV/ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.31 | 0.32 | 0.39 | 0.43 | 0.16 | 0.12 | 0.39 | 0.39 |
| ss | 0.10 | 0.22 | 0.33 | 0.43 | 0.06 | −0.05 | 0.26 | 0.28 |
| ff | 0.24 | 0.24 | 0.27 | 0.28 | 0.10 | 0.09 | 0.33 | 0.30 |
| sf | −0.04 | −0.02 | 0.06 | 0.11 | −0.19 | −0.24 | 0.06 | 0.04 |
| fs | 0.42 | 0.43 | 0.48 | 0.51 | 0.27 | 0.24 | 0.50 | 0.51 |

All in ns; the last column is the channel bench's own fit in the `.ci/run` of 01b5882. At ss a
rising edge at 100 mV/ns is sampled 0.33 ns later than one at 10 mV/ns, and falling edges 0.48 ns
earlier than rising ones at that slope: one aperture delay cannot serve every edge there, which
is why the function row misses at ss.

![aperture delay against slope](../docs/aperture_slope.png)

The storage array is drawn in Magic by `layout/sca_array.tcl`: eighteen identical 28 × 74 µm
tiles, a dummy at each end, 37,145 µm² in all. The picture shows the left dummy and cells 0 to 2,
the capacitor at the bottom of each tile, its switches above it, then the buses.

![the array's layout, left end](../docs/sca_array_layout.png)

The curves are drawn by `python3 -m measure.plot_datasheet RUN_ROOT docs [NOISE_ROOT]`, the
channel plot by `measure/plot_channel.py`, and the two layouts by `measure/plot_layout.py` and
`measure/plot_routed.py`.
