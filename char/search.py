# ------------------------------------------------------------------------
# search.py  Constraint searches, reducers and table lookup
# ------------------------------------------------------------------------

import math
from dataclasses import dataclass, field


class SearchError(Exception):
    pass


@dataclass
class Search:
    """Smallest passing margin, found around a starting guess.

    passes(margin) runs one simulation, and larger margins pass. The
    search tries guess - width and guess + width, steps outwards by
    doubling widths until pass and fail are bracketed, then bisects for
    at most steps trials or until the bracket is within resolution. The
    two first trials and every outward step come on top of the bisection,
    and a search that has not bracketed the margin within steps + 2
    trials fails, because its answer would be a guess.
    """
    passes: object
    steps: int
    resolution: float
    trials: list = field(default_factory=list)

    @property
    def limit(self) -> int:
        return self.steps + 2

    def trial(self, margin: float) -> bool:
        if len(self.trials) >= self.limit:
            raise SearchError(f"no bracket after {self.limit} trials: {self.describe()}")
        result = bool(self.passes(margin))
        self.trials.append((margin, result))
        return result

    def describe(self) -> str:
        return ", ".join(f"{margin:.4g} {'pass' if result else 'fail'}" for margin, result in self.trials)

    def run(self, guess: float, width: float) -> float:
        if not (math.isfinite(guess) and math.isfinite(width)) or width <= 0 or self.resolution <= 0:
            raise SearchError(f"search from {guess!r} by {width!r} to {self.resolution!r}")

        # Bracket
        low, high = guess - width, guess + width
        low_passes, high_passes = self.trial(low), self.trial(high)
        if low_passes and not high_passes:
            raise SearchError(f"margin passes below and fails above: {self.describe()}")
        reach = 2 * width
        while low_passes:
            high, low = low, low - reach
            low_passes = self.trial(low)
            reach *= 2
        while not high_passes:
            low, high = high, high + reach
            high_passes = self.trial(high)
            reach *= 2

        # Bisection
        bisections = 0
        while high - low > self.resolution and bisections < self.steps and len(self.trials) < self.limit:
            middle = 0.5 * (low + high)
            if self.trial(middle):
                high = middle
            else:
                low = middle
            bisections += 1
        return high


def serpentine(rows: int, columns: int) -> list:
    """Grid points in an order where each point neighbours the one before."""
    order = []
    for row in range(rows):
        columns_in_order = range(columns) if row % 2 == 0 else range(columns - 1, -1, -1)
        order += [(row, column) for column in columns_in_order]
    return order


# ------------------------------------------------------------------------
# Reducers
# ------------------------------------------------------------------------

def checked(values) -> list:
    """The values as a list; an empty list or a non-finite value fails."""
    values = list(values)
    if not values:
        raise SearchError("nothing to reduce")
    for value in values:
        if value is None or not math.isfinite(value):
            raise SearchError(f"value {value!r} in reduction")
    return values


def largest(values) -> float:
    return max(checked(values))


def smallest(values) -> float:
    return min(checked(values))


def mean(values) -> float:
    values = checked(values)
    return sum(values) / len(values)


# ------------------------------------------------------------------------
# Table lookup
# ------------------------------------------------------------------------

def bracket(index: list, value: float) -> tuple:
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise SearchError(f"index {index} is not increasing")
    if not index[0] <= value <= index[-1]:
        raise SearchError(f"{value} lies outside the index {index[0]} to {index[-1]}")
    for position in range(len(index) - 1):
        if value <= index[position + 1]:
            return position, (value - index[position]) / (index[position + 1] - index[position])
    raise SearchError(f"{value} not bracketed")


def interpolate(index_1: list, index_2: list, values: list, first: float, second: float) -> float:
    """Bilinear lookup inside a 2-D table, as a timer does between points."""
    row, across = bracket(index_1, first)
    column, down = bracket(index_2, second)
    low = values[row][column] * (1 - down) + values[row][column + 1] * down
    high = values[row + 1][column] * (1 - down) + values[row + 1][column + 1] * down
    return low * (1 - across) + high * across
