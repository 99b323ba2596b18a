"""Worst case over corners or Monte Carlo samples."""

import math

from titlna.measure import MeasurementError


def worst(values, direction):
    """Return (name, value) of the worst entry; direction "min" or "max" says which end is worst."""
    if direction not in ("min", "max"):
        raise MeasurementError(f'direction must be "min" or "max", got {direction!r}')
    if not values:
        raise MeasurementError("no values to pick the worst from")
    try:
        values = {name: float(value) for name, value in values.items()}
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"value is not a number ({error})") from error
    bad = [str(name) for name, value in values.items() if math.isnan(value)]
    if bad:
        raise MeasurementError(f"NaN value for {', '.join(bad)}")

    pick = min if direction == "min" else max
    return pick(values.items(), key=lambda item: item[1])
