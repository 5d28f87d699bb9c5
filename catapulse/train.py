"""Pulse-train figures of the whole transmitter."""

from dataclasses import dataclass

import numpy as np

VALID = 0.100
SPUR = 0.030
MERGE = 2e-9
PAIRING = 5e-9
PLACEMENT = 30e-9


class TrainError(ValueError):
    pass


@dataclass
class Event:
    start: float
    end: float
    time: float
    peak: float

    @property
    def valid(self):
        return self.peak >= VALID


def events(time, load, threshold=SPUR, merge=MERGE):
    """Excursions of the load voltage beyond the threshold, one per burst of ringing."""
    above = np.flatnonzero(np.abs(load) > threshold)
    found = []
    if len(above) == 0:
        return found
    breaks = np.flatnonzero(np.diff(time[above]) > merge)
    starts = np.concatenate(([0], breaks + 1))
    ends = np.concatenate((breaks, [len(above) - 1]))
    for first, last in zip(starts, ends):
        span = above[first:last + 1]
        top = span[int(np.argmax(np.abs(load[span])))]
        found.append(Event(time[span[0]], time[span[-1]], time[top], float(abs(load[top]))))
    return found


def crossings(time, signal, level, rising=True):
    """Interpolated times at which the signal crosses the level in one direction."""
    above = signal >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def pair(pulses, edges, delay=PAIRING):
    """The rising clk edge that each event follows within the pairing delay, or None."""
    owners = []
    for event in pulses:
        before = edges[(edges <= event.time) & (edges >= event.time - delay)]
        owners.append(float(before[-1]) if len(before) else None)
    return owners


def clean_periods(pulses, edges):
    """Periods from one valid pulse to the next, or 0 if the train holds anything else.

    Every excursion in the run must be a valid pulse that follows its own rising clk
    edge, and every complete clk period must hold exactly one of them.
    """
    owners = pair(pulses, edges)
    for event, owner in zip(pulses, owners):
        if not event.valid or owner is None:
            return 0
    if len(set(owners)) != len(owners):
        return 0
    for start, end in zip(edges[:-1], edges[1:]):
        inside = [e for e in pulses if start <= e.time < end]
        if len(inside) != 1:
            return 0
    valid = [e for e in pulses if e.valid]
    return max(len(valid) - 1, 0)


def frame_bits(rises, falls, time, data, level):
    """The bit that steers each frame: 0 for the first after enable, then data as the frame before ends.

    The logic takes data a few ns after frame falls, and the host changes it only after
    frame rises, so data is read midway between each falling edge and the next rising one.
    """
    bits = [0]
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise TrainError(f"the frame from {start * 1e6:.4f} us holds {len(inside)} falling edges, not one")
        bits.append(int(np.interp(0.5 * (inside[0] + end), time, data) > level))
    return bits


def good_frames(pulses, rises, falls, bits, window=PLACEMENT):
    """Complete frames that hold exactly one valid pulse where their bit puts it, and nothing else.

    The count is 0 if any excursion in the run is not a valid pulse within the window after
    the rising frame edge of a frame whose bit is 0, or after the falling edge of one whose bit is 1.
    """
    starts = list(rises)
    ends = list(rises[1:]) + [np.inf]
    held = [0] * len(starts)
    for event in pulses:
        frame = next((k for k, (start, end) in enumerate(zip(starts, ends)) if start <= event.time < end), None)
        if frame is None or not event.valid:
            return 0
        if bits[frame] == 0:
            edge = starts[frame]
        else:
            inside = falls[(falls > starts[frame]) & (falls < ends[frame])]
            if len(inside) == 0:
                return 0
            edge = inside[0]
        if not 0 <= event.time - edge <= window:
            return 0
        held[frame] += 1
    return sum(1 for k in range(len(starts) - 1) if held[k] == 1)


def first_pulse(pulses, enable):
    valid = [e for e in pulses if e.valid and e.time > enable]
    if not valid:
        raise TrainError("no valid pulse after enable")
    return valid[0].time - enable


def first_ratio(pulses, enable):
    """Peak of the first valid pulse after enable over the median peak of the later ones."""
    valid = [e for e in pulses if e.valid and e.time > enable]
    if len(valid) < 2:
        raise TrainError("fewer than two valid pulses after enable")
    return valid[0].peak / float(np.median([e.peak for e in valid[1:]]))


def rate(pulses):
    valid = [e for e in pulses if e.valid]
    if len(valid) < 2:
        raise TrainError("fewer than two valid pulses")
    return (len(valid) - 1) / (valid[-1].time - valid[0].time)


def mean_power(time, volts, current, pulses):
    """Mean supply power over the whole periods between the first and the last valid pulse."""
    valid = [e for e in pulses if e.valid]
    if len(valid) < 2:
        raise TrainError("fewer than two valid pulses")
    start, end = valid[0].time, valid[-1].time
    grid = np.union1d(time[(time > start) & (time < end)], [start, end])
    power = np.interp(grid, time, volts * current)
    return np.trapezoid(power, grid) / (end - start)


def figures(time, load, clk, pd, supply, current, vdd):
    """The tx figures from one run: time, load, clk, pd, supply node, supply current."""
    half = 0.5 * vdd
    enables = crossings(time, pd, half, rising=False)
    if len(enables) != 1:
        raise TrainError(f"pd falls {len(enables)} times, not once")
    enable = float(enables[0])
    edges = crossings(time, clk, half, rising=True)
    pulses = events(time, load)

    result = {"clean_periods": clean_periods(pulses, edges),
              "valid_pulses": sum(e.valid for e in pulses)}
    notes = []
    for name, make in (("first_pulse_us", lambda: first_pulse(pulses, enable) * 1e6),
                       ("first_ratio", lambda: first_ratio(pulses, enable)),
                       ("rate_mhz", lambda: rate(pulses) * 1e-6),
                       ("power_uw", lambda: mean_power(time, supply, current, pulses) * 1e6)):
        try:
            result[name] = make()
        except TrainError as error:
            notes.append(f"{name}: {error}")
    return result, notes


def frame_power(time, volts, current, rises):
    """Mean supply power over the whole frames between the first and the last rising frame edge."""
    start, end = rises[0], rises[-1]
    grid = np.union1d(time[(time > start) & (time < end)], [start, end])
    power = np.interp(grid, time, volts * current)
    return np.trapezoid(power, grid) / (end - start)


def ppm_figures(time, load, frame, data, pd, supply, current, vdd):
    """The ppm figures from one run: time, load, frame, data at the macro pin, pd, supply node, supply current."""
    half = 0.5 * vdd
    enables = crossings(time, pd, half, rising=False)
    if len(enables) != 1:
        raise TrainError(f"pd falls {len(enables)} times, not once")
    rises = crossings(time, frame, half, rising=True)
    falls = crossings(time, frame, half, rising=False)
    rises = rises[rises > enables[0]]
    if len(rises) < 2:
        raise TrainError("frame rises fewer than twice after enable")
    bits = frame_bits(rises, falls, time, data, half)
    pulses = events(time, load)
    pairs = {(a, b) for a, b in zip(bits[:-1], bits[1:])}
    return {"good_frames": good_frames(pulses, rises, falls, bits),
            "frames": len(rises) - 1,
            "ones": sum(bits),
            "bit_pairs": len(pairs),
            "power_uw": frame_power(time, supply, current, rises) * 1e6}


def ramp_figures(time, load, frame, data, fire, supply, vdd):
    """The figures of a supply ramp with pd low: where the first frame fires, and the good frames at full supply.

    Levels follow the ramping supply, so frame and fire are read as shares of it. ramp_first_bit
    is 0 when fire's first pulse lies nearer the first rising frame edge than that frame's falling
    edge, and 1 otherwise. Good frames are counted from the first one that starts at full supply.
    """
    share = lambda signal: signal / np.maximum(supply, 0.1)
    rises = crossings(time, share(frame), 0.5, rising=True)
    falls = crossings(time, share(frame), 0.5, rising=False)
    fires = crossings(time, share(fire), 0.5, rising=True)
    if len(rises) < 2:
        raise TrainError("frame rises fewer than twice during the run")

    # place fire's first pulse by the nearer edge of the first frame
    # At the start of the ramp the gates are slow, so fire may trail its edge by more than the
    # placement window or lead frame's own slow edge; only the nearer edge is taken.
    inside = falls[(falls > rises[0]) & (falls < rises[1])]
    after = fires[fires >= rises[0] - PLACEMENT]
    if len(inside) != 1 or len(after) == 0:
        raise TrainError(f"the first frame holds {len(inside)} falling edges and fire has {len(after)} pulses after it starts")
    first_bit = int(abs(after[0] - inside[0]) < abs(after[0] - rises[0]))

    # count good frames at full supply
    full = time[np.flatnonzero(supply >= 0.99 * vdd)]
    if len(full) == 0:
        raise TrainError("the supply never reaches 99 % of vdd")
    late = rises[rises >= full[0]]
    early = rises[rises < full[0]]
    if len(late) < 2 or len(early) == 0:
        raise TrainError("frame rises fewer than twice at full supply, or not before it")

    # take the first late frame's bit from the frame before it
    bits = frame_bits(np.concatenate((early[-1:], late)), falls, time, data, 0.5 * vdd)[1:]
    pulses = [e for e in events(time, load) if e.time >= late[0]]
    return {"ramp_first_bit": first_bit,
            "ramp_good_frames": good_frames(pulses, late, falls, bits),
            "ramp_frames": len(late) - 1}
