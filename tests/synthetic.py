"""A synthetic channel record with known answers, for the measurement tests.

The channel is ideal: each read returns the shaper's output at the sample's clock edge less a
chosen aperture delay, plus a chosen pedestal. In the channel record each sample goes into the
cell that the logic, simulated alone, puts it in; in the DC records the caller says which cell
each read comes from.
"""
import numpy as np

from measure import stimulus

VDD, VDDL = 3.3, 1.2
IDD, IDDL = 1.0e-3, 0.1e-3      # drawn from the supplies: 3.42 mW
STEP = 0.1e-9


def logic(t, wave_points):
    """A 0/1 PWL (time in ns) on the grid t (s), scaled to vddl."""
    times = np.array([p[0] for p in wave_points]) * 1e-9
    values = np.array([p[1] for p in wave_points])
    return np.interp(t, times, values) * VDDL


def square(t, starts_ns, width_ns):
    v = np.zeros_like(t)
    for s in starts_ns:
        v[(t >= s * 1e-9) & (t < (s + width_ns) * 1e-9)] = VDDL
    return v


def record(t_ap=1.3e-9, pedestal=4e-3, slip=0, transfer=None, read_errors=None, settle_errors=None,
           value_late=False):
    """Waves of a channel run of the channel plan.

    slip: cycles by which each cell holds a later sample (a latency fault).
    transfer: function of the ideal sample value giving the read value (default identity).
    read_errors: {read number: volts} added to particular reads.
    settle_errors: {"up" or "down": volts} on the step cell at its settling probe.
    value_late: vout takes its read value only in the last 2 ns before rd_valid falls.
    """
    vin, controls, plan = stimulus.channel()
    stop = plan["stop_ns"] * 1e-9
    t = np.arange(0.0, stop, STEP)
    w = {"time": t}
    w["shaper"] = np.interp(t, [p[0] * 1e-9 for p in vin.points], [p[1] for p in vin.points])
    w["vin"] = w["shaper"]
    k = np.arange(int(plan["stop_ns"] / stimulus.PERIOD) + 2)
    rise = stimulus.CLK0 + k * stimulus.PERIOD
    w["clk"] = square(t, rise, 12.5)
    w["trig"] = logic(t, controls["trig"].points)
    w["trig_lost"] = np.zeros_like(t)
    w["vdd"] = np.full_like(t, VDD)
    w["vddl"] = np.full_like(t, VDDL)
    w["i(vdd)"] = np.full_like(t, -IDD)
    w["i(vddl)"] = np.full_like(t, -IDDL)
    w["pt"] = square(t, rise + 5.0, 20.0) * VDD / VDDL

    # wsel for sample n is on from falling edge n-1.5 to n-0.5
    cells = stimulus.written_cells(stimulus.REPLAY, vin, controls, plan)
    for i in range(16):
        starts = [stimulus.rise(n) - 1.5 * stimulus.PERIOD for n in cells if cells[n] == i]
        w[f"wsel{i}"] = square(t, np.array(starts), stimulus.PERIOD)

    shaper_at = lambda when: np.interp(when, t, w["shaper"])
    transfer = transfer or (lambda x: x)
    latency = plan["latency"]
    valid = np.zeros_like(t)
    vout = np.full_like(t, 1.1)
    addr = np.zeros((4, len(t)))
    idx = np.zeros((2, len(t)))
    number = 0
    for trigger in plan["triggers"]:
        T = trigger["cycle"]
        for slot in range(3):
            n = T - latency - 1 + slot
            start = stimulus.rise(T + 4 * slot) * 1e-9
            on, off = start + 3.5 * stimulus.PERIOD * 1e-9, start + 4 * stimulus.PERIOD * 1e-9
            window = (t >= start + 1e-9) & (t < off + 3e-9)
            value = transfer(shaper_at(stimulus.rise(n + slip) * 1e-9 - t_ap)) + pedestal
            value += (read_errors or {}).get(number, 0.0)
            if value_late:
                vout[window] = 0.5
                vout[(t >= off - 2e-9) & (t < off + 3e-9)] = value
            else:
                vout[window] = value
            valid[(t >= on) & (t < off)] = VDDL
            for b in range(4):
                addr[b][window] = VDDL * ((cells[n] >> b) & 1)
            for b in range(2):
                idx[b][window] = VDDL * ((slot >> b) & 1)
            number += 1
    w["rd_valid"] = valid
    w["vout"] = vout
    for b in range(4):
        w[f"rd_addr{b}"] = addr[b]
    for b in range(2):
        w[f"rd_idx{b}"] = idx[b]

    # a cell's top plate follows vin while it tracks (from its top switch closing 5 ns after edge
    # n-1 until edge n) and holds the sample after; the bottom plate sits at the reference. The
    # step cells may carry a settling error at the probe.
    for i in range(16):
        w[f"b{i}"] = np.full_like(t, 1.1)
        w[f"t{i}"] = np.full_like(t, 1.1)
    for n in sorted(cells):
        top = w[f"t{cells[n]}"]
        tracking = (t >= (stimulus.rise(n - 1) + 5.0) * 1e-9) & (t < stimulus.rise(n) * 1e-9)
        top[tracking] = w["shaper"][tracking]
        top[t >= stimulus.rise(n) * 1e-9] = shaper_at(stimulus.rise(n) * 1e-9)
    for step in plan["settle_steps"]:
        error = (settle_errors or {}).get(step["direction"], 0.0)
        if error:
            probe = (stimulus.rise(step["sample"] - 1) + 5.0 + 20.0) * 1e-9
            near = np.abs(t - probe) < 1e-9
            w[f"t{cells[step['sample']]}"][near] += error
    return w, plan


def dc_record(bench, cell_of_read, value_of, sleep_current=0.0):
    """Waves of a DC bench (pedestal, droop, wake) whose reads return value_of(read, cell, t_sample).

    Slots start at the trigger, or when rd_en comes back high; rd_en is taken from the plan.
    """
    vin, controls, plan = getattr(stimulus, bench)()
    stop = plan["stop_ns"] * 1e-9
    t = np.arange(0.0, stop, STEP)
    k = np.arange(int(plan["stop_ns"] / stimulus.PERIOD) + 2)
    rise = stimulus.CLK0 + k * stimulus.PERIOD
    w = {"time": t, "clk": square(t, rise, 12.5), "trig": logic(t, controls["trig"].points),
         "trig_lost": np.zeros_like(t), "vdd": np.full_like(t, VDD), "vddl": np.full_like(t, VDDL)}
    run_at = plan["run_ns"] * 1e-9
    w["i(vdd)"] = np.where(t < run_at, -sleep_current, -IDD)
    w["i(vddl)"] = np.where(t < run_at, 0.0, -IDDL)
    rd_en = logic(t, controls["rd_en"].points)
    valid = np.zeros_like(t)
    vout = np.full_like(t, 1.1)
    addr = np.zeros((4, len(t)))
    idx = np.zeros((2, len(t)))
    number = 0
    for trigger in plan["triggers"]:
        T = trigger["cycle"]
        start_cycle = T
        while np.interp(stimulus.rise(start_cycle) * 1e-9, t, rd_en) < VDDL / 2:
            start_cycle += 1
        for slot in range(3):
            n = T - trigger.get("latency", plan["latency"]) - 1 + slot
            start = stimulus.rise(start_cycle + 4 * slot) * 1e-9
            on, off = start + 3.5 * stimulus.PERIOD * 1e-9, start + 4 * stimulus.PERIOD * 1e-9
            window = (t >= start + 1e-9) & (t < off + 3e-9)
            cell = cell_of_read(number)
            vout[window] = value_of(number, cell, stimulus.rise(n) * 1e-9)
            valid[(t >= on) & (t < off)] = VDDL
            for b in range(4):
                addr[b][window] = VDDL * ((cell >> b) & 1)
            for b in range(2):
                idx[b][window] = VDDL * ((slot >> b) & 1)
            number += 1
    w["rd_valid"], w["vout"] = valid, vout
    for b in range(4):
        w[f"rd_addr{b}"] = addr[b]
    for b in range(2):
        w[f"rd_idx{b}"] = idx[b]
    return w, plan


def cells_record(bench, value_of, rest=1.1):
    """Waves of a few-cell bench (benches/cells_bench.inc) as its deck drives it: the clock, the
    logic's bits of the plan, the shaper, and vout at value_of(number, read) from the read's
    select to just after its ADC instant, at `rest` elsewhere."""
    vin, controls, plan = getattr(stimulus, bench)()
    t = np.arange(0.0, plan["stop_ns"] * 1e-9, STEP)
    k = np.arange(int(plan["stop_ns"] / stimulus.PERIOD) + 2)
    w = {"time": t, "clk": square(t, stimulus.CLK0 + k * stimulus.PERIOD, 12.5),
         "vdd": np.full_like(t, VDD), "vddl": np.full_like(t, VDDL),
         "shaper": np.interp(t, [p[0] * 1e-9 for p in vin.points], [p[1] for p in vin.points])}
    for name, wave in controls.items():
        w[name] = logic(t, wave.points)
    vout = np.full_like(t, rest)
    for number, read in enumerate(plan["reads"]):
        window = (t >= read["rsel_ns"][0] * 1e-9) & (t < (read["read_ns"] + 1.0) * 1e-9)
        vout[window] = value_of(number, read)
    w["vout"] = vout
    return w, plan
