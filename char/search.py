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
    search tries guess - width and guess + width, and steps outwards by
    doubling widths until pass and fail are bracketed. A search that has
    not bracketed the margin after walk outward steps fails, because its
    answer would be a guess. It then bisects until the bracket is within
    resolution, so the answer is at most resolution above the margin
    however far it walked.
    """
    passes: object
    walk: int
    resolution: float
    trials: list = field(default_factory=list)

    def trial(self, margin: float) -> bool:
        result = bool(self.passes(margin))
        self.trials.append((margin, result))
        return result

    def describe(self) -> str:
        return ", ".join(f"{margin:.4g} {'pass' if result else 'fail'}" for margin, result in self.trials)

    def run(self, guess: float, width: float) -> float:
        if not (math.isfinite(guess) and math.isfinite(width)) or width <= 0 or self.resolution <= 0 \
                or self.walk < 0:
            raise SearchError(f"search from {guess!r} by {width!r} to {self.resolution!r} in {self.walk!r} steps")

        # Bracket
        low, high = guess - width, guess + width
        low_passes, high_passes = self.trial(low), self.trial(high)
        if low_passes and not high_passes:
            raise SearchError(f"margin passes below and fails above: {self.describe()}")
        reach, walked = 2 * width, 0
        while low_passes or not high_passes:
            if walked == self.walk:
                raise SearchError(f"no bracket after {self.walk} outward steps: {self.describe()}")
            if low_passes:
                high, low = low, low - reach
                low_passes = self.trial(low)
            else:
                low, high = high, high + reach
                high_passes = self.trial(high)
            reach *= 2
            walked += 1

        return self.bisect(low, high)

    def upward(self, low: float, width: float) -> float:
        """Search above low, a margin that failed already, by steps of width doubling."""
        if not (math.isfinite(low) and math.isfinite(width)) or width <= 0:
            raise SearchError(f"search above {low!r} by {width!r}")
        high, reach, walked = low + width, width, 0
        while not self.trial(high):
            if walked == self.walk:
                raise SearchError(f"no bracket after {self.walk} outward steps: {self.describe()}")
            reach *= 2
            low, high = high, high + reach
            walked += 1
        return self.bisect(low, high)

    def bisect(self, low: float, high: float) -> float:
        """Bisection of a bracket whose low end fails and high end passes."""
        while high - low > self.resolution:
            middle = 0.5 * (low + high)
            if self.trial(middle):
                high = middle
            else:
                low = middle
        return high


def most_trials(width: float, walk: int, resolution: float) -> int:
    """Trials of a search from width in the worst case: every outward step, then bisection.

    The bracket after k outward steps is 2**k * width wide, and 2 * width
    with none.
    """
    if width <= 0 or resolution <= 0 or walk < 0:
        raise SearchError(f"no plan for a search from {width!r} to {resolution!r} in {walk!r} steps")
    widest = max(2 * width, 2 ** walk * width)
    return 2 + walk + max(0, math.ceil(math.log2(widest / resolution) - 1e-9))


def bounded(searches: list, guess: float, width: float, walk: int, resolution: float) -> tuple:
    """Least margin that passes in every one of searches, and the trials of each.

    searches are passes functions, one for each history of the cell. The
    first is searched from guess; each later one is tried at the margin
    found so far and searched upwards from it, by steps of width that
    double, only where it fails there.
    Larger margins pass in each, so the answer passes in all.
    """
    if not searches:
        raise SearchError("no search to bound")
    trials = []
    found = None
    for passes in searches:
        search = Search(passes, walk, resolution)
        if found is None:
            found = search.run(guess, width)
        elif not search.trial(found):
            found = search.upward(found, width)
        trials.append(search.trials)
    return found, trials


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
