# Budget rows of the sizing report
import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Row:
    name: str
    point: str
    value: float
    limit: float
    sense: str
    unit: str

    @property
    def margin(self):
        """Distance from the limit, positive when met; NaN when the value is missing."""
        if self.value is None or not math.isfinite(self.value):
            return math.nan
        return self.value - self.limit if self.sense == "min" else self.limit - self.value

    @property
    def met(self):
        # A value that could not be computed never meets its budget
        margin = self.margin
        return math.isfinite(margin) and margin >= 0


class Budgets:
    def __init__(self):
        self.rows = []

    def at_least(self, name, point, value, limit, unit):
        self.rows.append(Row(name, point, _number(value), limit, "min", unit))

    def at_most(self, name, point, value, limit, unit):
        self.rows.append(Row(name, point, _number(value), limit, "max", unit))

    @property
    def missed(self):
        return [row for row in self.rows if not row.met]

    def verdict(self):
        """Closing line of a report, and whether every budget was met."""
        missed = self.missed
        if missed:
            names = ", ".join("%s at %s" % (row.name, row.point) for row in missed)
            return "%d of %d budgets missed: %s" % (len(missed), len(self.rows), names), False
        return "all %d budgets met" % len(self.rows), True

    def report(self):
        """Lines of the budget table, one row a line, missed rows marked."""
        lines = ["%-34s %-12s %12s %12s %12s  %s" % ("budget", "point", "value", "limit", "margin", "status")]
        for row in self.rows:
            limit = ("at least " if row.sense == "min" else "at most ") + _format(row.limit)
            lines.append("%-34s %-12s %12s %12s %12s  %s"
                         % (row.name, row.point, _format(row.value), limit, _format(row.margin),
                            "met" if row.met else "MISSED"))
        return lines


def _number(value):
    if value is None:
        return math.nan
    try:
        return float(value)
    except (TypeError, ValueError):
        return math.nan


def _format(value):
    if value is None or not math.isfinite(value):
        return "n/a"
    if value != 0 and (abs(value) >= 1e4 or abs(value) < 1e-3):
        return "%.3e" % value
    return "%.4g" % value
