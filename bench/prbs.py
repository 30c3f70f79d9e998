import numpy as np

UI = 1 / 3e9
EDGE = 40e-12
SWING = 0.4                  # open-circuit volts per side behind 50 ohm


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1 from a non-zero 7-bit seed."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("PRBS7 seed must be non-zero")
    bits = np.empty(count, dtype=int)
    for k in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[k] = new
    return bits


def symbols(bits):
    return 2 * np.asarray(bits, dtype=int) - 1


def pwl_points(levels, start, ui=UI, edge=EDGE, swing=SWING, hold=0.0):
    """Corner points of one side: hold until start, then one level in -1..1 per UI."""
    times = [0.0]
    values = [hold * swing]
    previous = hold
    for k, level in enumerate(levels):
        t = start + k * ui
        if level != previous:
            times += [t, t + edge]
            values += [previous * swing, level * swing]
        previous = level
    return np.array(times), np.array(values)


def pwl_text(name, node, times, values):
    points = " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in zip(times, values))
    lines = []
    words = points.split(" ")
    for k in range(0, len(words), 12):
        lines.append(("+ " if k else f"{name} {node} 0 PWL(") + " ".join(words[k:k + 12]))
    lines[-1] += ")"
    return "\n".join(lines)


def transmitter_sources(levels, start, hold=0.0):
    """PWL sources vtxp and vtxn on nodes txsrcp and txsrcn, complementary about 0 V."""
    times, values = pwl_points(levels, start, hold=hold)
    return pwl_text("vtxp", "txsrcp", times, values) + "\n" + pwl_text("vtxn", "txsrcn", times, -values)
