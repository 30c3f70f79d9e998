import math
import re
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class BlockError(ValueError):
    pass


def parse_figures(text):
    """Every `name = value` line of a log, value left as text, in order."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1).lower(), match.group(2)))
    return found


def read_figures(path, names):
    """Figures of one deck log as floats; every name must be printed, as one finite number."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BlockError(f"{path}: {error}") from None
    printed = {}
    for name, value in parse_figures(text):
        printed.setdefault(name, []).append(value)

    figures = {}
    for name in names:
        values = printed.get(name.lower())
        if not values:
            raise BlockError(f"{path.name}: no figure {name}")
        numbers = []
        for value in values:
            # meas can append "at=..." or similar, so only the first word is the figure
            word = value.split()[0] if value.split() else ""
            if not NUMBER.match(word):
                raise BlockError(f"{path.name}: figure {name} is not a number ({value!r})")
            numbers.append(float(word))
        if not all(math.isfinite(number) for number in numbers):
            raise BlockError(f"{path.name}: figure {name} is not finite")
        if max(numbers) != min(numbers):
            raise BlockError(f"{path.name}: figure {name} printed with different values {numbers}")
        figures[name] = numbers[0]
    return figures


def read_deck_figures(run_dir, needed):
    """Figures of several decks as {"deck.name": value}, from run_dir/DECK.log for each deck in needed."""
    figures = {}
    for deck, names in needed.items():
        for name, value in read_figures(Path(run_dir) / f"{deck}.log", names).items():
            figures[f"{deck}.{name}"] = value
    return figures
