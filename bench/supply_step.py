import numpy as np

CYCLES_AFTER = 40
LADDER = (2e-3, 5e-3, 10e-3, 20e-3)
SIGNS = (-1, 1)


class SearchError(ValueError):
    pass


def holds(hits, counts, first, n, cycles=CYCLES_AFTER):
    """Whether every injection from reference edge `first` on hits and every reference cycle from
    the one before it counts n, over `cycles` cycles: (held, what failed first).

    hits[k] is the sense's hit after reference edge k, counts[k] the ring's edges from
    reference edge k to k + 1, both as the loop bench reads them. A run too short for the
    cycles asked, or a garbled read, raises.
    """
    hits, counts = np.asarray(hits), np.asarray(counts)
    if hits.ndim != 1 or counts.ndim != 1:
        raise SearchError("hits and counts: one value a cycle")
    if not np.isin(hits, (0, 1)).all():
        raise SearchError(f"hits: not 0 or 1: {hits}")
    if counts.size and (not np.issubdtype(counts.dtype, np.number) or np.any(counts != np.round(counts))):
        raise SearchError(f"counts: not whole ring cycles: {counts}")
    if first < 1:
        raise SearchError(f"first: {first}, the step must follow a reference edge")
    if hits.size < first + cycles or counts.size < first - 1 + cycles + 1:
        raise SearchError(f"{hits.size} hits and {counts.size} counts, {cycles} cycles from {first} needed")
    for k in range(first - 1, first + cycles):
        if counts[k] != n:
            return False, f"count {int(counts[k])} in cycle {k - first + 1} after the step"
        if k >= first and not hits[k]:
            return False, f"miss in cycle {k - first + 1} after the step"
    return True, ""


def next_size(results, ladder=LADDER):
    """The next step size of one sign: up the ladder while the loop holds, then one bisection
    between the largest that held and the first that lost it; None when the search is done.

    results maps each size run so far to whether it held.
    """
    for size, held in results.items():
        if not isinstance(held, (bool, np.bool_)):
            raise SearchError(f"result at {size}: {held!r} is not held or lost")
    ladder_run = [size for size in ladder if size in results]
    if ladder_run != list(ladder[:len(ladder_run)]):
        raise SearchError(f"ladder run out of order: {sorted(results)}")
    lost = [size for size in ladder_run if not results[size]]
    if not lost:
        return None if len(ladder_run) == len(ladder) else ladder[len(ladder_run)]
    first_lost = lost[0]
    if ladder_run[-1] != first_lost:
        raise SearchError(f"ladder run past its first loss at {first_lost}: {sorted(results)}")
    below = [size for size in ladder_run if results[size]]
    middle = round(((below[-1] if below else 0.0) + first_lost) / 2, 4)
    extra = set(results) - set(ladder_run)
    if extra - {middle}:
        raise SearchError(f"sizes off the search: {sorted(extra - {middle})}")
    return None if middle in results else middle


def outcome(results, ladder=LADDER):
    """Largest size that held and the smallest larger one that lost it, None where there is none."""
    if next_size(results, ladder) is not None:
        raise SearchError(f"search not finished: {sorted(results)}")
    held = [size for size, kept in results.items() if kept]
    largest = max(held) if held else None
    lost = [size for size, kept in results.items() if not kept and (largest is None or size > largest)]
    return largest, (min(lost) if lost else None)
