from dataclasses import dataclass

from kadlocksizer.errors import ToolError

SPECIFIED_EDGE = 0.03


class BandError(ToolError):
    pass


@dataclass(frozen=True)
class Band:
    """Lock band in Hz about a centre frequency, usually 1.2 GHz."""

    lower: float
    upper: float
    centre: float

    def __post_init__(self):
        if not self.lower < self.centre < self.upper:
            raise BandError(f"the band {self.lower:.6g} Hz to {self.upper:.6g} Hz does not hold its "
                            f"centre {self.centre:.6g} Hz between a lower and an upper edge")

    @property
    def below(self):
        return (self.centre - self.lower) / self.centre

    @property
    def above(self):
        return (self.upper - self.centre) / self.centre

    @property
    def narrower(self):
        return min(self.below, self.above)


def half_width(i_inj, i_osc, f0, q):
    for name, value in (("I_inj", i_inj), ("I_osc", i_osc), ("f0", f0), ("Q", q)):
        if not value > 0:
            raise BandError(f"{name} must be positive for the lock-range relation, not {value}")
    return (i_inj / i_osc) * f0 / (2 * q)


def predicted_band(i_inj, i_osc, f0, q, centre):
    width = half_width(i_inj, i_osc, f0, q)
    return Band(lower=f0 - width, upper=f0 + width, centre=centre)


def required_half_width(residual, offset, error, narrowing, edge=SPECIFIED_EDGE):
    if not 0 <= error < 1:
        raise BandError(f"the tool's error e must lie in [0, 1), not {error}")
    for name, value in (("r", residual), ("c", offset), ("k", narrowing)):
        if value < 0:
            raise BandError(f"the margin term {name} must not be negative, not {value}")
    return (edge + residual + offset) / (1 - error) * (1 + narrowing)


def shortfall(band, residual, offset, error, narrowing):
    """How far the narrower side of the band falls short of the margin P, zero when it does not."""
    needed = required_half_width(residual, offset, error, narrowing)
    return max(0.0, needed - band.narrower)
