# ==========================================================================
# search.py    Largest grid value that still passes a check
# ==========================================================================

import numbers


def largest_passing(grid, passes):
    """Largest value of an increasing grid for which passes(value) is True.

    The check is taken to pass below some value and fail above it, as K
    falls with a longer ground wire. The grid's first and last values are
    tried, and then the interval between the last pass and the first
    failure is halved, so n values cost about log2(n) + 2 checks. Returns
    (largest, tried): largest is None when the first value fails, and tried
    maps every value checked to its result, in the order of the checks.
    """
    grid = list(grid)
    if not grid:
        raise ValueError("the grid is empty, so no value can be searched")
    for value in grid:
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"grid value {value!r} is not a number")
    if any(b <= a for a, b in zip(grid, grid[1:])):
        raise ValueError("the grid must increase strictly")

    tried = {}

    def check(index):
        result = passes(grid[index])
        if not isinstance(result, bool):
            raise ValueError(f"the check at {grid[index]!r} gave {result!r}, not True or False")
        tried[grid[index]] = result
        return result

    if not check(0):
        return None, tried
    last = len(grid) - 1
    if last == 0 or check(last):
        return grid[last], tried

    good, bad = 0, last
    while bad - good > 1:
        middle = (good + bad) // 2
        if check(middle):
            good = middle
        else:
            bad = middle
    return grid[good], tried
