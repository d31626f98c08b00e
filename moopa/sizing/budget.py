# Budget rows of the sizing report
import argparse
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from moopa import sizes

SENSES = ("min", "max")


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


class BudgetError(ValueError):
    """A sizes file whose budget rows can't be read."""


class Budgets:
    def __init__(self, rows=()):
        self.rows = list(rows)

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


    def records(self):
        """Rows as plain tables for the sizes file, with a value that could not be computed as None."""
        return [dict(asdict(row), value=row.value if math.isfinite(row.value) else None) for row in self.rows]

    @classmethod
    def from_records(cls, records, where):
        """Rows read back from the sizes file, failing on any that is not a whole row."""
        if not isinstance(records, list) or not records:
            raise BudgetError("%s holds no budget rows; make sizing writes them" % where)
        rows = []
        seen = {}
        for number, record in enumerate(records, 1):
            if not isinstance(record, dict) or set(record) != set(Row.__dataclass_fields__):
                raise BudgetError("%s: budget row %d is not a row of %s"
                                  % (where, number, ", ".join(Row.__dataclass_fields__)))
            text = [record[key] for key in ("name", "point", "unit")]
            if not all(isinstance(value, str) for value in text) or not record["name"] or not record["point"]:
                raise BudgetError("%s: budget row %d has no name or point" % (where, number))
            if record["sense"] not in SENSES:
                raise BudgetError("%s: budget row %d (%s at %s) has sense %r, not min or max"
                                  % (where, number, record["name"], record["point"], record["sense"]))
            limit = record["limit"]
            if not _finite(limit):
                raise BudgetError("%s: budget row %d (%s at %s) has no finite limit"
                                  % (where, number, record["name"], record["point"]))
            value = record["value"]
            if value is not None and not _finite(value):
                raise BudgetError("%s: budget row %d (%s at %s) has a value %r that is neither a number nor null"
                                  % (where, number, record["name"], record["point"], value))

            # Refuse a budget given twice
            first = seen.setdefault((record["name"], record["point"]), number)
            if first != number:
                raise BudgetError("%s: budget rows %d and %d are both %s at %s"
                                  % (where, first, number, record["name"], record["point"]))
            rows.append(Row(record["name"], record["point"], _number(value), float(limit), record["sense"],
                            record["unit"]))
        return cls(rows)


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge the budgets that the sizing wrote into its sizes file.")
    parser.add_argument("sizes", help="sizes file written by python -m moopa.sizing.amp_classab")
    options = parser.parse_args(argv)
    path = Path(options.sizes)
    print("judging the budgets in %s" % path, flush=True)
    try:
        data = sizes.read(path)
        rows = Budgets.from_records(data.get("budgets"), path)
    except (BudgetError, sizes.SizeError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 2

    for line in rows.report():
        print(line)
    for row in rows.missed:
        value = "%.6g" % row.value if math.isfinite(row.value) else "not computed"
        print("MISSED: %s at %s is %s against %s %.6g %s" % (row.name, row.point, value,
                                                            "at least" if row.sense == "min" else "at most",
                                                            row.limit, row.unit), file=sys.stderr)
    line, met = rows.verdict()
    print(line)
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
