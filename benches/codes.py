"""Static code pins of the delay lines and trim DACs"""


def code_bits(code, width=7):
    """Bits of a code, least significant first."""
    if not isinstance(code, int) or not 0 <= code < (1 << width):
        raise ValueError(f"code {code!r} is not an integer in 0..{(1 << width) - 1}")
    return [(code >> k) & 1 for k in range(width)]


def deskew_pins(code):
    """Pin levels of rx_deskew after its input: th7..th1, bin3..bin0, then their complements."""
    bits = code_bits(code)
    level = code >> 4
    thermometer = [int(level >= k) for k in range(7, 0, -1)]
    binary = [bits[k] for k in range(3, -1, -1)]
    true = thermometer + binary
    return true + [1 - b for b in true]


def trim_pins(code):
    """Pin levels of rx_trimdac before its enable: enn5..enn0, enp5..enp0, enx."""
    bits = code_bits(code)
    sign = bits[6]
    negative = [sign & bits[k] for k in range(5, -1, -1)]
    positive = [(1 - sign) & (1 - bits[k]) for k in range(5, -1, -1)]
    return negative + positive + [1 - sign]
