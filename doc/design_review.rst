Design review
=============

The review of the plan gave findings F1 to F8 and cases R1 to R6. The first channel on
transistors gave R7 to R11, the drawn array R12, and the model, the logic's bench and flow and
the datasheet R13 to R16. The review of those landings gave R17 to R24 and H1; R18, R20 and R22
are not taken up in this tree yet (signoff/pending and docs/failures.md say where they stand). Each row gives the failing case, its severity, the fix (or why there
is none), the test or run that covers it, and its status in this tree. "Logic unit bench" is
``tb/sca_ctrl_tb.sv`` (``make ctrl-unit``, row ``ctrl_unit_failures``); "channel bench" is
``benches/channel.sp`` with ``measure/channel.py``.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 24 24 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - After the last read slot, or with rd_en low, a released cell's write switches close while
       its read switches are still on: wbus fights rout and vref fights rinv.
     - critical
     - Each read slot ends itself (reset at ½, connect after 1½, rd_valid at 3½, the ADC samples
       at 4, release at 4½). The cell control refuses a write while rsel is on, and the write
       pointer skips a cell until half a cycle after its rsel falls.
     - Logic unit bench: wsel & rsel = 0 and rsel = 0 when not busy at every edge. Channel bench:
       later triggers rewrite and read the released cells.
     - Unit bench passes. Channel bench: see the README's results.
   * - F2
     - Write charge returned through a shared vref reaches the readout's (+) input, 3–5 mV
       depending on the data being written.
     - high
     - vrefr is a pin of its own for the readout; the ADC samples at clk↑, 20 ns after the last
       write connection.
     - Channel bench: 1.0 V steps are written while a trigger is being read, inside match_mv.
     - In the channel bench.
   * - F3
     - Comparing reads with vin at the bottom switch's opening shows 30–150 mV on pulse slopes,
       while a latency slip of one cycle passes.
     - high
     - Expected instants come from the trigger and L; rd_addr is checked against the cell written;
       t_ap is fitted on two ramps and printed.
     - Channel bench (addr_errors, row channel_cells); measurement tests with a known delayed
       pulse and a one-cycle slip.
     - Tests pass.
   * - F4
     - At ss the buffer and the write switch leave 1.6 mV at 20 ns against 0.5 mV.
     - high
     - Buffer sized at ss; write switch R_top + R_bot ≤ 300 Ω, flat within 30 Ω.
     - settle_mv at every corner; the write switch's resistance over 0.6–1.6 V (cell_rw:
       rtop_ohm, rflat_ohm) at every corner.
     - cell_rw: 25.0 Ω flatness at ss, 259 Ω worst total at fs. Corners of the channel: open.
   * - F5
     - A trigger 150 ns after run at ss is accepted while the bias is still starting.
     - high
     - ready after N_READY cycles; a trigger whose samples were written before ready is refused
       with trig_lost; rst_n is held low until both supplies are in range.
     - Logic unit bench (trigger before ready); wake row.
     - Unit bench passes.
   * - F6
     - Benches too short: reads fell in the wake tail; droop subtracted two different cells.
     - medium
     - Decks read after ready; droop reads the same cells twice, each its own reference.
     - The pedestal, droop and wake benches.
     - Built: pedestal 2.9 µs, droop 2.7 µs, wake 2.0 µs, channel 3.4 µs. To fit CI's time these
       decks (but wake) run the logic with a wake-up count of 16 cycles instead of 74.
   * - F7
     - CI time did not fit.
     - medium
     - One channel deck per corner carries function, INL, settling and RUN power.
     - ``.ci/run`` prints its wall time; the README records a channel run's CPU time.
     - Not met as planned: a simulated µs costs about 8 to 10 CPU minutes, not 1. The decks were
       shortened and the simulator's tolerance relaxed (docs/failures.md).
   * - F8
     - The buffer's noise line was too low (75 µV, not 65 µV).
     - low
     - The buffer's line from √((4/3)(1 + g_m3/g_m1)·kT/C_c), C_c ≈ 2 pF.
     - The noise bench prints each term at every corner.
     - In the noise bench.
   * - R1
     - With L = 11 and three cells held, a trigger right after the readout accepts s(T−12) whose
       cell is already on wsel for s(T+1): index 0 returns a sample 13 cycles late.
     - high
     - A sample's valid bit is cleared when its cell is put on wsel, not when it is rewritten.
     - Logic unit bench: the directed case (L = 11 after a hold) and 400 cycles of random
       triggers against a reference of which cell holds which sample.
     - Fixed; unit bench passes.
   * - R2
     - run falls while a trigger is held; on wake-up the stale slot resumes at once and delivers
       drooped samples marked valid.
     - high
     - run low clears busy, the holds, the history valid bits, ready and its counter, and the
       read slot, at the edge that raises pd.
     - Logic unit bench: run falls during a hold and during a read.
     - Fixed; unit bench passes.
   * - R3
     - rsel rising at 4½ together with ro_rst joins the next cell while phr is still high.
     - high
     - rsel rises at clk↑ 1 of the slot, while ro_rst is on and phr is off.
     - Logic unit bench: rsel never rises at a falling edge, and never with ro_rst off.
     - Fixed; unit bench passes.
   * - R4
     - A latency slip of one cycle is absorbed into a fitted t_ap of 25 ns.
     - high
     - The fitted t_ap is held to its physical range of ±5 ns when the reads are compared.
     - Measurement test: a one-cycle slip fails match_mv.
     - Fixed; test passes.
   * - R5
     - Between triggers the readout runs open loop and reaches a rail; the next read starts from
       there with 25 ns of reset.
     - medium
     - ro_rst is on whenever no cell is being read, SLEEP and waits for rd_en included.
     - Logic unit bench: the readout is never out of reset with no cell selected. A read starting
       with vout at each rail is the rail_start deck (R10).
     - Fixed in the logic; the rail-start read is met since R10's fix.
   * - R6
     - With N_READY = 80 the first usable samples are written after 2 µs, and the wake bench
       measures another setting.
     - medium
     - N_READY = 74: the first samples the logic accepts are written within 1.95 µs of run↑.
     - Wake bench: t_ship_us ≤ 2 µs, and the pedestal settled within 1 mV before the first of
       those samples (rows wake_shipped, wake_shipped_settled).
     - Fixed; see the wake rows.
   * - R7
     - The write-top gate of 100/200 µm makes the write bus 1.85 pF; the buffer needs 1.58 mA, RUN
       power is 8.25 mW against 8, and the ss channel matches to 8.44 mV against 5.
     - high
     - The write-top pMOS's well is switched to T while the gate is on and to vdd while it is off,
       so the pair shrinks to 16/56 µm (23 fF a cell, a 0.67 pF bus) and holds R_top flat within
       20.1 Ω; the bottom switch is 20 µm so R_top + R_bot stays at most 284 Ω. The buffer was then
       sized for slew on shaper pulses, 1.27 mA at tt.
     - cell_rw (write_switch_flatness) and buffer_loop at every corner; write_pulse (a 1.0 V shaper
       pulse on the write path alone); the channel's function and power_run rows. Planted fault
       write_well_at_vdd (the pMOS body left at vdd) fails write_switch_flatness.
     - See the README's results.
   * - R8
     - SLEEP draws 925 µA: the amplifiers have no power-down, and the figure is taken 60 to 90 ns
       into SLEEP.
     - medium
     - Each amplifier takes pdh: tails, mirrors and output devices off, every node at a defined
       level; the readout shorts its class-AB resistor for 100 ns after waking. The phase generator
       stops the clock in SLEEP. The wake deck now sleeps 1.1 µs and takes SLEEP current over its
       last 0.1 µs.
     - buffer_sleep and readout_sleep (rows buffer_sleep_current, buffer_wake,
       readout_sleep_current, readout_wake) at every corner; wake.sleep_ua and the wake row.
     - The wake deck at tt reads 1.06 µA; see the README's results for every corner.
   * - R9
     - One pending row ``turnstile:spec`` holds every row open, so a met row can regress without
       failing CI.
     - medium
     - signoff/pending lists one exact row for each figure still unmet, with its best figure.
     - CI's signoff run.
     - Done.
   * - R10
     - The read that starts with vout at a rail (R5) has no deck.
     - medium
     - benches/rail_start.sp reads a held cell with the real readout, phase generator and cell
       control from vout at vdd, at vss and at the reset level (row rail_start_read). The readout
       got window comparators on rinv that, some 55 ns after it leaves its working range outside a
       read, tie stage1 to the mirror node and vout to vrefr, so the reset starts from the working
       state (two earlier attempts and two more are in docs/failures.md).
     - rail_start at every corner.
     - Met: 0.07 to 0.30 mV over the five corners (rail_start, signoff sim at each corner).
   * - R11
     - A channel deck costs about 9.5 CPU minutes a simulated µs; CI took 6,339 of 7,200 s on 8
       cores and would not finish on 2.
     - high
     - Profiled with ``rusage all``; solver settings tried and kept; the phase generator cut from
       78 to 58 MOS. A 23 MOS cell control was built and withdrawn (docs/failures.md). Every bench
       prints its analysis time and CI prints the sum.
     - .ci/run's CPU lines.
     - Not met: see the README's CPU section.
   * - R12
     - The array is simulated from its schematic with estimated wire loads; the plan asks for a
       drawn array with a dummy at each end, identical wiring per cell and rinv shielded from
       wbus (each fF between them moves vout 1 mV per volt of wbus).
     - high
     - layout/sca_array.tcl draws it in Magic: eighteen identical tiles (two dummies), rinv on
       Metal4 between vss lines over a vss Metal3 plane, nearest the devices so that no wbus wire
       crosses it. The channel decks simulate its capacitance-only extraction; the schematic keeps
       the devices alone.
     - signoff/sca_array.toml: kit DRC, LVS, and the row wbus_rinv_coupling (wbus to rinv during a
       read, through the wiring and the held cells) at every corner. Planted fault
       array_rinv_via_missing (a via left out) fails lvs.
     - See the README's results.
   * - R13
     - The model's parameters came from the analog part alone, awake from its operating point
       with the logic's selects replayed as sources. Its pedestal differed from the channel's by
       up to 3.5 mV at ss and ff, and a read of the channel also moves by a few tenths of a mV
       with its cell.
     - high
     - The parameters now come from a few-cell deck with trtol=1 (cells 0 to 2 under their own
       controls with the buffer, phase generator, bias, drawn array and readout) at levels
       between the comparison's, fitted with one pedestal, gain and curvature; the comparison
       stays on the channel with its logic. Nine attempts are in docs/failures.md.
     - model at every corner (model_agreement); model_blocks at tt holds the released set in
       model/params to the circuit (model_released). Planted fault readout_dummy_on_phx (the
       readout's reset dummy on the wrong phase) moves the pedestal to 17.3 mV and fails
       model_released by 17.1 mV (signoff sim of model_blocks at tt on a patched copy of
       3fbe2a3).
     - Met at four corners, 0.59 to 0.95 mV; missed at ss, 2.30 mV against 1 (.ci/run on a
       clean clone of 01b5882); in signoff/pending. The slot effect at ss and a pedestal for
       each cell are the next steps.
   * - R14
     - The noise bench biases the buffer and readout with ideal 10 µA sinks in place of
       sca_bias, which the specification does not allow, and so do the two loop benches. sca_bias
       gives 7.5 to 14.0 µA over the corners, and its own noise reaches vout through the
       readout's 20× tail. With sca_bias in the noise bench, ff reads 208.7 µV against 200
       (noise at ff and tt on a working copy of 023e74f).
     - high
     - The bias core at 4 µm length (M1, M5 to M7 and M9 at 4/4 µm, M2 16/4, M3 and M4 8/4),
       and in the readout Cc 4.0 pF, a 24× tail, a 43.2 µm mirror and Rz 1.3 µm, in every deck
       (R19). An RC filter on the readout's tail gate met the noise but broke readout_wake and
       rail_start_read (docs/failures.md).
     - noise, buffer_loop and readout_loop with sca_bias, at every corner.
     - Done (R19).
   * - R15
     - The RUN power row is taken in decks that run sca_ctrl as RTL, so the logic's own power
       is not in it. The flow's power report without simulated activity gives 0.87 mW at the
       slow corner and 1.33 mW at the fast one, against the plan's 0.12 mW, and the RTL does not
       gate its clock in SLEEP as the architecture has it.
     - high
     - None yet. The datasheet tells the integrator to stop clk in SLEEP.
     - The flow's final report (flow/run.sh).
     - Open, in signoff/pending (power_run_logic, sleep_clock_gating).
   * - R16
     - The logic takes 21,876 µm² of cells, 177 flip-flops of which about 90 hold the 15-deep
       sample history, shifted every cycle.
     - low
     - None yet. A history written in place by the write pointer would toggle one entry a
       cycle instead of all of them, for less power too (R15).
     - flow/run.sh (cells and area in its log).
     - Open.
   * - R17
     - The settling figure compared two cells that were both settling: the step cell had last
       held 0.91 V and was written at 1.6 V, its reference had last held 0.71 V.
     - medium
     - The channel deck's steps go into cells that held the other end of the span on their
       previous pass, found from the logic simulated alone (which cell takes each sample), so
       the cell itself changes by 1.0 V; the reference cell is rewritten at its own old level
       after a one-cycle excursion. The bench prints both cells' old and new values
       (settle_up_cell_old_v and the like) and fails if a planned change is not there within
       0.05 V.
     - settling at every corner (channel).
     - Met: 0.051 to 0.125 mV over the five corners (.ci/run on a clean clone of 01b5882).
   * - R19
     - The noise, buffer_loop and readout_loop benches biased the amplifiers with ideal 10 µA
       sinks; with sca_bias, ff read 208.7 µV against 200.
     - high
     - sca_bias in those three benches, as in the channel; the bias core at 4 µm length and the
       readout at Cc 4.0 pF with a 24× tail, 43.2 µm mirror and Rz 1.3 µm in every deck
       (R14).
     - noise, buffer_stability, readout_stability at every corner.
     - Met: noise 169.7, 144.5, 198.2, 154.5 and 184.3 µV at tt, ss, ff, sf, fs; buffer
       phase margin 63.3° to 74.0°, readout 70.7° to 77.1° (.ci/run on a clean clone of
       01b5882). The stretch noise row (150 µV) is met at ss only.
   * - R21
     - Droop with every switch terminal at 1.1 V read 0.40 to 0.46 mV per µs, 300 times the
       cell's leakage, and the worst case (held at one end of the span, the bus at the other,
       85 °C) was not run.
     - high
     - Found: a read-order effect. A read leaves a released cell's floating plates 0.2 to 0.25 V
       low in common mode; when it rejoins the bus its bottom plate jumps back to vref and moves
       its neighbour's sample through the drawn array's 1.36 fF between bottom plates. With those
       capacitances taken out of the extraction the old deck read 0.019 mV (docs/failures.md).
       The droop deck is now a few-cell bench (benches/droop.sp on benches/cells_bench.inc):
       cell 0 held at 0.6 V and at 1.6 V while the bus writes the other end, read after a short
       hold and 1 µs later with the same history, between the array's dummy and a cell rewritten
       every cycle. The coupling itself stays in the array, where it bears on the pedestal spread
       (R22).
     - droop at every corner, 85 °C.
     - Met: 0.004 to 0.030 mV per µs over the five corners at 85 °C (.ci/run on a clean clone
       of 01b5882).
   * - R23
     - The bias start-up bench loaded each output with one 8/1 µm diode.
     - medium
     - benches/bias_start.sp: sca_buffer, sca_readout and sca_skew on the bias outputs, pdh from
       the phase generator, from a supply ramp and from power-down (SLEEP 0.9 µs, release at
       1.4 µs), each line judged on its mean over each clock cycle.
     - bias_startup and bias_in_sleep at every corner.
     - Met: 0.150 to 0.179 µs over the five corners, 0.037 to 0.058 µA in SLEEP (.ci/run on a
       clean clone of 01b5882).
   * - R24
     - CI took 7,117 s of its 7,200 s, 839 CPU minutes of ngspice, 95 % in channel-level decks.
     - high
     - KLU in every transient but the noise deck (the wake deck 672 s against 896 s at tt, the
       same figures); droop on a few-cell bench (377 s a corner at tt against 1,875 s); the
       pedestal deck on the logic's own outputs replayed from the logic simulated alone, starting
       awake just before its first sample (605 s at tt); the model's parameters from a few-cell
       deck, the model's channel deck holding only the five comparison levels; the phase
       generator's bench with three cell controls and the others' gates lumped (462 s against
       1,356 s over the five corners, every figure within 2 % of its margin). The leaner cell
       control, the largest lever, is not in this tree (docs/failures.md).
     - .ci/run's CPU and wall lines.
     - Partly met: the .ci/run on a clean clone of 01b5882 took 3,926 s on 8 cores (within
       4,500, not the aim of 3,600) and 491 CPU minutes of ngspice (against 400), a second on
       4549bbe 4,410 s and 544 CPU minutes with the same figures; CI's own run of a3f450f took
       6,975 s for 709 on a slower machine. The README's CPU section gives every bench.
   * - H1
     - A shaper pulse's leading edge (30 to 61 mV/ns) read 8 to 18 mV low with the channel
       bench's aperture fit (0.084 ns, from 2 and 4 mV/ns ramps); the channel bench read no
       steep edge.
     - high
     - The channel deck now reads three pulses' leading edges at 34 to 98 mV/ns and the 1.0 V
       pulse's peak, and fits the aperture delay on reads of at least 30 mV/ns (0.376 ns at tt).
       The aperture does depend on slope (make aperture, signoff/records/records.toml: on
       rising edges 0.30 ns at 10 mV/ns and 0.41 ns at 100 mV/ns at tt, a rise of 0.28 ns at ss): the
       buffer's tail node follows vin and the tail source's gate-drain capacitance moves ib by
       about ±27 mV on a fast edge. Three mends were tried and none kept (docs/failures.md).
     - function and function_tt (channel), the aperture bench in the records.
     - Open: function missed at ss, 6.80 mV against 5, met at the other four corners (3.04 to
       4.24 mV); aperture fitted at 34 to 98 mV/ns in the channel deck (.ci/run on a clean clone
       of 01b5882); in signoff/pending.
