"""Model eye on a given bit sequence"""

import numpy as np

from model import eye


def phase_ps(params, deskew_code, strobe_code):
    """Strobe edge minus data transition at the sampler, within one UI."""
    ui = params["ui_ps"]
    return float(np.mod(params["strobe_path_ps"] + params["strobe_delay_ps"][strobe_code]
                        - params["data_path_ps"] - params["deskew_ps"][deskew_code], ui))


def predict(params, bits, neighbours=(), deskew_code=None, strobe_code=None, start=0):
    """Eye height at the preamp output and eye width at the sampler input on a bit sequence.

    bits are launched one a UI. Each neighbour is the bit stream of a neighbouring coil, or a pair of
    the stream and its launch time in ps after the victim's. Both figures are taken over the edges
    from bit index start on, and setup and hold are given when both codes are.
    """
    bits = [int(b) for b in bits]
    if len(bits) < start + 4 or any(b not in (0, 1) for b in bits):
        raise ValueError("the bit sequence must hold at least four bits of 0 and 1 after its start")
    pulses = eye.Pulses(params["pulse"], params["ui_ps"])
    ui = params["ui_ps"]
    gain = params["preamp_gain"]
    hysteresis = params["trip_mv"][params["hys_code"]]

    # Waveform at the comparator input on a 1 ps grid, with the neighbours
    times = np.arange(0.0, len(bits) * ui + pulses.time[-1], 1.0)
    wave = pulses.signal(bits, times)
    for stream in neighbours:
        shift = 0.0
        if isinstance(stream, tuple):
            stream, shift = stream
        if len(stream) != len(bits):
            raise ValueError("every neighbour stream must be as long as the bit sequence")
        wave += pulses.signal([int(b) for b in stream], times - float(shift), neighbour=True)

    # Eye height: smallest wanted peak less the largest unwanted excursion of the same sign
    edges = [(k, bits[k] - bits[k - 1]) for k in range(max(start, 1), len(bits)) if bits[k] != bits[k - 1]]
    if not {sign for _, sign in edges} >= {1, -1}:
        raise ValueError("the bit sequence needs edges of both signs after its start")
    window = ui / 2
    sides = {}
    peaks = {}
    for sign in (1, -1):
        centres = [k * ui + pulses.peak_time(sign) for k, s in edges if s == sign]
        wanted = []
        for centre in centres:
            near = np.abs(times - centre) <= window
            wanted.append(float(np.max(sign * wave[near])))
        peaks[sign] = wanted
        outside = times >= start * ui + pulses.peak_time(sign)
        for centre in centres:
            outside &= np.abs(times - centre) > window
        unwanted = max(0.0, float(np.max(sign * wave[outside]))) if np.any(outside) else 0.0
        sides[sign] = min(wanted) - unwanted
    height_mv = gain * min(sides.values())

    # Transition times at the sampler from the comparator delay against overdrive
    receiver = params["receiver_delay"]
    digital = params["digital_ps"]
    crossings = []
    for (k, sign), peak in zip(sorted(edges, key=lambda e: (e[1] < 0, e[0])),
                               peaks[1] + peaks[-1]):
        base = receiver["rise_ps"] if sign > 0 else receiver["fall_ps"]
        overdrive = max(peak - hysteresis, 1.0)
        path = digital["data_rise"] if sign > 0 else digital["data_fall"]
        crossings.append(k * ui + base + receiver["overdrive_ps_mv"] / overdrive + path)
    crossings = np.sort(np.array(crossings))
    phases = np.sort(np.mod(crossings, ui))
    gaps = np.diff(np.concatenate((phases, [phases[0] + ui])))
    result = {"eye_height_mv": height_mv, "eye_width_ui": float(np.max(gaps) / ui),
              "setup_ps": None, "hold_ps": None}

    if deskew_code is not None and strobe_code is not None:
        # Strobe edges at the sampler clock pins, both edges of the half-rate strobe
        offset = (params["strobe_path_ps"] + params["input_peak_ps"] + params["strobe_delay_ps"][strobe_code]
                  - params["deskew_ps"][deskew_code])
        after = np.mod(offset - crossings, ui)
        result["setup_ps"] = float(np.min(after))
        result["hold_ps"] = float(np.min(ui - after))
    return result
