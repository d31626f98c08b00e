# Corners and crossings of amp_classab
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "amp_classab.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")


class CornerError(ValueError):
    """A corner of the specification can't be read."""


@dataclass(frozen=True)
class Point:
    name: str
    process: str
    vdd: float
    temp: int
    res: str = "typ"
    cap: str = "typ"
    kind: str = "corner"

    def device_process(self, device_type):
        """Process of one device type; a skewed process names the NMOS first (sf: slow NMOS, fast PMOS)."""
        if self.process in ("tt", "ss", "ff"):
            return self.process
        letter = self.process[0] if device_type == "nmos" else self.process[1]
        return {"s": "ss", "f": "ff"}[letter]


# Crossings of the plan, run outside CI
CROSSINGS = (
    Point("slow_cold", "ss", 1.14, -40, "wcs", "wcs", "crossing"),
    Point("slow_cold_fast_rc", "ss", 1.14, -40, "bcs", "bcs", "crossing"),
    Point("fast_hot_low", "ff", 1.14, 125, "bcs", "bcs", "crossing"),
    Point("slow_hot_fast_rc", "ss", 1.14, 125, "bcs", "bcs", "crossing"),
    Point("slow_hot_high", "ss", 1.26, 125, "bcs", "bcs", "crossing"),
    Point("fast_hot_high", "ff", 1.26, 125, "bcs", "bcs", "crossing"),
    Point("fast_cold_slow_rc", "ff", 1.26, -40, "wcs", "wcs", "crossing"),
    Point("sf_cold", "sf", 1.14, -40, "typ", "typ", "crossing"),
    Point("sf_hot", "sf", 1.14, 125, "typ", "typ", "crossing"),
    Point("fs_cold", "fs", 1.14, -40, "typ", "typ", "crossing"),
    Point("fs_hot", "fs", 1.14, 125, "typ", "typ", "crossing"),
)


def corners(path=LIMITS):
    """The gating corners of the specification, in its order."""
    path = Path(path)
    if not path.is_file():
        raise CornerError("limits file %s is missing" % path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError("limits file %s can't be read: %s" % (path, error))
    points = []
    for entry in data.get("corner", []):
        try:
            point = Point(entry["name"], entry["process"], float(entry["vdd"]), int(entry["temp"]),
                          entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError("limits file %s has a corner that can't be read (%r): %s" % (path, entry, error))
        if point.process not in PROCESSES or point.res not in PASSIVES or point.cap not in PASSIVES:
            raise CornerError("limits file %s: corner %s names an unknown process or passive corner"
                              % (path, point.name))
        points.append(point)
    if not points:
        raise CornerError("limits file %s holds no corner" % path)
    return points


def hot_high(path=LIMITS):
    """Each corner moved to the supply and temperature of the iq_hot_high row."""
    data = tomllib.loads(Path(path).read_text())
    rows = [row for row in data.get("spec", []) if row.get("name") == "iq_hot_high"]
    if len(rows) != 1 or "at" not in rows[0]:
        raise CornerError("limits file %s has no iq_hot_high row with its supply and temperature" % path)
    at = rows[0]["at"]
    return [replace(point, name=point.name + "_hot_high", vdd=float(at["vdd"]), temp=int(at["temp"]),
                    kind="hot_high")
            for point in corners(path)]


def all_points(path=LIMITS):
    return corners(path) + hot_high(path) + list(CROSSINGS)
