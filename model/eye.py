"""Statistical eye of a hysteresis receiver"""

import itertools
import math

import numpy as np

TARGET_BER = 1e-12
JITTER_PS = 1.5
NOISE_MV = 2.0
OFFSET_MV = 8.0
MEMORY_UI = 5
WRONG_BITS_PER_EVENT = 2.0
ONSET_SHARE = 0.1


def q_function(x):
    """Gaussian tail probability."""
    return 0.5 * math.erfc(x / math.sqrt(2))


class Pulses:
    """Comparator input referred to the preamp input, for isolated edges at time zero on a 1 ps grid.

    rise and fall are the own responses to a rising and a falling current reversal, neighbour
    the response to a rising reversal of one neighbour.
    """

    def __init__(self, pulse, ui_ps):
        self.step = float(pulse["step_ps"])
        self.start = float(pulse["start_ps"])
        self.rise = np.asarray(pulse["rise_mv"], float)
        self.fall = np.asarray(pulse["fall_mv"], float)
        self.neighbour = np.asarray(pulse["neighbour_mv"], float)
        self.ui = ui_ps
        self.time = self.start + self.step * np.arange(self.rise.size)

    def own(self, sign):
        return self.rise if sign > 0 else self.fall

    def at(self, response, t_ps):
        return np.interp(t_ps, self.time, response, left=0.0, right=0.0)

    def peak_time(self, sign):
        response = self.own(sign)
        return float(self.time[np.argmax(sign * response)])

    def onset_time(self, sign, share=ONSET_SHARE):
        """First time the own response of sign reaches share of its peak."""
        response = sign * self.own(sign)
        return float(self.time[np.flatnonzero(response >= share * np.max(response))[0]])

    def held_window(self, sign):
        """Times, relative to an edge slot, from the last edge's peak to the next edge's onset.

        The last edge may sit one UI before the slot, and the next may come one UI after it.
        The opposing ring of a pulse starts within tens of ps of its peak, so the false-flip
        search starts at the peak itself.
        """
        return np.arange(self.peak_time(sign) - self.ui, self.ui + self.onset_time(-sign) + 1.0, 1.0)

    def signal(self, bits, t_ps, neighbour=False):
        """Waveform of a bit stream at the times t_ps, bit k launched at k UI."""
        total = np.zeros_like(np.asarray(t_ps, float))
        for k in range(1, len(bits)):
            change = bits[k] - bits[k - 1]
            if change:
                if neighbour:
                    response = change * self.neighbour
                else:
                    response = self.own(change)
                total += self.at(response, np.asarray(t_ps) - k * self.ui)
        return total


def patterns(length):
    return itertools.product((0, 1), repeat=length)


def own_extremes(pulses, sign, window_ps=15.0):
    """Smallest wanted peak and largest opposing excursion in a held state, over every history."""
    t_peak = pulses.peak_time(sign)
    wanted = np.arange(t_peak - window_ps, t_peak + window_ps + 1, 1.0)
    held = pulses.held_window(sign)
    new, old = (1, 0) if sign > 0 else (0, 1)
    smallest, largest_peak, opposing = np.inf, -np.inf, -np.inf
    for history in patterns(MEMORY_UI):
        # An edge of this sign at bit MEMORY_UI + 1
        bits = list(history) + [old, new, new]
        value = np.max(sign * pulses.signal(bits, wanted + (MEMORY_UI + 1) * pulses.ui))
        smallest = min(smallest, value)
        largest_peak = max(largest_peak, value)

        # No edge at bit MEMORY_UI + 1, with the level of this sign held from the peak of an edge at
        # bit MEMORY_UI, or earlier, until the next edge's pulse arrives
        bits = list(history) + [new, new]
        excursion = np.max(-sign * pulses.signal(bits, held + (MEMORY_UI + 1) * pulses.ui))
        opposing = max(opposing, excursion)
    return smallest, largest_peak, opposing


def neighbour_extreme(pulses, times_ps):
    """Largest crosstalk of either sign from one neighbour at the given times, over its patterns."""
    largest = 0.0
    for bits in patterns(MEMORY_UI + 2):
        largest = max(largest, float(np.max(np.abs(pulses.signal(list(bits), times_ps + (MEMORY_UI + 1)
                                                                 * pulses.ui, neighbour=True)))))
    return largest


def margins(pulses, trip_mv, neighbours=2, offset_mv=OFFSET_MV, dynamic=None):
    """Missed-pulse and false-flip margins in mV, worst over both edge signs and both offset signs.

    trip_mv is one dc trip for both signs, or the rising trip and the falling trip's size. dynamic
    maps (edge sign, threshold offset) to the dynamic trip in mV, the smallest peak of the received
    pulse that flips the comparator with that offset, or None where no pulse does. With it the
    missed-pulse term takes the dynamic trip in place of the dc trip and the offset.
    """
    rising, falling = (trip_mv, trip_mv) if np.isscalar(trip_mv) else trip_mv
    result = {"miss": np.inf, "flip": np.inf, "by_sign": {}}
    for sign in (1, -1):
        # An edge meets the trip of its own sign, a held level the trip of the other
        trip_in, trip_held = (rising, falling) if sign > 0 else (falling, rising)
        smallest, largest, opposing = own_extremes(pulses, sign)
        t_peak = pulses.peak_time(sign)
        crosstalk_peak = neighbours * neighbour_extreme(pulses, np.array([t_peak]))
        crosstalk_held = neighbours * neighbour_extreme(pulses, pulses.held_window(sign))
        for offset in (offset_mv, -offset_mv):
            # The rising trip sits at offset + rising, the falling trip at offset - falling
            if dynamic is None:
                miss = smallest - crosstalk_peak - trip_in - sign * offset
            elif dynamic[(sign, offset)] is None:
                miss = -np.inf
            else:
                miss = smallest - crosstalk_peak - dynamic[(sign, offset)]
            flip = trip_held - sign * offset - opposing - crosstalk_held
            result["by_sign"][(sign, offset)] = (miss, flip, smallest, largest)
            result["miss"] = min(result["miss"], miss)
            result["flip"] = min(result["flip"], flip)
    return result


def amplitude_ber(found, noise_mv=NOISE_MV):
    """Error rate of the amplitude terms, the worse of the two offset signs.

    One noise sample is taken per UI. Half the UIs carry an edge that can be missed and half hold
    a level that can flip, and either event holds a wrong level until the next edge.
    """
    worst = 0.0
    for offset in {key[1] for key in found["by_sign"]}:
        rate = 0.0
        for sign in (1, -1):
            miss, flip, _, _ = found["by_sign"][(sign, offset)]
            rate += 0.5 * 0.5 * (q_function(miss / noise_mv) + q_function(flip / noise_mv))
        worst = max(worst, rate * WRONG_BITS_PER_EVENT)
    return worst


def crossing_slope(pulses, sign, level_mv):
    """Slope of the own pulse where it crosses the trip, mV per ps."""
    response = sign * pulses.own(sign)
    top = int(np.argmax(response))
    above = np.flatnonzero(response[:top + 1] < level_mv)
    if above.size == 0 or above[-1] >= top:
        raise ValueError(f"the pulse never crosses {level_mv:.1f} mV")
    k = above[-1]
    return float((response[k + 1] - response[k]) / pulses.step)


def timing_ber(phase_ps, ui_ps, spread, sigma_ps, instant_ps, aperture_ps):
    """Timing term of a sample at phase_ps after the mean data transition."""
    low, high = spread
    before = (phase_ps + instant_ps - aperture_ps / 2 - high) / sigma_ps
    after = (ui_ps - phase_ps - instant_ps - aperture_ps / 2 + low) / sigma_ps
    return 0.5 * (q_function(before) + q_function(after))


def bathtub(ui_ps, spread, sigma_ps, instant_ps, aperture_ps, amplitude, points=125):
    phases = np.arange(points) * ui_ps / points
    rates = np.array([amplitude + timing_ber(p, ui_ps, spread, sigma_ps, instant_ps, aperture_ps)
                      for p in phases])
    return phases, np.minimum(rates, 0.5)


def eye_width(phases, rates, ui_ps, amplitude, target=TARGET_BER):
    """Share of the UI whose rate is at most the target, zero if the amplitude terms alone exceed it."""
    if amplitude > target:
        return 0.0
    return float(np.count_nonzero(rates <= target)) / len(phases)


def worst(values, key=None):
    """The worst (smallest) of several figures, keyed if asked."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst from")
    return min(values, key=key) if key else min(values)
