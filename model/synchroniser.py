import numpy as np

APERTURE_S = 0.25e-9


class Synchroniser:
    """First flip-flop of the Gray synchroniser: old or new at random inside the aperture."""

    def __init__(self, seed, aperture_s=APERTURE_S):
        self.aperture_s = aperture_s
        self.random = np.random.default_rng(seed)
        self.ambiguous = 0

    def capture(self, history, edge_s):
        """The value taken at edge_s from (time_s, value) changes in time order."""
        if not history:
            raise ValueError("no Gray history to sample")
        times = [time_s for time_s, _ in history]
        if any(later < earlier for earlier, later in zip(times, times[1:])):
            raise ValueError("Gray changes are out of time order")

        settled = history[0][1]
        inside = []
        for time_s, value in history:
            if time_s <= edge_s - self.aperture_s:
                settled = value
            elif time_s <= edge_s + self.aperture_s:
                inside.append(value)
        if not inside:
            return settled
        self.ambiguous += 1
        choices = [settled] + inside
        return choices[int(self.random.integers(len(choices)))]
