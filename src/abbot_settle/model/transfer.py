"""The settled column against the pixel level, from the chain-current table and the bias source's curve, and
the swing taken on it as the transfer bench takes it."""

from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator, RectBivariateSpline

from .readout import ModelError

# the transfer bench's pixel step and the swing row's gain criterion
PIXEL_STEP = 0.005
GAIN_FLOOR = 0.9
FLOOR_CURRENT = 1e-30
# chain currents below this are taken at it in the spline of ln I, far under any bias current
SPLINE_FLOOR = 1e-13
NEWTON_STEPS = 30


@dataclass(frozen=True)
class Walk:
    """The stretch around the gain's peak where the gain stays at least GAIN_FLOOR of it."""

    pixel: np.ndarray
    level: np.ndarray
    gain: np.ndarray
    peak: float
    low: int
    high: int

    @property
    def bottom(self):
        return float(self.level[self.low])

    @property
    def top(self):
        return float(self.level[self.high + 1])

    @property
    def top_pixel(self):
        return float(self.pixel[self.high + 1])

    @property
    def swing(self):
        return self.top - self.bottom

    @property
    def spread(self):
        held = self.gain[self.low:self.high + 1]
        return (self.peak - held.min()) / held.mean()


def settled_levels(vpix, vcol, current, bias, pixels):
    """The column level where the chain current falls to the bias current, at each pixel level.

    current holds the chain table (rows by pixel level), bias the bias current at each column level of the
    table. Between table rows ln I is taken linearly, as it is exponential in the pixel level where the
    follower settles; between columns the crossing is linear in ln I. A pixel level whose row never falls
    below the bias current, or starts below it, has no settled level and is NaN.
    """
    vpix, vcol = np.asarray(vpix, float), np.asarray(vcol, float)
    pixels = np.atleast_1d(np.asarray(pixels, float))
    if np.any(pixels < vpix[0] - 1e-12) or np.any(pixels > vpix[-1] + 1e-12):
        raise ModelError(f"pixel levels {pixels.min():g} to {pixels.max():g} V reach outside the chain table's "
                         f"{vpix[0]:g} to {vpix[-1]:g} V")
    if np.any(np.isnan(np.asarray(bias, float))):
        raise ModelError("the bias current must be a number at every column level")
    logged = np.log(np.maximum(np.asarray(current, float), FLOOR_CURRENT))
    index = np.clip(np.searchsorted(vpix, pixels, side="right") - 1, 0, vpix.size - 2)
    share = ((pixels - vpix[index]) / (vpix[index + 1] - vpix[index]))[:, None]
    rows = (1 - share) * logged[index] + share * logged[index + 1]
    difference = rows - np.log(np.maximum(np.asarray(bias, float), FLOOR_CURRENT))[None, :]
    below = difference < 0
    first = np.argmax(below, axis=1)
    valid = below.any(axis=1) & (first > 0)
    first = np.where(valid, first, 1)
    row = np.arange(pixels.size)
    upper, lower = difference[row, first - 1], difference[row, first]
    level = vcol[first - 1] + upper / (upper - lower) * (vcol[first] - vcol[first - 1])
    return np.where(valid, level, np.nan)


@dataclass
class Chain:
    """The chain table as a bicubic spline of ln I over pixel and column level, so that the settled column and
    the gain come out smooth between the table's 20 mV rows and columns."""

    vpix: np.ndarray
    vcol: np.ndarray
    current: np.ndarray
    spline: object = field(init=False, repr=False)

    def __post_init__(self):
        self.vpix, self.vcol = np.asarray(self.vpix, float), np.asarray(self.vcol, float)
        self.current = np.asarray(self.current, float)
        self.spline = RectBivariateSpline(self.vpix, self.vcol, np.log(np.maximum(self.current, SPLINE_FLOOR)))

    def levels(self, pixels, bias_levels, bias_currents):
        """The settled column at each pixel level against a bias current given at bias_levels, by Newton's
        method from the table's own crossing."""
        pixels = np.atleast_1d(np.asarray(pixels, float))
        bias_levels, bias_currents = np.asarray(bias_levels, float), np.asarray(bias_currents, float)
        bias = PchipInterpolator(bias_levels, bias_currents)
        slope = bias.derivative()
        table_bias = bias(self.vcol)
        level = settled_levels(self.vpix, self.vcol, self.current, table_bias, pixels)
        valid = ~np.isnan(level)
        low, high = self.vcol[0], self.vcol[-1]
        guess = np.where(valid, level, 0.0)
        for _ in range(NEWTON_STEPS):
            logged = self.spline.ev(pixels, guess)
            chain = np.exp(logged)
            value = chain - bias(guess)
            derivative = chain * self.spline.ev(pixels, guess, dy=1) - slope(guess)
            step = np.where(derivative < 0, value / np.where(derivative < 0, derivative, -1.0), 0.0)
            step = np.clip(step, -0.01, 0.01)
            guess = np.clip(guess - step, low, high)
            if np.max(np.abs(step[valid]), initial=0.0) < 1e-9:
                break
        else:
            raise ModelError("the settled column did not converge on the chain table's spline")
        return np.where(valid, guess, np.nan)


def walk(pixel, level):
    """The bench's walk out from the gain's peak over 5 mV steps; the peak is the last of equal steps."""
    pixel, level = np.asarray(pixel, float), np.asarray(level, float)
    if pixel.size < 3 or np.any(np.isnan(level)):
        raise ModelError("the transfer needs a settled column level at every pixel level of at least three")
    gain = np.diff(level) / np.diff(pixel)
    peak = float(gain.max())
    if not peak > 0:
        raise ModelError("the column does not rise with the pixel")
    floor = GAIN_FLOOR * peak
    best = int(np.flatnonzero(gain == peak)[-1])
    low = best
    while low > 0 and gain[low - 1] >= floor:
        low -= 1
    high = best
    while high < gain.size - 1 and gain[high + 1] >= floor:
        high += 1
    return Walk(pixel, level, gain, peak, low, high)


def pixel_grid(top, step=PIXEL_STEP):
    """Pixel levels from 0 V in the bench's steps, ending at top."""
    if not top > 2 * step:
        raise ModelError(f"the pixel top {top:g} V leaves no room for the transfer")
    points = np.arange(0.0, top - step / 2, step)
    return np.append(points, top)


def transfer(chain, bias_levels, bias_currents, top):
    """The walk of the settled column from a pixel at 0 V to top."""
    pixels = pixel_grid(top)
    return walk(pixels, chain.levels(pixels, bias_levels, bias_currents))


def gain_top(chain, bias_levels, bias_currents):
    """The highest pixel level at which the gain still holds GAIN_FLOOR of its peak, over the pixel levels that
    have a settled column."""
    pixels = pixel_grid(float(chain.vpix[-1]))
    levels = chain.levels(pixels, bias_levels, bias_currents)
    held = np.flatnonzero(np.isnan(levels))
    end = held[0] if held.size else pixels.size
    if end < 3:
        raise ModelError("the chain table gives no settled column above the lowest pixel levels")
    return walk(pixels[:end], levels[:end]).top_pixel
