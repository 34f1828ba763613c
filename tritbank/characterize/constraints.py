"""Search for the least setup, hold or pulse width at which a flip-flop still works."""

from .errors import CharacterizeError


class ConstraintError(CharacterizeError):
    pass


def start(neighbours, default):
    """First guess of a table entry: the greatest entry already found next to it, else default."""
    known = [value for value in neighbours if value is not None]
    return max(known) if known else default


def searching(begin, low, high, span, steps, floor=False):
    """The search as a generator: it yields each value to try, takes whether it worked, and returns the answer.

    From begin the search walks by span, doubled at every move, until one value works and one fails, and then
    halves that bracket exactly steps times. The answer is the least value seen to work. A flip beyond low or high
    raises, and so does a function that never flips, except that with floor a function that still works at low
    gives low (a pulse cannot be narrower than its own edges).
    """
    if not low < high or span <= 0 or steps < 0:
        raise ConstraintError(f"bad search range [{low:g}, {high:g}], span {span:g} or steps {steps}")
    value = min(max(begin, low), high)
    passing = failing = None
    if (yield value):
        passing = value
    else:
        failing = value

    # WALK TO A BRACKET
    move = span
    while passing is None or failing is None:
        if passing is None:
            if value >= high:
                raise ConstraintError(f"fails everywhere up to the bound {high:g}")
            value = min(value + move, high)
        else:
            if value <= low:
                if floor:
                    return low
                raise ConstraintError(f"still works at the bound {low:g}, so there is no flip in range")
            value = max(value - move, low)
        move *= 2
        if (yield value):
            passing = value
        else:
            failing = value

    # HALVE IT
    for _ in range(steps):
        middle = (passing + failing) / 2
        if (yield middle):
            passing = middle
        else:
            failing = middle
    return passing


def search(works, begin, low, high, span, steps, floor=False):
    """Least value in [low, high] at which works(value) holds, when it holds above some flip and fails below."""
    return search_together(lambda values: {key: works(value) for key, value in values.items()},
                           {None: begin}, low, high, span, steps, floor)[None]


def search_together(works, begins, low, high, span, steps, floor=False):
    """One search for each key of begins, side by side, so that one trial serves all of them.

    works takes {key: value} for the searches still running and gives {key: whether it worked}.
    """
    running = {key: searching(begin, low, high, span, steps, floor) for key, begin in begins.items()}
    trying = {key: next(search) for key, search in running.items()}
    found = {}
    while trying:
        results = works(dict(trying))
        missing = set(trying) - set(results)
        if missing:
            raise ConstraintError(f"no result for {sorted(map(str, missing))}")
        for key in list(trying):
            try:
                trying[key] = running[key].send(bool(results[key]))
            except StopIteration as done:
                found[key] = done.value
                del trying[key]
    return found
