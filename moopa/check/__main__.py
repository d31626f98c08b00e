# Own layout check
import argparse
import sys

from moopa.check.layout import CheckError, check_file
from moopa.pdk import KitError


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check the guard rings, dummies, lines, cuts and centroids of laid-out primitives.")
    parser.add_argument("gds", nargs="+", help="GDS files to check")
    options = parser.parse_args(argv)
    failed = 0
    errors = 0
    for path in options.gds:
        print("checking %s" % path, flush=True)
        try:
            results = check_file(path)
        except (CheckError, KitError) as error:
            print("error: %s" % error, file=sys.stderr, flush=True)
            errors += 1
            continue
        for result in results:
            print(result.line(), flush=True)
            failed += not result.passed
    print("check: %d failed, %d files not readable" % (failed, errors), flush=True)
    if errors:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
