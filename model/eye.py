from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

from model.channel import UI
from model.frontend import SHIFT_ZERO

JITTER_RMS = 2e-12
TARGET = 1e-12
BIN_MV = 0.05                # ISI distribution grid
LEAST_CURSOR_MV = 0.01       # smaller cursors are left out of the distribution
PHASE_STEP = 2e-12           # grid of the sampled BER
FINE_STEP = 0.1e-12          # grid of the jitter convolution
SPAN_UI = 1.0                # phases searched either side of the starting phase
JITTER_REACH = 10.0          # Gaussian kernel reach in sigmas

# Random data has a transition between half of its neighbouring symbols, so jitter alone closes a
# clean eye where Q(x) / 2 reaches the target (x = 6.94 sigma at 1e-12, not the 7.03 of density 1).
TRANSITION_DENSITY = 0.5


class EyeError(ValueError):
    pass


@dataclass
class Half:
    """A half's view of the pulse: its sampling offset after the even instant and its two thresholds."""
    name: str
    skew: float                       # s, added to the even sampling phase
    threshold_a: float = None         # mV, chosen after a 1; None tracks the first post-cursor (ideal DFE)
    threshold_b: float = None         # mV, chosen after a 0


@dataclass
class EyeResult:
    phases: np.ndarray                # s after the even-sampled symbol's start
    ber: np.ndarray                   # worse half
    ber_halves: dict
    width: float                      # s
    left: float
    right: float
    centre: float
    jitter_rms: float
    dual_dirac: float
    noise_mv: float

    @property
    def width_ui(self):
        return self.width / UI

    def figures(self):
        best = float(np.min(self.ber))
        return {"eye_width_ui": self.width_ui, "eye_centre_ps": self.centre * 1e12,
                "eye_left_ps": self.left * 1e12, "eye_right_ps": self.right * 1e12,
                "ber_log10_centre": float(np.log10(max(self.ber_at(self.centre), 1e-300))),
                "ber_log10_best": float(np.log10(max(best, 1e-300)))}

    def ber_at(self, phase):
        return float(np.exp(np.interp(phase, self.phases, np.log(np.maximum(self.ber, 1e-300)))))


# ISI DISTRIBUTION
def isi_distribution(cursors_mv, bin_mv=BIN_MV):
    """Values (mV) and probabilities of sum(c_k a_k) over independent equiprobable a_k = +-1."""
    steps = np.rint(np.abs(np.asarray(cursors_mv, dtype=float)) / bin_mv).astype(int)
    pmf = np.ones(1)
    for step in np.sort(steps[steps > 0]):
        grown = np.zeros(len(pmf) + 2 * step)
        grown[:len(pmf)] = pmf
        grown[2 * step:] += pmf
        pmf = 0.5 * grown
    reach = (len(pmf) - 1) // 2
    values = (np.arange(len(pmf)) - reach) * bin_mv
    keep = pmf > 0
    return values[keep], pmf[keep]


def below(level_mv, noise_mv):
    """Probability that level + noise is below zero."""
    if noise_mv > 0:
        return ndtr(-np.asarray(level_mv) / noise_mv)
    level_mv = np.asarray(level_mv)
    return (level_mv < 0) + 0.5 * (level_mv == 0)


def static_ber(cursors_mv, main, threshold_a, threshold_b, noise_mv):
    """BER of one half at one phase, no jitter: cursors_mv[main] is the main cursor and
    cursors_mv[main + 1] the first post-cursor, whose symbol picks threshold a (after a 1) or b."""
    cursors_mv = np.asarray(cursors_mv, dtype=float)
    main_cursor, post = cursors_mv[main], cursors_mv[main + 1]
    rest = np.delete(cursors_mv, [main, main + 1])
    values, probability = isi_distribution(rest)
    ber = 0.0
    for previous, threshold in ((1, threshold_a), (-1, threshold_b)):
        base = post * previous - threshold + values
        ber += 0.25 * np.dot(probability, below(main_cursor + base, noise_mv))
        ber += 0.25 * np.dot(probability, below(main_cursor - base, noise_mv))
    return float(ber)


# JITTER
def jitter_kernel(step, rms, dual_dirac):
    """Weights of the sampling-phase offset on a grid of step, each the Gaussian mass of its cell,
    for random jitter of the given rms around two equal Diracs dual_dirac apart."""
    reach = JITTER_REACH * rms + dual_dirac / 2
    count = int(np.ceil(reach / step))
    centres = np.arange(-count, count + 1) * step
    weights = np.zeros_like(centres)
    for mean in (-dual_dirac / 2, dual_dirac / 2):
        if rms > 0:
            low = (centres - step / 2 - mean) / rms
            high = (centres + step / 2 - mean) / rms
            # both tails from the side where ndtr keeps its precision
            mass = np.where(low > 0, ndtr(-low) - ndtr(-high), ndtr(high) - ndtr(low))
        else:
            mass = (np.abs(centres - mean) <= step / 2 + 1e-18).astype(float)
            mass /= mass.sum()
        weights += 0.5 * mass
    return weights


def with_jitter(phases, ber, rms, dual_dirac, step=FINE_STEP):
    """BER over phase after random and dual-Dirac jitter; phases outside the sampled range count as closed."""
    fine = np.arange(phases[0], phases[-1] + step / 2, step)
    logs = np.interp(fine, phases, np.log(np.maximum(ber, 1e-300)))
    static = np.exp(logs)
    kernel = jitter_kernel(step, rms, dual_dirac)
    pad = len(kernel) // 2
    padded = np.concatenate([np.full(pad, 0.5), static, np.full(pad, 0.5)])
    return fine, np.convolve(padded, kernel, mode="valid")


def opening(phases, ber, target=TARGET):
    """Left and right edges of the open region around the least BER, interpolated in log BER."""
    best = int(np.argmin(ber))
    if ber[best] > target:
        return phases[best], phases[best]
    logs = np.log10(np.maximum(ber, 1e-300))
    level = np.log10(target)
    right = best
    while right + 1 < len(ber) and ber[right + 1] <= target:
        right += 1
    left = best
    while left > 0 and ber[left - 1] <= target:
        left -= 1
    if left == 0 or right == len(ber) - 1:
        raise EyeError("eye reaches the end of the searched phases")

    def edge(inside, outside):
        share = (level - logs[inside]) / (logs[outside] - logs[inside])
        return phases[inside] + share * (phases[outside] - phases[inside])

    return edge(left, left - 1), edge(right, right + 1)


# EYE OVER PHASE
def pulse_cursors(pulse, phase, pre, post):
    return pulse.at(phase + UI * np.arange(-pre, post + 1)) * 1e3


def ber_over_phase(pulse, halves, noise_mv, rms=JITTER_RMS, dual_dirac=0.0, centre=None,
                   span=SPAN_UI * UI, step=PHASE_STEP, pre=None, post=None):
    """BER of each half and of the worse half over the even sampling phase, jitter included."""
    peak_time, _ = pulse.peak()
    centre = peak_time if centre is None else centre
    pre = pre if pre is not None else int(np.floor(peak_time / UI)) + 1
    post = post if post is not None else int((pulse.time[-1] - peak_time) / UI) - 2
    coarse = np.arange(centre - span, centre + span + step / 2, step)
    halves_ber = {}
    for half in halves:
        def static(phase):
            cursors = pulse_cursors(pulse, phase + half.skew, pre, post)
            cursors[np.abs(cursors) < LEAST_CURSOR_MV] = 0.0
            first_post = cursors[pre + 1]
            threshold_a = first_post if half.threshold_a is None else half.threshold_a
            threshold_b = -first_post if half.threshold_b is None else half.threshold_b
            return static_ber(cursors, pre, threshold_a, threshold_b, noise_mv)

        phases, ber = refined(static, coarse)
        fine, jittered = with_jitter(phases, ber, rms, dual_dirac)
        halves_ber[half.name] = jittered
    worse = np.max(np.vstack(list(halves_ber.values())), axis=0)
    return fine, worse, halves_ber


def refined(static, coarse, parts=10, floor=1e-25):
    """Static BER on the coarse phases, sampled again finely inside cells where it changes tenfold,
    because a step between two coarse points would otherwise move an eye edge by up to a step."""
    ber = np.array([static(phase) for phase in coarse])
    logs = np.log10(np.maximum(ber, floor))
    steep = np.nonzero(np.abs(np.diff(logs)) > 1)[0]
    if not len(steep):
        return coarse, ber
    extra = np.concatenate([np.linspace(coarse[k], coarse[k + 1], parts + 1)[1:-1] for k in steep])
    phases = np.concatenate([coarse, extra])
    values = np.concatenate([ber, [static(phase) for phase in extra]])
    order = np.argsort(phases)
    return phases[order], values[order]


def eye(pulse, halves, noise_mv, rms=JITTER_RMS, dual_dirac=0.0, centre=None, target=TARGET, **options):
    phases, ber, per_half = ber_over_phase(pulse, halves, noise_mv, rms, dual_dirac, centre, **options)
    left, right = opening(phases, ber, target)
    return EyeResult(phases=phases, ber=ber, ber_halves=per_half, width=right - left, left=left,
                     right=right, centre=(left + right) / 2, jitter_rms=rms, dual_dirac=dual_dirac,
                     noise_mv=noise_mv)


def trained_halves(front, codes, skew):
    """Halves whose thresholds are the front end's at the trained codes, shift at zero."""
    halves = []
    for name in ("even", "odd"):
        letter = name[0]
        h1 = codes[f"h1_{letter}"]
        threshold_a = front.threshold_mv(f"{letter}a", codes[f"trim_{letter}a"], h1, SHIFT_ZERO)
        threshold_b = front.threshold_mv(f"{letter}b", codes[f"trim_{letter}b"], h1, SHIFT_ZERO)
        halves.append(Half(name, 0.0 if name == "even" else skew, threshold_a, threshold_b))
    return halves


# SAMPLING MARGIN
def sampling_margin_mv(front, symbols, indices, codes, even_first=True):
    """Least distance of the DFE-corrected slicer input from its selected threshold, in mV, no noise.

    symbols are the sent levels (+-1, 0 for idle), taken as 0 outside the sequence; the symbol at
    index n is sampled by the even half when n is even (even_first) and slicer A decides it when
    symbols[n - 1] > 0, as in the transistor lane.
    """
    symbols = np.asarray(symbols, dtype=float)
    indices = np.asarray(indices, dtype=int)
    if not len(indices) or indices.min() < 1 or indices.max() >= len(symbols):
        raise EyeError("compared indices must lie inside the sequence, after its first symbol")
    if np.any(np.abs(symbols[indices]) != 1):
        raise EyeError("a compared symbol is not +-1")
    margins = []
    for index in indices:
        half = "even" if (index % 2 == 0) == even_first else "odd"
        letter = half[0]
        cursors = front.cursors_mv[half]
        level = 0.0
        for k, cursor in enumerate(cursors):
            source = index + front.main_index - k
            if 0 <= source < len(symbols):
                level += cursor * symbols[source]
        slicer = f"{letter}{'a' if symbols[index - 1] > 0 else 'b'}"
        threshold = front.threshold_mv(slicer, codes[f"trim_{slicer}"], codes[f"h1_{letter}"],
                                       codes.get("shift", SHIFT_ZERO))
        margins.append(symbols[index] * (level - threshold))
    return float(np.min(margins))


# BATHTUB PLOT
def plot_bathtub(path, result, title, target=TARGET):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.8, 3.0), dpi=100)
    offset = result.centre
    for name, ber in result.ber_halves.items():
        axes.semilogy((result.phases - offset) / UI, np.maximum(ber, 1e-30), linewidth=1.0, label=name)
    axes.axhline(target, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_ylim(1e-30, 1)
    axes.set_xlim(-0.75, 0.75)
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel("BER estimate")
    axes.set_title(f"{title}, eye {result.width_ui:.3f} UI at 1e-12", fontsize=9)
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
