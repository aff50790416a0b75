import math
import re
from pathlib import Path

from farsen.analysis.netlist import NetlistError

# an estimate must lie within this part of its simulated figure, so that either one wrong by a
# factor of 2 leaves the band while their ratio stays between 0.75 and 1.33
BAND = (0.67, 1.5)


class FigureError(NetlistError):
    pass


def one_value(text, name, source):
    """The one value that a run printed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FigureError(f"{source}: {len(found)} lines of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FigureError(f"{source}: {name} = {found[0]} is not a number")
    return value


def logged_value(path, name):
    """The one value of a figure in a run's log file."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    return one_value(path.read_text(errors="replace"), name, path)


def compare(name, estimate, simulated, band=BAND):
    """The ratio of an estimate to its simulated figure, which must lie in the band, and so share its sign."""
    if not math.isfinite(simulated) or simulated == 0:
        raise FigureError(f"{name}: the simulated figure {simulated} gives no ratio")
    ratio = estimate / simulated
    low, high = band
    if not low <= ratio <= high:
        raise FigureError(f"{name}: the estimate {estimate:.4g} is {ratio:.3g} times the simulated {simulated:.4g}, "
                          f"outside {low} to {high}")
    return ratio
