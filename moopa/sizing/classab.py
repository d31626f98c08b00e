# Class-AB loops solved together
from dataclasses import dataclass

STEPS = 60


class LoopError(ValueError):
    """The two translinear loops can't be solved for one output current."""


@dataclass(frozen=True)
class Split:
    output: float
    pmos: float
    nmos: float
    pmos_asks: float
    nmos_asks: float


def solve(pmos_asks, nmos_asks, branch):
    """Output current and the split of the branch between MAP and MAN.

    pmos_asks(current) is the output current that the PMOS loop sets when
    MAP carries current, and nmos_asks(current) the same for the NMOS loop
    and MAN. MAP and MAN share the branch current, so the output settles
    where both loops ask for one current. The PMOS loop asks for less as MAP
    takes more, and the NMOS loop for more as MAN gives up its share, so the
    difference is searched by bisection.
    """
    if not branch > 0:
        raise LoopError("branch current must be positive, not %r" % branch)

    def gap(share):
        return pmos_asks(share * branch) - nmos_asks((1 - share) * branch)

    # Keep each floating device above 1 % of the branch
    low, high = 0.01, 0.99
    gap_low, gap_high = gap(low), gap(high)
    if gap_low < 0 or gap_high > 0:
        raise LoopError("the loops ask for %.3g and %.3g A with MAP carrying almost all the branch, and "
                        "%.3g and %.3g A with MAN carrying it, so no split gives one output current"
                        % (pmos_asks(high * branch), nmos_asks((1 - high) * branch),
                           pmos_asks(low * branch), nmos_asks((1 - low) * branch)))

    # Halve the bracket a fixed number of times
    for _ in range(STEPS):
        middle = 0.5 * (low + high)
        if gap(middle) > 0:
            low = middle
        else:
            high = middle
    share = 0.5 * (low + high)
    pmos = share * branch
    nmos = branch - pmos
    pmos_output = pmos_asks(pmos)
    nmos_output = nmos_asks(nmos)
    return Split(output=0.5 * (pmos_output + nmos_output), pmos=pmos, nmos=nmos,
                 pmos_asks=pmos_asks(0.5 * branch), nmos_asks=nmos_asks(0.5 * branch))
