# Design failures

Each entry is a failure met while designing, its cause and its fix.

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
- **Coupled probe copies.** Readout probe copies that shared one vrefr source through its 50 Ω
  coupled their injections and read 38° instead of 88°. Fix: one reference source per copy.

## sca_array, sca_cellctl
- **No operating point at −30 °C.** In SLEEP every cell's plates float on fA of leakage, and gmin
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
