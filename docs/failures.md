# Design failures

Each entry is a failure met while designing, its cause and its fix. Block figures come from
`signoff sim` runs of the block's own bench at the corners named; channel figures from cut-down
copies of the tt channel deck run by hand with ngspice, as each entry says.

## sca_buffer, sca_readout
- **Loop gain 52–57 dB at 0.6 V input.** The second stage's mirror device was not at the first
  stage load's length and current density, so the first-stage output sat 35 mV above the mirror
  node. Fix: the device at the load's length and density; the nodes now track within 2 mV.
- **Slow settling tail hidden by a high phase margin.** A 0.85 kΩ nulling resistor put the zero
  below crossover: 100° of margin, but a 2.5 ns tail stretched settling to 20.4 ns at ss. Fix:
  about 0.5 kΩ (zero near twice the GBW), 8.5 ns.
- **Optimistic phase margin.** With the (−) input tied to wbus inside the buffer, the bench could
  only estimate the loop gain from the closed loop, which reads 5–20° high because the mirror pole
  is in the (−) path alone. Fix: feedback pins (wfb, rfb) closed at the channel level, so the
  benches break the loop with a real probe.
- **Phase margin 37–50° on the real write bus.** The buffer was sized for 0.5 pF, but sixteen
  write switches of about 97 fF each and the wiring make 1.85 pF, and a tracking cell adds 1 pF.
  Fix: output stage doubled to 1 mA, minimum-length second-stage mirror, Cc 4 pF, Rz 0.28 kΩ:
  63.7° or more at all five corners.
- **Noise dominated by the nulling resistors.** Rz's thermal noise reaches the output at roughly
  kT·Rz·gm2/CL (61 µV at 0.9 kΩ in the readout), and a larger buffer Cc alone made the track term
  worse. Fix: smaller Rz with larger Cc (readout 3 pF and 0.48 kΩ, buffer 4 pF and 0.28 kΩ); the
  total fell from 193–234 µV to 148–186 µV.
- **Loop bench without an operating point.** The held plates of the off cells float, gmin and
  source stepping fail, and the run fell back to a 60 s transient operating point. Fix:
  `.options rshunt=1e10` in that deck (a 16 Hz corner on 1 pF, far below the loop's band).
- **Coupled probe copies.** Readout probe copies that shared one vrefr source through its 50 Ω
  coupled their injections and read 38° instead of 88°. Fix: one reference source per copy.
- **Slow settling tail after the buffer's output stage was halved** for the 0.67 pF bus: 0.33 mV
  at ss, flat from 16 to 22 ns. After each kick pgate keeps an offset that decays with
  Rb·(Cb + the pull-up's gate), about 50 ns; halving Rb made it 1.2 mV. Fix: Rb about 100 kΩ,
  0.114 mV at ss (buffer_settle).
- **A class-A buffer output** (pgate tied to ib) woke in 0.07 µs but settled to 4.7 mV at ss,
  because the fixed pull-up current slews the kick and stage1 saturates. Fix: class AB kept.
- **Holding the buffer's stage1 near vdd − |Vt| in SLEEP,** to wake faster, drew 24–50 µA through
  the input pair and the mirror. Fix: stage1 goes to vss in SLEEP.
- **Buffer wake-up 0.31–0.54 µs (open).** pd lifts pgate to vdd to turn the pull-up off, and pgate
  returns through the same slow network that sets the settling tail. A switch across Rb for a
  moment after pd falls, as the readout has, is the next step (row buffer_wake).
- **Readout slow to wake after a real SLEEP.** With pgate at vdd and stage1 at vss, Cb had to lose
  about 1.8 V of charge through Rb into the bias's 10 µA, about 260 ns, and the reset level stayed
  2 mV off for over 1 µs. Shorting Rb alone did not help, since the bias current still had to move
  Cb's charge. Fix: for about 100 ns after pd falls Rb is shorted while a 9× copy of the bias
  diode and a 27 kΩ sink hold ib; within 1 mV in 77–111 ns at every corner (readout_sleep).
- **rhigh unfit for the readout's wake delay:** its sheet resistance and temperature coefficient
  spread the delay 2.2× over the corners. Fix: rppd with a MIM.
- **Large steps starve the readout's tail.** When stage1 jumps, Cb lifts pgate, Rb then
  feeds the bias sink from pgate and MB turns off. Moving Rb onto its own 5 µA copy kept the tail
  clean but slowed pgate (vss-start read error 0.7 to 14 mV); a 12.5 kΩ Rb starved it harder
  (8.9 mV). Both reverted (attempts 1 and 2 on row rail_start_read).
- **A read that starts with vout at a rail (row rail_start_read).** From vdd the reset window of
  about 22 ns is too short to slew vout to 1.1 V at tail current over Cc (about 65 V/µs, 33 ns),
  and the nMOS reset switch caps rinv near vdd − Vth: the read was 698 to 2,657 mV off. From vss
  it was 0.24–6.2 mV off, because Cb relaxes over about 260 ns and the first stage's low gain lets
  stage1's level reach the output.
- **Attempt 3: the class-AB bias sampled only during reset.** Rb on its own diode copy of the
  bias, switched in only during reset, with a 1 MΩ keeper, so pgate floated during the read. At tt
  the vss start read +30 mV and the vdd start −0.62 V: a Cb left displaced keeps stage1 about
  0.5 V off, which moves the amplifier's offset (read by the flip-around, since the cell is written
  against vref) by about 4 mV, and from vdd the tail still slewed too slowly. Reverted.
- **Attempt 4: a tail boost during reset.** A switched ×5 tail copy, first with detectors on the
  mirror node (it latched on, since the boosted balance current passed fixed thresholds), then with
  window comparators: tt 0.24, ss 2.6, ff 0.03, sf 0.23, fs 0.83 mV. Releasing the boost
  overshoots by 30–60 mV and, with a 3 ns settling constant, the 8–10 ns left of the reset cannot
  get within 1 mV at the cold corners. Reverted. Tying pgate to ib during reset (checked with an
  ideal source only) makes the output stage class A there and the reset phase margin 53°.
- **Fix: recover from the rail before the reset.** Two window comparators on rinv against vrefr
  (about ±30 mV) start a 2.5 µA ramp on 96 fF; some 55 ns (an estimate) after rinv leaves the
  window, and only while phx is low, stage1 is tied to the mirror node (so stage1, Cb and Cc sit at
  their working charge) and a 20 µm switch ties rout to vrefr. The reset then starts from the
  normal state: 0.07 to 0.30 mV over the five corners (rail_start, signoff sim at each corner),
  for 8.6 µA more at tt. A rail state shorter than the ramp is not caught, and in it the switch
  dumps up to about 4 pC into vrefr once.
- **The 0.84 mA buffer slewed through the pulse peak at ss.** Its first stage slewed at about
  57 mV/ns against the 1.0 V shaper pulse's 124 mV/ns at its start, and the peak sample read
  30 mV low in write_pulse at ss (tt −2.6 mV). Fix: a 0.64 mA tail on a 2.8 pF Miller capacitor
  with a 200 µm input pair, about 0.23 V/ns at tt; the peak error is −2.9 to +0.7 mV over the five
  corners with the buffer at 1.27 mA at tt (write_pulse, buffer_loop, noise, signoff sim at each
  corner).
- **A larger Cb slowed the buffer's wake-up.** Scaling Cb with the pull-up to 0.84 pF stretched the
  recovery after power-down to 0.61 µs at ss. Fix: Cb kept at 0.6 pF, 0.49 µs.
- **The simulator's tolerance inflates fast-pulse errors.** At reltol 2e-3 with trapezoidal steps
  the held samples of write_pulse carry about 1 mV of step-control error (peak −3.5 against
  −2.6 mV at 1e-4, where trapezoidal and gear agree). write_pulse runs at 1e-4; the channel decks
  keep 2e-3 for CPU time, so part of their match figure is this error.

- **The drawn write bus read the 1 V pulse's peak too low at ss (function 6.67 mV against 5).**
  The extraction adds about 225 fF of wiring to wbus and the held cells' top plates couple to it;
  on write_pulse at ss the peak read −5.5 mV against −4.3 mV with the schematic's devices alone,
  and the channel at ss matched to 6.67 mV. The error goes as the square of the write path's time
  constant, and the well-damped loop at ss (PM 80°) makes it worse. Attempt 1: Miller 2.5 pF with
  a 5 % longer Rz (write_pulse −4.0 mV at ss, PM 61.6° at ff, noise 198.1 µV at ff): the ss
  channel matched to 5.10 mV. 2.34 pF gave −2.9 mV but PM 58° at ff and, with a longer Rz to mend
  that, noise 201 µV at ff. Attempt 2: the tail 15 % larger (74× MB): write_pulse −3.6 mV at ss,
  PM 60.6° at ff, noise 198.7 µV at ff, buffer wake-up 0.49 µs at ss, 1.36 mA at tt. Every one of
  those is now within a degree, a few µV or a few ns of its row.

## Noise bench
- **Per-device noise totals are wrong for the kit's OSDI models** (Rz showed 720 µV of a 152 µV
  total). Fix: only `onoise_total` and plain resistors' totals are used.
- **The rppd known answer read 9.3 against 6.7 nV/√Hz** because 10 µA of DC current added flicker
  noise at 1 kHz. Fix: no DC current, with R taken from the AC transfer impedance.

## sca_bias, sca_skew
- **t_gap spread 2.6–3.6 ns.** A current-starved stage on ib set it, its threshold follows vdd, and
  the bias moves 7.5–14 µA over corners. Fix: an rppd RC ramp into a high-threshold inverter,
  2.74–3.20 ns.
- **pt's gap differed from pb's by up to 0.4 ns** with one starved inverter setting t_skew, as the
  next inverter's threshold moves with process and supply. Fix: two starved stages, so each edge
  sees one up-ramp and one down-ramp; the gaps agree within 0.05 ns.
- **g fell 0.1 ns after pb rose** when made by a NOR and two inverters, so the latch window
  overlapped the switch closing. Fix: the NOR drives g directly with strong pull-downs; margin
  0.24 ns or more.
- **Break-before-make of 0.62 ns at tt.** The phx pull-up starved at 1× ib started rising while phr
  was still falling. Fix: starved at 0.4× ib, 1.44 ns or more at every corner.
- **A shared resistor in the reset level shifter made phr rise 11 ns late at sf,** the falling side
  draining the node the rising side charged. Fix: one rhigh resistor a side; break-before-make
  3.24 ns at sf.
- **A MIM capacitor for the gap ramp spread t_gap to 2.69–3.47 ns,** because rppd and MIM both go
  high at ss and low at ff. Fix: a 6×6 µm MOS gate capacitor, 2.92–3.15 ns.
- **pb's gap was 0.2 ns longer than ptb's** when g was passed from pbb, whose falling edge alone
  carried the g line. Fix: g = NOR(pb_pre, pt) with 24 µm pull-downs, 0.26 ns of margin or more.
- **SLEEP drew 32 µA from vdd** (wake deck at tt, vdd 32.0 µA and vddl 1.7 µA, 1.04 to 1.14 µs
  into SLEEP) once both amplifiers were powered down: the running clock still swung the phase
  generator, its gap capacitor above all. Fix: two nMOS gated by pd stop the clock's level
  shifter in SLEEP; the wake deck at tt then reads 1.06 µA.

## sca_array, sca_cellctl
- **No operating point at −30 °C (cell bench).** In SLEEP every cell's plates float on fA of leakage, and gmin
  and source stepping both failed. Fix: the block bench closes the write switches for the first
  1.8 ns; the channel decks start the plates at the reference with `.ic`.
- **Latch never deselected at sf.** With a 1.1 ns g window, 4 µm pull-downs gated at 1.08 V lost to
  the cross-coupled pMOS, and sel also carried the gate loads, so the old cell went on writing.
  Fix: 8 µm pull-downs, 0.4/0.6 µm cross pMOS, and an inverter buffering sel.
- **Write switch flatness 28.7 Ω at ss instead of 25 Ω.** It was sized from 1 µm devices, and
  narrow hv nMOS are about 25 % stronger per µm than wide multi-finger ones. Fix: sized with the
  real finger width (100/200 µm, ng = 10): 25.0 Ω.
- **Settling probe on the wrong edge at fs.** wt lagged pt by 1.06 ns through three stages, so the
  probe 20 ns after the top switch closed landed on pb's falling edge. Fix: a wider NOR and wtb
  driver bring wt within 0.57 ns of pt; the cell tracks about 20.6 ns.
- **A wider write pair with its well at vdd cannot make the bus small.** At ss the nMOS alone
  carries 0.6–1.3 V, and flatness within 30 Ω then needs R(0.6 V) of 21 Ω or less, about 97 fF of
  off switch a cell (1.85 pF of bus). Fix: the pMOS well is switched to T while the gate is on
  and to vdd while it is off, so the pMOS has no body effect and takes over the top of the span:
  16/56 µm, 23 fF a cell, 0.67 pF of bus, flatness 20.1 Ω at ss (cell_rw at every corner).
- **R_top + R_bot 332 Ω at fs with the small top switch,** the 14 µm bottom switch alone being
  219 Ω there. Fix: bottom switch 20 µm (153 Ω at fs, 284 Ω in all). It adds about 1.5 mV of
  signal-independent pedestal per µm.
- **A cell control of 23 MOS gave a signal-dependent pedestal in the channel.** Pass-gate write
  gates (wtb passed from ptb, wb passed from pb), common-gate level shifters and a phase generator
  of 56 MOS held every block row at all five corners, but the tt channel run read −2.4 mV per volt
  of input (+1.5 mV at 0.6 V, −0.9 mV at 1.6 V) and matched to 6.44 mV instead of 4.02 mV,
  missing the 5 mV row. On cell_rw copies at three bus levels the held V(T)−V(B) moved 4.0 mV over
  1 V against 1.4 mV with the 36 MOS control. The cause was not found in the time. Fix for now:
  the 36 MOS cell control is kept (its unused gb port dropped) under the new phase generator,
  which matched to 3.81 mV at tt; the smaller control stays in the history (commit 07a1751).
- **The 23 MOS control's read gain error came from a floating rd** (found later, cell_rw and
  rail_start copies with 16 controls and the whole array). With rd passed from phr and pulled low
  only by phrb, an unread cell's rd floats while phr is high, follows rout through the read nMOS's
  overlap and kicks rinv through the bottom read switch: 15 such cells made −2.7 mV between reads
  of 1.6 and 0.6 V. An nMOS on rsb holding rd low brought it to −0.045 mV (−0.053 mV with the
  36 MOS control). The 4.0 mV spread of held V(T)−V(B) in cell_rw was mostly T's jump after
  sampling, which the readout does not read (it reads B's charge: 0.5 mV); a stronger wt pull-down
  (10/8 µm) flattened it to 1.1 mV. A 1 µm pMOS on en keeps a deselected cell's wtb at vdd when a
  bench starts in RUN.
- **The 25 MOS control so built held every cell_rw and skew_timing row at all five corners and
  saved 23 % of the channel deck's time at ss (1,069 against 1,381 s), but was withdrawn again.**
  With the drawn array and the merged readout it lost the held cell in rail_start at ff (vss
  start) and fs (vdd start), 0.52 V off: the cell was rewritten to the bus level after the
  operating point, which the 36 MOS control never does there. And it read the 1 V pulse's peak
  about 0.5 to 1 mV lower at ss (write_pulse −5.08 against −4.01 mV; channel 5.56 against
  5.10 mV), its wt and wtb passed from the phase lines joining the bus more slowly. It stays in the
  history (merge of branch h-ctl3).
- **In the smaller control, the held value depended on the level when the top pMOS opened last**
  (9.6 mV between 0.6 and 1.6 V): at 0.6 V the pMOS is already off, so T's jump depends on level.
  Fix there: wtb from ptb and wt inverted from it, so the nMOS opens last (1.25 mV).
- **Deselected latches came up selected at sf** in the phase-generator bench's operating point,
  with 8 µm common-gate pull-downs and 2 µm feet at a 1.08 V gate. Fix: 10 µm pull-downs, 4 µm
  feet, and 50 Ω select sources in the bench.

## sca_array layout
Each entry from `make layout` (Magic's own check as it draws) and `signoff extract` or
`signoff run signoff/sca_array.toml` (the kit's KLayout deck and the match against
spice/sca_array.spice).
- **rinv reached no device.** The vss plane under rinv is drawn with a hole for rinv's riser, and
  erasing Metal3 for the hole also erased the via2 and via3 of the riser drawn before it; the match
  found rinv without its 16 Mrb sources. Fix: each tile draws its buses first.
- **Mwv's source open.** The vdd tap's Metal1 stopped at the diffusion and missed the bar that
  joins Mwv's source, so the match found 16 pMOS with a source of their own. Fix: the tap's
  Metal1 runs down to the bar.
- **TopMetal1 short of its TopVia1** (TV1.d, 18 places): the top plate's tab ended 0.29 µm past
  the via. Fix: 0.49 µm.
- **6,088 via enclosure errors in Magic's check while drawing, none in the GDS.** The vias were
  painted as large as their 0.3 µm pads, and Magic reads a via tile as the cut with its least
  enclosure, so it looked for metal outside the pads. Fix: 0.2 µm via tiles inside 0.3 µm pads;
  `make layout` now fails unless Magic counts zero.

- **The planted fault write_well_at_vdd crashed instead of failing its row** (CI sign-off of
  commit 2515242). The patched schematic no longer matches the drawn array, so the extraction kept
  Magic's own net names, and cell_rw's probe of cell 0's plates inside the array found no vector.
  Fix: cell_rw writes a single sca_cell on the array's buses and probes its plates as bench nodes;
  with the fault it reads 43.4 Ω at tt and 100.9 Ω at ss against 30 (signoff sim on a patched
  copy).

## Channel decks
- **A channel run took over two hours of CPU.** About 850 PSP devices, and with gear steps at
  reltol 1e-4 the solver took about 860 time points a clock cycle (median step 10 ps), at about
  60 ms a point: the first 400 ns of the tt channel deck (commit f6bf24e) cost 786 s. The kit's MIM series resistor was not the cause (a plain
  capacitor gave the same count). Fix: trapezoidal steps at reltol 2e-3, 2.8 times faster; on
  the first 150 ns of the tt channel deck (commit f6bf24e, both runs by hand), a held cell then
  differs from the gear-1e-4 run by at most 0.16 mV. The decks were also shortened (a wake-up count of 16 cycles in the channel, pedestal and
  droop decks, the fewest triggers each figure needs).
- **Segmentation fault with `.ic` on the cells' plates** while a stand-in phase generator built
  from XSPICE gates was in the deck; with the transistor-level phase generator `.ic` runs.
- **No operating point at ss and sf.** With the cells' plates started at the reference by `.ic`,
  gmin and source stepping still failed at −30 °C in the pedestal deck (every mismatch sample at
  ss) and the channel deck at sf. Fix: `rshunt=1e12` in the simulator options, a 1 TΩ path from
  every node; the operating point then converges at both corners.
- **Channel decks still cost about 5 CPU minutes a simulated µs.** `rusage all` on the first
  700 ns of the tt channel deck (tree of commit ffbc7ca, ngspice alone on the machine): 6,050
  accepted and 2,221 rejected time points, 30,887 Newton iterations, 5,989 equations; 192 s of
  analysis, of which 140 s loading devices, 31 s factoring and 8 s solving. The points gather in
  the 6 ns after each rising edge (about 130 a cycle: the sampling sequence, the next cell
  joining the bus) and the 4 ns after each falling edge (about 65: the logic's outputs and the
  select shifters). On the first 450 ns, one run each: trtol 20, bypass and itl4 30 changed no
  step count; abstol 1e-9 with vntol 10 µV saved 1 %; gear at 2e-3 took 26 % longer; gear at
  1e-4 took 3.1 times as long, and the held values of trapezoidal steps at 2e-3 stayed within
  0.09–0.24 mV of it. So the levers are devices and simulated time, not solver settings.
- **The model benches pushed CI past its time.** In the `.ci/run` of 904dd14 the channel
  sign-off took 6,837 s before its planted faults: the five model benches started only after 71
  minutes (signoff takes the benches in the order of the locked rows) and each ran its path and
  comparison decks one after the other, 33 minutes under full load. Fix: each model bench runs
  its decks side by side (68371e0), about 10 minutes sooner by estimate; not yet seen in a whole
  run. Still open: the whole sign-off is about 740 CPU minutes.

- **The pedestal deck on replayed logic bits read cells up to 3 mV off.** The deck that drives
  the analog part with the logic's own outputs, replayed from the logic simulated alone
  (benches/core_bench.inc, commit a3f450f), has no XSPICE device, so ngspice kept its default
  trtol of 7, where every d_cosim deck runs at 1. Without mismatch at tt it gave a sigma of
  1.035 mV and a spread of 3.40 mV, four reads +1.8 to +1.9 mV above the rest and cell 1 read
  twice 3.3 mV apart (296 s of analysis), and in CI one sf sample stopped on "timestep too
  small" at 329 ns. Fix: trtol=1 in core_bench.inc and in the few-cell decks, as the d_cosim
  decks have it: 0.226 mV sigma, 0.627 mV spread, 605 s (`signoff sim ... pedestal --corner tt
  --samples 0`, by hand on a3f450f without and with it). The path deck of the model's attempt 6
  below was such a deck too, which may be why its pedestal was 3.3 to 3.8 mV off the channel's.
- **The 1.1 µs of SLEEP in the wake deck cannot be shortened.** The deck starts in SLEEP from its
  operating point, yet 0.13 to 0.23 µs in it the SLEEP current is still 2.89 µA against
  1.07 µA after 1 µs, and the SLEEP part costs little: the deck with 10 SLEEP cycles took 603 s
  against 672 s (wake at tt, by hand on a3f450f). It stays at 46 cycles.

## sca_ctrl through the OpenROAD flow

- **The logic is about 22,000 µm² of cells, against an aim of a few thousand.** Synthesis alone
  gives 19,900 µm²: 177 flip-flops of 49 µm² each make 8,700 of it, about 90 of them in the
  15-deep sample history, and the lookups into that history by latency make wide multiplexers.
  Area mapping (`ABC_AREA`) saved 2 %. Not mended: only a smaller history in the RTL would change
  it, and the routed block still meets both corners.
- **An empty antenna report looks like a missing one.** The flow's `drt_antennas.log` is empty
  when there is no violation. Fix: flow/run.sh reads the counts from the flow's metrics
  (`5_2_route.json`) and stops when a key is missing.
- **The placer raised the density.** At 65 % utilisation it raised a placement density of 0.70
  (and 0.75) to 0.77 itself. Fix: 0.80.

## The real-number model and the logic's bench

- **Locals initialised in their declaration inside always blocks and automatic functions.** In
  Icarus such an initialiser runs once, so a later read used a stale cell, and in the vin
  interpolation vvp crashed. Fix: declare at the top of the block or function, assign in its body.
- **A ramp after a flat stretch was sampled wrong.** The model sees only changes of vin, so the
  first point of a ramp was joined to the start of the flat stretch (a few tenths of a mV at
  4 mV/ns). Fix: the replay testbench nudges the point that ends a flat stretch by 1 pV.
- **Icarus reads `"\r"` as a plain `r`**, so the parameter reader cut `curvature_per_v` at its
  first r. Fix: compare bytes with 8'd10 and 8'd13.
- **The replay's logic never saw a reset.** `logic rst_n = 1'b0` makes no event at time 0. Fix:
  rst_n starts unknown and is driven low at time 0.
- **A race in the logic's bench.** Reading the bench's cycle count right after `@(posedge clk)`
  raced the reference model's update, so one trigger landed a cycle late. Fix: every wait ends
  1 ns after the edge.
- **The first directed overwrite case missed the planted fault** (a valid bit cleared one cycle
  late), because its triggers always found an older overwrite as well. Fix: the bench stalls the
  second read so that 14 cells turn, then triggers at the first free edge with L = 12, where the
  only overwrite is by the sample put on wsel just before the trigger.

## Datasheet curves

- **`let plot.vector = …` does not put the vector into that plot** in ngspice, so the noise
  bench's `write` found nothing and its rows read "not measured". Fix: build each vector while its
  own plot is current, then copy it with `let v = {$plot}.v`.
- **ngspice's plot names are not fixed** (the spectrum was in `noise2`). Fix: `setplot previous`
  straight after each `noise`, and back to the saved `$curplot`.
- **The pedestal histogram as read has two humps**: the mismatch draw moves the whole channel by
  −3.3 to +5.0 mV, while cells spread about their run's mean by 0.21–0.34 mV. The plot shows both.

## The model's agreement with the transistor channel

The row model_agreement compares the model, with the parameters that the path deck of the same
corner gives, with the transistor channel deck `model_channel` (16 cells, five levels over 0.6
to 1.6 V, three reads a trigger), read by read. The figures of attempts 1 to 5 are from
`signoff sim signoff/turnstile.toml model --corner tt` on the working trees of each attempt.

- **The channel's read depends on more than the cell and the level.** A read moves by up to
  3 mV with the samples written around it (neighbours stepping 0.5 V), and by a few tenths of a
  mV with its place in the trigger (slot 2 about 0.35 mV lower in the pedestal bench). A model
  with one gain, one curvature and one pedestal cannot follow that to 1 mV.
- Attempt 1: a path deck awake from the operating point, four cells written once. Errors −0.9
  to −2.2 mV.
- Attempt 2: the same after one rotation of writes before the measured ones. Errors −0.14 to
  −2.09 mV.
- Attempt 3: all 16 cells in the path deck, each with its own pedestal. Errors −0.52 to −2.79 mV.
- Attempt 4: the path deck driven by the logic's own select pattern (replayed from the model),
  with a pedestal for each read slot, and levels stepping every cycle. Errors −1.6 to +2.5 mV.
- Attempt 5: DC levels held for three samples (before, at and after the read sample) so that
  neighbours match the channel's triggers, a pedestal per slot, one gain and curvature fitted by
  least squares: fit residual 1.37 mV, the slot-1 reads at 1.6 and 0.6 V were 2.3 and 1.0 mV off
  the common line.
- Attempt 6: each slot with a gain and curvature of its own as well, fitted exactly from the
  slot's three levels (commit 023e74f, all five corners): 1.28 (fs) to 4.80 mV (ss). At ss the
  path deck's pedestal was +5.1 mV against about +1.3 mV in the channel, at ff −4.8 against
  −1.5. So the path deck itself read differently from the channel: it ran the analog part awake
  from the operating point with the logic's selects replayed as sources, where the channel
  starts in SLEEP and runs its logic through d_cosim.
- Attempt 7: the path deck became the whole channel with its logic, on the comparison deck's
  bench, four triggers at 1.1, 1.6 and 0.6 V and on the ramp (commit 9b61c45, all five corners):
  1.04 (tt), 0.76 (ss), 1.27 (ff), 1.15 (sf) and 1.01 mV (fs). The pedestals now agree within
  about 0.3 mV.
- **What is left follows the cell.** Read by read, the errors of attempt 7 stay within ±0.7 mV,
  and a cell read twice in the comparison deck (cells 1, 3 and 15, in different slots and at
  different levels) is off by much the same amount both times. So the extracted channel has a
  pedestal of its own in each cell, without mismatch, of a few tenths of a mV. The path deck reads
  only ten of the sixteen cells (eight at a DC level), and fits each slot exactly through three cells, so a cell's
  offset becomes that slot's gain or curvature. The records show it too: with the
  sets of attempt 7, `make model-records` gave an endpoint INL of 1.95 mV over 1,001 levels at
  tt, where the channel's own staircase reads 0.56 mV.
- Attempt 8: one pedestal, gain and curvature fitted by least squares over the nine DC reads, the
  slot terms left at zero (commit efbda4e, all five corners): 0.74 (tt), 1.18 (ss), 0.94 (ff),
  0.87 (sf) and 0.84 mV (fs). The records' INL is now 0.056 mV. ss still misses: its cell 6,
  read first at 0.6 V, is 1.2 mV below the model. At every corner cells 0, 5 and 8 read 0.4 to
  0.9 mV below the model, and cell 4 reads 0.1 to 0.7 mV above it.
- Next: a pedestal for each cell (the model has `pedestal_mv[c]`). Reaching all sixteen cells
  needs seven DC triggers, a path deck of about 3.4 µs instead of 2.1 µs and about 60 more CPU
  minutes in CI, unless the path and comparison decks become one deck. model_agreement stays
  in `signoff/pending` with the figures of attempt 8.
- Attempt 9: the parameters from a few-cell deck (benches/model_cells.sp: cells 0 to 2 under
  their own controls, the buffer, phase generator, bias, drawn array and readout, trtol=1), a
  10 mV/ns ramp and then 0.725, 0.975, 1.225 and 1.475 V in each cell, none a comparison
  level; the comparison deck holds only the five comparison levels (2.37 µs instead of
  3.67 µs, 801 s at tt). At tt: pedestal 0.21 mV, gain 0.99948, curvature 0.0012 /V, t_ap
  0.25 ns, fit residual 0.67 mV over the thirteen DC reads (three cells), agreement 0.95 mV,
  its largest errors cells 8 and 6 at 0.6 V (+0.95 and +0.81 mV) and cell 14 at 1.6 V
  (−0.60 mV) (`signoff sim ... model --corner tt` on the working tree, parameters recomputed
  by hand from the same run with the droop probe below). In the .ci/run on a clean clone of
  01b5882: 0.95 (tt), 2.30 (ss), 0.66 (ff), 0.91 (sf) and 0.59 mV (fs). At ss the few-cell
  deck fits a curvature of −0.0043 /V, and the channel's three reads of a trigger at 1.6 V
  spread by 3.2 mV (slot 0 −1.24, slot 1 +1.41, slot 2 +2.00 mV against the model) and at 0.6 V
  by 1.7 mV: a slot effect at ss that one pedestal and gain cannot follow.
- **The few-cell deck's operating point meets a singular matrix** on a write switch's internal
  node in its first Newton step; ngspice's gmin stepping then converges, and the run goes on. The
  droop deck, on the same bench, does not meet it. measure/model.py, which failed a run on any
  "singular matrix", now passes one only where "gmin stepping completed" follows it.
- **The few-cell deck's first droop probe read −2.9 and then −0.75 mV per µs.** A probe during
  the first hold sees the bus ramp for the next cells and the neighbours written; a probe after
  the last read still caught a 0.16 mV step of the held plates at the first clock edge after that
  read ended. From 3 ns after that edge to just before the cell's own read (196 ns with nothing
  moving) it reads −0.0005 mV per µs at tt. The old path deck's −0.13 to −0.42 mV per µs were the
  same kind of figure.

## The noise bench with the channel's own bias

The first runs were made on a working copy of commit 023e74f with sca_bias in the noise bench in
place of its ideal 10 µA sinks (signoff sim of noise and the block benches at each corner). The
change went in at commit 023a61c: the noise, buffer_loop and readout_loop benches hold sca_bias
(and the noise bench sca_skew, which makes pdh and phx), the bias core is at 4 µm length, and the
readout has Cc 4.0 pF, a 24× tail, a 43.2 µm mirror and Rz 1.3 µm; noise then reads 144.5 to
198.15 µV over the five corners (signoff sim of noise at 023a61c).

- **The ideal sinks hid 10 µV at ff.** With sca_bias the ff noise read 208.7 µV against 198.7.
  The constant-gm current is 13.97 µA at ff (85 °C, low-corner rppd), and ideal sinks at that
  current gave 204.3 µV. The rest is the bias block's own noise, 42.5 µV in quadrature in the read
  term, copied 20 times by the readout's tail; its 1/f part comes from the beta-multiplier's
  2 × 2 µm diode. Fix found: the bias core at 4 µm length and the readout at Cc 4.0 pF with a 24×
  tail and Rz 1.3 µm, 144.5 to 198.1 µV over the five corners.
- **An RC filter on the readout's tail gate broke the rail-start read.** 50 kΩ of rppd with 4 pF
  of MIM, shorted in SLEEP and in the wake pulse, met the noise row (197.6 µV at ff), but
  readout_wake reached 537 ns at ss and rail_start_read 0.88 to 3.48 mV. A large step lets Rb
  pull ib about 75 mV off for some 20 ns, and the filtered gate holds that error for its time
  constant. Smaller filters (12.5 kΩ with 2 or 1 pF) still read 1.0 to 3.7 mV at tt. Reverted.
- **A larger Cc starves the rail-start read unless the tail grows with it.** Cc 4.0 pF on the 20×
  tail read 29.9 mV at ss; with a 24× tail it reads 0.376 mV.
- **Further trims of the readout for noise margin all broke another row** (each on top of the
  change above, signoff sim at ff and ss on the working tree of 023a61c): 2 pF of MIM from the
  readout's ib to vdd gave 195.95 µV at ff but readout_wake 329 ns at ss, because the wake
  pulse has to charge it; 1 pF of MIM on rout gave 193.3 µV but rail_start_read 0.88 mV at ss;
  a 120 µm input pair gave 196.5 µV but rail_start_read 1.29 mV at ss; Cc 3.5 pF with the 24×
  tail gave 199.93 µV, no margin. None was kept; the noise row has 1.85 µV of margin at ff.

## Bias start-up with its real loads

- **The 2 % band on the bias currents was never reached** in the first bench with the real
  buffer, readout and phase generator on the bias lines: the phase generator's delay line kicks
  every line by about 4 % peak to peak at each clock edge, through the sinks' common gate. Fix:
  each line is judged on its mean over each clock cycle.
- **A cycle mean from before the supply rises was slightly negative at tt**, and the bench's
  failed-measure sentinel (−1) took it for a failure. Fix: the sentinel tests below −0.5 A.
- **The 4 µm bias core starts slower:** after pd is released all three currents reach 3.1 times
  their settled value in the first cycle, and the start takes 0.15 to 0.18 µs, against 0.053 µs
  for the old 2/2 µm core on the same bench (tt). It is within the row's 2 µs and is left so.

## Droop

- **The droop of 0.40 to 0.46 mV per µs was a read-order effect, not leakage.** The read
  switches leave a released cell's floating plates 0.2 to 0.25 V low in common mode, and the
  drawn array couples neighbouring bottom plates by 1.36 fF. When a cell that had been read
  rejoins the bus, its bottom plate jumps back to vref and moves the charge of the neighbour
  sampled just before it by about 1.4 mV per volt. In the old droop deck the second sample of
  a held cell was followed onto the bus by a neighbour that had been read in the first trigger,
  and not the first time. With the fifteen bottom-to-bottom capacitances taken out of the
  extraction, the same deck read 0.019 mV instead of 0.405 mV (tt at 85 °C, by hand on tree
  b915a60); the held plates moved by at most 0.12 mV in either hold, and rshunt of 1e15 instead
  of 1e12 changed nothing. Fix in the bench: one held cell (cell 0) takes both levels in turn,
  between the array's dummy and a cell rewritten every cycle, with no write and no bus change
  while a read is open (benches/droop.sp on benches/cells_bench.inc). The coupling itself is
  still in the array; it bears on the three adjacent cells of a trigger, on the pedestal spread
  of the drawn cells and on the model's agreement (doc/design_review.rst, R21, R22).
- **Two held cells side by side** in the first cut of the few-cell droop bench read +0.45 mV,
  exactly when the released cell 0 rejoined the bus during cell 1's read: the same coupling.

## The aperture delay against slope

- **t_ap rises with slope and differs between rising and falling edges** (make aperture at commit
  1a37c78): from 10 to 100 mV/ns it rises by 0.28 ns at ss, 0.15 at sf, 0.11 at tt, 0.09 at fs
  and 0.04 at ff, and falling edges read 0.14 to 0.49 ns earlier. Cause, found on a buffer-alone
  ramp deck: the tail node of the buffer's input pair follows vin, and the tail source's
  gate-drain capacitance pushes ib by about ±27 mV during a fast edge, so the tail current
  drops on rising edges and rises on falling ones (an even-order error of −12.4 mV at tt and
  −18.8 mV at ss at 100 mV/ns; with the tail's gate driven from an ideal copy of ib, as a check
  only, −0.3 mV at ss). Tried: 1 pF from ib to pgate (ramps flat, but buffer_stability 55.8° at
  ff and buffer_wake 0.559 µs at ss); a 4× buffered bias mirror for the tail (the error only
  halved, for 80 µA more); a class-A pull-up (the error reversed, +5.8 mV). None was kept.
- **So the channel misses function at ss.** With the channel deck reading leading edges of 34 to
  98 mV/ns, CI's run of a3f450f read function at 6.80 mV at ss against 5 (the other corners
  within 5); the channel deck at ss by hand on the tree of 8d538c3 (5.27 mV, before the R19
  readout) read its edge reads +4.1, +3.6 and −3.8 mV off and falling reads down to −5.3 mV
  after the fitted aperture delay. The row stays in
  signoff/pending until the buffer's tail is mended without losing buffer_stability at ff or
  buffer_wake at ss.
