def first_settled_cycle(values, target, tolerance):
    """Index of the first value from which every later one lies within tolerance of target."""
    if not values:
        raise ValueError("no values to judge")
    if not tolerance > 0 or not target:
        raise ValueError("target and tolerance must be non-zero")
    settled = None
    for index, value in enumerate(values):
        if value != value:
            raise ValueError(f"value {index} is not a number")
        if abs(value / target - 1) <= tolerance:
            if settled is None:
                settled = index
        else:
            settled = None
    return settled


def unknown_bits(values):
    """X and Z bits in binary strings as the simulator prints them."""
    count = 0
    for value in values:
        text = str(value).lower()
        if not text or set(text) - set("01xzuwlh-"):
            raise ValueError(f"{value!r} is not a logic value")
        count += sum(text.count(letter) for letter in "xzuw-")
    return count


def nearest_edge_distance(times_s, period_s):
    """Smallest distance of any time from a reference edge, the edges falling at whole periods."""
    if not period_s > 0:
        raise ValueError("the period must be positive")
    if not times_s:
        raise ValueError("no times to judge")
    distances = []
    for time_s in times_s:
        if time_s != time_s:
            raise ValueError("a time is not a number")
        offset = time_s % period_s
        distances.append(min(offset, period_s - offset))
    return min(distances)
