# Router speed on synthetic channels
import argparse
import random
import re
import sys
import time

from moopa.layout.router import BOTTOM, TOP, Channel, Grid, Pin, RouteError, route
from moopa.pdk import Kit, KitError

SIZES = (10, 100, 1000)
SEED = 1

# Pins of a net lie within this many columns of its centre, and two columns a net leave room for doglegs
WINDOW = 12
COLUMNS_PER_NET = 2


class BenchError(ValueError):
    """Options that name no channel to route."""


def counts(text):
    """Net counts of the --sizes option, each a whole number above zero."""
    if not text.strip():
        raise BenchError("--sizes %r lists no net count" % text)
    found = []
    for item in text.split(","):
        if not re.fullmatch(r"[0-9]+", item.strip()) or int(item) < 1:
            raise BenchError("--sizes %r: %r is not a whole number of nets above zero" % (text, item))
        found.append(int(item))
    return found


def synthetic(nets, seed=SEED):
    """A channel of nets with two or three pins each, on random sides of random columns near a random centre."""
    rng = random.Random(seed)
    columns = COLUMNS_PER_NET * nets + 2 * WINDOW
    free = {(column, side) for column in range(columns) for side in (TOP, BOTTOM)}
    pins = []
    for index in range(nets):
        centre = rng.randrange(columns)
        near = sorted(slot for slot in free if abs(slot[0] - centre) <= WINDOW)
        count = rng.choice((2, 2, 3))
        if len(near) < count:
            continue
        for column, side in rng.sample(near, count):
            free.discard((column, side))
            pins.append(Pin("n%d" % index, side, column))
    return Channel("synthetic_%d" % nets, columns, nets, pins)


def run(sizes=SIZES, seed=SEED, grid=None):
    """Route each synthetic channel and return its figures as (name, value) rows."""
    grid = grid or Grid.from_kit(Kit())
    rows = []
    for nets in sizes:
        channel = synthetic(nets, seed)
        start = time.perf_counter()
        routing = route(channel, grid)
        seconds = time.perf_counter() - start
        routed = len({pin.net for pin in channel.pins})
        rows.append([("channel", channel.name), ("nets", routed), ("columns", channel.columns),
                     ("density", routing.density), ("tracks_used", routing.tracks_used),
                     ("doglegs", len(routing.doglegs)), ("us_per_net", round(1e6 * seconds / routed, 1))])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Route synthetic channels and print tracks and time per net.")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--sizes", default=",".join(map(str, SIZES)), help="net counts, comma-separated")
    options = parser.parse_args(argv)
    try:
        for row in run(counts(options.sizes), options.seed):
            print("  ".join("%s = %s" % item for item in row), flush=True)
    except (BenchError, RouteError, KitError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
