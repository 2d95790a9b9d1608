CODES = range(32)


def first_round(pick, width, codes=CODES):
    """The pick and the codes nearest it, lower first on a tie, width in all."""
    return sorted(sorted(codes, key=lambda code: (abs(code - pick), code))[:width])


def best(results):
    """Code of the lowest IMD3, the lower code on a tie."""
    if not results:
        raise ValueError("no code has run")
    return min(sorted(results), key=lambda code: results[code])


def open_sides(results, codes=CODES):
    """Neighbours of the best code that have not run; the ends of the range close their side."""
    code = best(results)
    return [side for side in (code - 1, code + 1) if side in codes and side not in results]


def next_round(results, width, codes=CODES):
    """The codes beyond the best on its open sides, width in all, or none once it is bracketed."""
    code = best(results)
    sides = open_sides(results, codes)
    reach = {side: [] for side in sides}
    for side in sides:
        step = side - code
        candidate = side
        while candidate in codes and len(reach[side]) < width:
            if candidate not in results:
                reach[side].append(candidate)
            candidate += step
    # Both sides open only when a round leaves the best alone, so they share the round.
    chosen = []
    while len(chosen) < width and any(reach.values()):
        for side in sides:
            if reach[side] and len(chosen) < width:
                chosen.append(reach[side].pop(0))
    return sorted(chosen)


def search(evaluate, pick, width, rounds, codes=CODES):
    """Two-tone IMD3 by code from rounds of width codes, starting at the pick, until the best is bracketed."""
    if width < 1 or rounds < 1:
        raise ValueError("a search needs at least one code a round and one round")
    results = {}
    batch = first_round(pick, width, codes)
    for _ in range(rounds):
        measured = evaluate(batch)
        if sorted(measured) != sorted(batch):
            raise ValueError(f"asked for codes {batch}, got {sorted(measured)}")
        results.update(measured)
        batch = next_round(results, width, codes)
        if not batch:
            return results
    raise ValueError(f"the best code {best(results)} is not bracketed after {rounds} rounds of {width} codes")


def near(results, tolerance_db):
    """Codes whose IMD3 lies within a tolerance of the best."""
    lowest = results[best(results)]
    return sorted(code for code, imd3 in results.items() if imd3 <= lowest + tolerance_db)
