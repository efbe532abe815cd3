# ---------------------------------------------------------------------------
# hedgedrail/upset/search.py  --  least charge by bisection, runs shared
# ---------------------------------------------------------------------------
QMAX_FC = 500.0
STEPS   = 14


class ChargeSearch:
    """Bisections on one node, sharing every run between the figures searched."""

    def __init__(self, run, qmax=QMAX_FC, steps=STEPS):
        self.run = run            # charge in fC -> Outcome
        self.qmax = qmax
        self.steps = steps
        self.outcomes = {}

    def outcome(self, charge):
        if charge not in self.outcomes:
            self.outcomes[charge] = self.run(charge)
        return self.outcomes[charge]

    def least(self, holds):
        """Least charge for which holds(outcome) is true, or None when it is false at qmax."""
        if not holds(self.outcome(self.qmax)):
            return None
        low, high = 0.0, self.qmax
        for _ in range(self.steps):
            middle = (low + high) / 2
            if holds(self.outcome(middle)):
                high = middle
            else:
                low = middle
        return high

    @property
    def resolution(self):
        return self.qmax / 2 ** self.steps
