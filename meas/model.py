"""Block measurements for the loop model: tables, filter admittance, detector timing, bias settling, tuning fit."""

import math
from dataclasses import dataclass

import numpy as np

from meas.pump import BalanceOutside
from meas.wave import MeasureError, crossings


def pump_table(grid, up, down, centre=0.6, least=0.5):
    """Up and down currents (A, both positive) against vctrl on a rising grid. Within the pump's compliance each
    must be at least `least` of its value at `centre`; an up current that flows out of vctrl, or a down current
    that flows in, means the switches or the signs are crossed."""
    grid, up, down = (np.asarray(values, float) for values in (grid, up, down))
    if not (len(grid) == len(up) == len(down) >= 3):
        raise MeasureError("the pump table needs three or more points, each with an up and a down current")
    if np.any(np.diff(grid) <= 0):
        raise MeasureError("the pump table's vctrl grid must rise")
    if not (grid[0] <= centre <= grid[-1]):
        raise MeasureError(f"the pump table does not reach {centre} V")
    at_centre = np.interp(centre, grid, up), np.interp(centre, grid, down)
    if min(at_centre) <= 0:
        raise MeasureError(f"at {centre} V the pump gives {at_centre[0]:.3g} A up and {at_centre[1]:.3g} A down: "
                           "a current of the wrong sign")
    inside = (grid >= 0.3) & (grid <= 0.9)
    for name, values, middle in (("up", up, at_centre[0]), ("down", down, at_centre[1])):
        if np.any(values[inside] < least * middle):
            raise MeasureError(f"the {name} current falls under {least:.0%} of its {centre} V value inside 0.3 to 0.9 V")
    return grid, up, down


def filter_fit(frequencies, admittance):
    """R, C1 and C2 of a filter (R in series with C1, all in parallel with C2) from its admittance at vctrl, by a
    least-squares fit of the relative error. The fit must come within 5% at every frequency given."""
    frequencies, admittance = np.asarray(frequencies, float), np.asarray(admittance, complex)
    if len(frequencies) < 8 or len(frequencies) != len(admittance):
        raise MeasureError("the filter fit needs eight or more frequencies, each with its admittance")
    if not (np.all(np.isfinite(admittance)) and np.all(frequencies > 0)):
        raise MeasureError("an admittance is not finite, or a frequency is not positive")
    omega = 2 * math.pi * frequencies
    if np.any(admittance.imag <= 0):
        raise MeasureError("the admittance is not capacitive at every frequency")

    def model(logs):
        r, c1, c2 = np.exp(logs)
        return 1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1))

    # start from the low-frequency total, the high-frequency shunt and the high-frequency conductance
    total, shunt = admittance[0].imag / omega[0], admittance[-1].imag / omega[-1]
    logs = np.log([1 / max(admittance[-1].real, 1e-12), max(total - shunt, total / 2), max(shunt, total / 100)])
    for _ in range(60):
        residual = model(logs) / admittance - 1
        columns = []
        for index in range(3):
            moved = logs.copy()
            moved[index] += 1e-6
            columns.append((model(moved) / admittance - 1 - residual) / 1e-6)
        jacobian = np.array(columns).T
        step = np.linalg.lstsq(np.vstack([jacobian.real, jacobian.imag]),
                               -np.concatenate([residual.real, residual.imag]), rcond=None)[0]
        logs = logs + np.clip(step, -1, 1)
        if np.max(np.abs(step)) < 1e-9:
            break
    r, c1, c2 = (float(value) for value in np.exp(logs))
    error = float(np.max(np.abs(model(logs) / admittance - 1)))
    if not np.isfinite(error) or error > 0.05:
        raise MeasureError(f"the filter fit misses the admittance by {error:.1%} somewhere")
    return r, c1, c2


def shunt_capacitance(frequencies, admittance, r, c1, low, high):
    """Capacitance at vctrl beside a known R-C1 branch, averaged over low to high (Hz), and its spread there."""
    frequencies, admittance = np.asarray(frequencies, float), np.asarray(admittance, complex)
    inside = (frequencies >= low) & (frequencies <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two frequencies between {low:.3g} and {high:.3g} Hz")
    omega = 2 * math.pi * frequencies[inside]
    rest = admittance[inside] - 1 / (r + 1 / (1j * omega * c1))
    values = rest.imag / omega
    if np.any(values <= 0):
        raise MeasureError("the load on vctrl beside the filter's branch is not capacitive")
    return float(np.mean(values)), float(np.ptp(values))


def line_pole(frequencies, transfer):
    """Pole (Hz) of a first-order lag fitted to a transfer that is 1 at low frequency. A transfer that stays
    within 1% of 1 over the whole range gives infinity."""
    frequencies, transfer = np.asarray(frequencies, float), np.asarray(transfer, complex)
    if len(frequencies) < 2 or len(frequencies) != len(transfer) or not np.all(np.isfinite(transfer)):
        raise MeasureError("the line transfer needs two or more finite points")
    if abs(abs(transfer[0]) - 1) > 0.05:
        raise MeasureError(f"the line transfer is {abs(transfer[0]):.3f} at {frequencies[0]:.3g} Hz, not 1")
    if np.all(np.abs(transfer - 1) < 0.01):
        return math.inf
    below = np.nonzero(np.abs(transfer) < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        # above the pole a first-order lag's phase is -atan(f/pole)
        index = int(np.argmax(np.abs(np.angle(transfer))))
        phase = -np.angle(transfer[index])
        if phase <= 0:
            raise MeasureError("the line transfer leads, which a lag cannot do")
        return float(frequencies[index] / math.tan(phase))
    index = below[0]
    return float(np.interp(1 / math.sqrt(2), [abs(transfer[index]), abs(transfer[index - 1])],
                           [frequencies[index], frequencies[index - 1]]))


def edge_delay(causes, effects):
    """Mean delay from each cause edge to the first effect edge after it, for causes that have one."""
    causes, effects = np.asarray(causes, float), np.asarray(effects, float)
    delays = []
    for cause in causes:
        later = effects[effects > cause]
        if len(later):
            delays.append(later[0] - cause)
    if not delays:
        raise MeasureError("no effect edge follows a cause edge")
    period = np.median(np.diff(causes)) if len(causes) > 1 else math.inf
    if np.max(delays) > period / 2:
        raise MeasureError(f"an effect edge comes {np.max(delays) * 1e9:.3g} ns after its cause, over half a period")
    return float(np.mean(delays))


def trailing_delay(causes, effects):
    """Mean delay of each effect edge from the last cause edge before it, for effects that have one: a divider's
    output edges from the input edges that made them, where not every input edge makes one."""
    causes, effects = np.asarray(causes, float), np.asarray(effects, float)
    if len(causes) < 2:
        raise MeasureError("a trailing delay needs two or more cause edges")
    delays = [effect - causes[causes < effect][-1] for effect in effects if np.any(causes < effect)]
    if not delays:
        raise MeasureError("no effect edge follows a cause edge")
    period = float(np.median(np.diff(causes)))
    if np.max(delays) > period / 2:
        raise MeasureError(f"an effect edge comes {np.max(delays) * 1e9:.3g} ns after its cause, over half a period")
    return float(np.mean(delays))


def settling(time, value, fraction, final_from):
    """Time after which value stays within fraction of its final value (its mean from final_from to the end)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value) or len(time) < 3:
        raise MeasureError("settling needs a waveform of three or more points")
    if not time[0] < final_from < time[-1]:
        raise MeasureError(f"the final window from {final_from:.3g} s lies outside the waveform")
    final = float(np.mean(value[time >= final_from]))
    if final == 0:
        raise MeasureError("the final value is zero, so a fraction of it is no band")
    outside = np.nonzero(np.abs(value - final) > fraction * abs(final))[0]
    if len(outside) == 0:
        return float(time[0]), final
    if outside[-1] >= len(time) - 1 or time[outside[-1] + 1] >= final_from:
        raise MeasureError(f"the waveform has not settled within {fraction:.1%} before {final_from:.3g} s")
    return float(time[outside[-1] + 1]), final


def bias_points(time, value, final, settled, count):
    """count points of a settling waveform as a share of its final value, from time 0 to settled, for a pwl."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if count < 3 or not time[0] <= 0 < settled <= time[-1]:
        raise MeasureError("the bias points need three or more points and a settling time inside the run")
    times = np.linspace(0, settled, count - 1)
    times = np.append(times, settled * 1.2 if settled * 1.2 <= time[-1] else time[-1])
    shares = np.interp(times, time, value) / final
    shares[-1] = 1.0
    return times, np.clip(shares, 0, None)


def lock_time(time, lock, level):
    """Time of the last rising crossing of level by the lock flag, which must then stay high to the end."""
    time, lock = np.asarray(time, float), np.asarray(lock, float)
    if len(time) != len(lock) or len(time) < 2:
        raise MeasureError("the lock flag needs a waveform")
    rises = crossings(time, lock, level, "rise")
    if len(rises) == 0 or lock[-1] <= level:
        raise MeasureError("lock is not set at the end of the run")
    return float(rises[-1])


def first_lock(time, lock, level):
    """Time of the first rising crossing of level by the lock flag, or None where it never rises."""
    rises = crossings(np.asarray(time, float), np.asarray(lock, float), level, "rise")
    return float(rises[0]) if len(rises) else None


def relock_times(time, lock, step, level):
    """After a step of the oscillator (the step input departing from its first value by over half its final
    change): the step's time, the first fall of the lock flag after it, and the last rise after that, with lock
    high at the end. A step that never comes, lock held through it, or lock not set again raises."""
    time, lock, step = (np.asarray(values, float) for values in (time, lock, step))
    if not len(time) == len(lock) == len(step) or len(time) < 2:
        raise MeasureError("the relock reading needs waveforms of one length")
    change = abs(step[-1] - step[0])
    departed = np.nonzero(np.abs(step - step[0]) > change / 2)[0] if change > 0 else []
    if len(departed) == 0:
        raise MeasureError("the oscillator never stepped")
    stepped = float(time[departed[0]])
    falls = [value for value in crossings(time, lock, level, "fall") if value > stepped]
    if not falls:
        raise MeasureError("lock held through the step, so no recalibration ran")
    rises = [value for value in crossings(time, lock, level, "rise") if value > falls[0]]
    if not rises or lock[-1] <= level:
        raise MeasureError("lock was not set again after it was lost")
    return stepped, float(falls[0]), float(rises[-1])


def share(vctrl, square, cube, centre=0.6, low=0.42, high=0.78, reach=0.15):
    """A varactor segment's capacitance against its control voltage, as the model's oscillator has it: a cubic in
    vctrl - centre over low to high, continued beyond with its end slope and saturating over reach (V)."""
    vctrl = np.asarray(vctrl, float)

    def cubic(x):
        return -(x + square * x * x + cube * x * x * x)

    def slope(x):
        return -(1 + 2 * square * x + 3 * cube * x * x)

    inside = cubic(np.clip(vctrl, low, high) - centre)
    above = slope(high - centre) * reach * np.tanh((vctrl - high) / reach)
    below = slope(low - centre) * reach * np.tanh((vctrl - low) / reach)
    return inside + np.where(vctrl > high, above, 0) + np.where(vctrl < low, below, 0)


@dataclass(frozen=True)
class Tuning:
    """The model oscillator's tuning: tank capacitance relative to the one that gives f_norm, from the band (a
    line with measured corrections near band_centre), the tracking segment on vctrl and seven switched segments
    on their lines (taps as fractions of the supply, or vctrl in fallback)."""

    f_norm: float
    band_centre: int
    cap_centre: float
    cap_band: float
    corrections: tuple
    cap_track: float
    cap_segment: float
    square: float
    segment_square: float
    tap_low: float
    tap_high: float
    vdd: float

    def capacitance(self, band, count, vctrl, fallback=False):
        offset = band - self.band_centre
        cap = self.cap_centre - self.cap_band * offset
        if -3 <= offset <= 3:
            cap += self.corrections[offset + 3]
        switched = share(vctrl, self.segment_square, 0.0) * 7 if fallback else \
            count * share(self.tap_high * self.vdd, self.segment_square, 0.0) \
            + (7 - count) * share(self.tap_low * self.vdd, self.segment_square, 0.0)
        return cap + self.cap_track * share(vctrl, self.square, 0.0) + self.cap_segment * switched

    def frequency(self, band, count, vctrl, fallback=False):
        return self.f_norm / np.sqrt(self.capacitance(band, count, vctrl, fallback))

    def gain(self, band, count, vctrl, fallback=False, step=1e-3):
        """df/dvctrl (Hz/V) at vctrl."""
        return (self.frequency(band, count, vctrl + step, fallback)
                - self.frequency(band, count, vctrl - step, fallback)) / (2 * step)

    def parameters(self):
        """The oscillator's parameters of pll_model."""
        names = ("cap_m3", "cap_m2", "cap_m1", "cap_0", "cap_p1", "cap_p2", "cap_p3")
        values = dict(zip(names, self.corrections))
        values.update(f_norm=self.f_norm, band_centre=self.band_centre, cap_centre=self.cap_centre,
                      cap_band=self.cap_band, cap_track=self.cap_track, cap_segment=self.cap_segment,
                      shape_square=self.square, segment_square=self.segment_square, tap_low=self.tap_low,
                      tap_high=self.tap_high)
        return values


SQUARES = np.linspace(-2.5, 2.5, 201)
SEGMENTED_WEIGHT = 5.0


def tuning_fit(points, band_centre, vdd, tap_low, tap_high, f_norm=6e9, tolerance=1.5e6, fallback_tolerance=6e6):
    """The model's tuning from measured points (band, segment count, vctrl, fallback, frequency in Hz).

    The points at band_centre, in segmented and fallback mode and at two segment counts or more, fix the
    segments and the varactor's shape; the other bands' points (one each) fix their own capacitance. The fit must
    come within tolerance (Hz) of every segmented point and fallback_tolerance of every fallback point."""
    rows = [tuple(point) for point in points]
    if any(len(row) != 5 for row in rows):
        raise MeasureError("a tuning point is not (band, count, vctrl, fallback, frequency)")
    if not all(np.isfinite(row[4]) and row[4] > 0 for row in rows):
        raise MeasureError("a tuning point's frequency is not a positive number")
    centre = [row for row in rows if row[0] == band_centre]
    if len({row[1] for row in centre if not row[3]}) < 2 or len({row[2] for row in centre if not row[3]}) < 3:
        raise MeasureError(f"band {band_centre} needs segmented points at three or more control voltages and two "
                           "or more counts")
    capacitance = np.array([(f_norm / row[4]) ** 2 for row in centre])
    controls = np.array([row[2] for row in centre])
    counts = np.array([row[1] for row in centre], float)
    fallback = np.array([bool(row[3]) for row in centre])
    low, high = tap_low * vdd, tap_high * vdd

    # The tracking and the switched segments each get a quadratic shape, since they differ in size and drive; for
    # each pair of shapes the three capacitances follow by least squares over every point of the band. The
    # segmented points weigh most, because the loop runs segmented.
    weights = np.where(fallback, 1.0, np.where(counts == counts[~fallback][0], SEGMENTED_WEIGHT, 1.0))
    best = None
    window = np.linspace(-0.18, 0.18, 7)
    for square in SQUARES:
        if np.any(1 + 2 * square * window <= 0):
            continue
        tracking = share(controls, square, 0.0)
        # with no fallback points the switched segments take the tracking segment's shape
        shapes = SQUARES if np.any(fallback) else np.array([square])
        switched = share(controls[None, :], shapes[:, None], 0.0)
        lines = np.where(fallback[None, :], 7 * switched,
                         counts[None, :] * share(high, shapes[:, None], 0.0)
                         + (7 - counts[None, :]) * share(low, shapes[:, None], 0.0))
        design = np.stack([np.ones_like(lines), np.broadcast_to(tracking, lines.shape), lines], axis=2)
        weighted = design * weights[None, :, None]
        normal = np.einsum("cni,cnj->cij", weighted, weighted)
        usable = (np.abs(np.linalg.det(normal)) > 1e-300) & np.all(1 + 2 * shapes[:, None] * window[None, :] > 0, axis=1)
        if not np.any(usable):
            continue
        solutions = np.zeros((len(shapes), 3))
        solutions[usable] = np.linalg.solve(
            normal[usable], np.einsum("cni,n->ci", weighted[usable], capacitance * weights)[:, :, None])[:, :, 0]
        misfit = (np.einsum("cni,ci->cn", design, solutions) - capacitance) * weights
        errors = np.where(usable, np.sum(misfit ** 2, axis=1), np.inf)
        index = int(np.argmin(errors))
        if np.isfinite(errors[index]) and (best is None or errors[index] < best[0]):
            best = (errors[index], square, shapes[index], solutions[index])
    if best is None:
        raise MeasureError("the tuning points do not fix the segments and the varactor's shape")
    _, square, segment_square, (cap_centre, cap_track, cap_segment) = best
    if cap_track <= 0 or cap_segment <= 0:
        raise MeasureError(f"the tuning fit gives segment capacitances {cap_track:.3g} and {cap_segment:.3g}: the "
                           "frequency does not rise with vctrl and the segment count")

    # every band's own capacitance, then a line through them and the corrections to it
    partial = Tuning(f_norm, band_centre, cap_centre, 0.0, (0.0,) * 7, cap_track, cap_segment, square,
                     segment_square, tap_low, tap_high, vdd)
    bands = {}
    for band, count, vctrl, mode, frequency in rows:
        if band != band_centre:
            if not -3 <= band - band_centre <= 3:
                raise MeasureError(f"band {band} lies more than three from band {band_centre}")
            own = (f_norm / frequency) ** 2 - (partial.capacitance(band_centre, count, vctrl, mode) - cap_centre)
            bands.setdefault(band, []).append(own)
    bands[band_centre] = [cap_centre]
    offsets = np.array(sorted(bands)) - band_centre
    values = np.array([np.mean(bands[band]) for band in sorted(bands)])
    if len(offsets) < 2:
        raise MeasureError("the band table needs a second band")
    cap_band = -float(np.polyfit(offsets, values, 1)[0])
    if cap_band <= 0:
        raise MeasureError(f"the frequency does not rise with the band code ({cap_band:.3g} a band)")
    corrections = [0.0] * 7
    for offset, value in zip(offsets, values):
        corrections[offset + 3] = float(value - (cap_centre - cap_band * offset))
    tuning = Tuning(f_norm, band_centre, float(cap_centre), cap_band, tuple(corrections), float(cap_track),
                    float(cap_segment), float(square), float(segment_square), tap_low, tap_high, vdd)

    for band, count, vctrl, mode, frequency in rows:
        miss = abs(tuning.frequency(band, count, vctrl, mode) - frequency)
        if miss > (fallback_tolerance if mode else tolerance):
            raise MeasureError(f"the tuning fit misses band {band}, {count} segments, {vctrl} V"
                               f"{' fallback' if mode else ''} by {miss / 1e6:.2f} MHz")
    return tuning


def code_tuning(points, band, count, vdd, tap_low, tap_high, f_norm=6e9, tolerance=1.5e6):
    """The model's tuning at one band and segment count, from segmented points (band, count, vctrl, fallback,
    frequency in Hz) there at three control voltages or more: the tank's capacitance and the tracking segment's
    size and shape. The band table and the switched segments are left at zero, so the tuning holds at these
    codes alone. The fit must come within tolerance (Hz) of every point."""
    rows = [tuple(point) for point in points]
    if any(len(row) != 5 for row in rows):
        raise MeasureError("a tuning point is not (band, count, vctrl, fallback, frequency)")
    if any(row[0] != band or row[1] != count or row[3] for row in rows):
        raise MeasureError(f"a tuning point lies off band {band} with {count} segments, segmented")
    if not all(np.isfinite(row[4]) and row[4] > 0 for row in rows):
        raise MeasureError("a tuning point's frequency is not a positive number")
    controls = np.array([row[2] for row in rows], float)
    if len(set(controls.tolist())) < 3:
        raise MeasureError(f"band {band} needs points at three or more control voltages")
    capacitance = np.array([(f_norm / row[4]) ** 2 for row in rows])
    window = np.linspace(-0.18, 0.18, 7)
    best = None
    for square in SQUARES:
        if np.any(1 + 2 * square * window <= 0):
            continue
        design = np.column_stack([np.ones_like(controls), share(controls, square, 0.0)])
        solution, *_ = np.linalg.lstsq(design, capacitance, rcond=None)
        error = float(np.sum((design @ solution - capacitance) ** 2))
        if best is None or error < best[0]:
            best = (error, square, solution)
    _, square, (cap_centre, cap_track) = best
    if cap_track <= 0:
        raise MeasureError(f"the tuning fit gives a tracking capacitance of {cap_track:.3g}: the frequency does not "
                           "rise with vctrl")
    tuning = Tuning(f_norm, band, float(cap_centre), 0.0, (0.0,) * 7, float(cap_track), 0.0, float(square),
                    float(square), tap_low, tap_high, vdd)
    for _, _, vctrl, _, frequency in rows:
        miss = abs(tuning.frequency(band, count, vctrl) - frequency)
        if miss > tolerance:
            raise MeasureError(f"the tuning fit misses band {band}, {count} segments, {vctrl} V by {miss / 1e6:.2f} MHz")
    return tuning


def pump_charge(offsets, charges, up_current, down_current):
    """The pump's charge per cycle against the offset (feedback minus reference), from runs with the feedback edge
    early, at a centre offset and late: the gains of the up and down pulses' extra width over the measured DC
    currents, and the offset at which the charge balances.

    Past the overlap only one switch is on, so a later feedback edge adds up charge and an earlier one down charge,
    each at its own rate; a rate that is not positive means the detector or pump is wired the wrong way round. A
    balance outside the runs raises BalanceOutside with its estimate, so that the runs can be centred on it.
    """
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if len(offsets) != 3 or len(charges) != 3:
        raise MeasureError("the pump's charge needs an early, a centre and a late offset, each with its charge")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("an offset or charge is not finite")
    early, centre, late = offsets
    if not early < centre < late:
        raise MeasureError("the offsets must be early, centre and late, in that order")
    if not (up_current > 0 and down_current > 0):
        raise MeasureError("the pump's currents must be positive")
    down_rate = (charges[1] - charges[0]) / (centre - early)
    up_rate = (charges[2] - charges[1]) / (late - centre)
    if down_rate <= 0 or up_rate <= 0:
        raise MeasureError(f"the charge does not rise with the offset ({down_rate * 1e3:.3g} and {up_rate * 1e3:.3g} "
                           "fC a ps): wrong sign")
    balance = centre - charges[1] / (down_rate if charges[1] > 0 else up_rate)
    if not early <= balance <= late:
        raise BalanceOutside(f"the charge balances at {balance * 1e12:.3g} ps, outside the offsets run "
                             f"({early * 1e12:.3g} to {late * 1e12:.3g} ps)", float(balance))
    return up_rate / up_current, down_rate / down_current, float(balance)


def gain_curve(controls, frequencies, vctrl):
    """Oscillator gain (Hz/V) at vctrl from the derivative of a quadratic through the measured points (a line
    through two). It must be positive at every vctrl asked."""
    controls, frequencies = np.asarray(controls, float), np.asarray(frequencies, float)
    if len(controls) < 2 or len(controls) != len(frequencies) or len(set(controls.tolist())) < len(controls):
        raise MeasureError("a gain curve needs two or more distinct control voltages, each with its frequency")
    if not np.all(np.isfinite(frequencies)):
        raise MeasureError("a frequency is not finite")
    centre = float(np.mean(controls))
    slope = np.polyder(np.polyfit(controls - centre, frequencies, min(2, len(controls) - 1)))
    gains = np.polyval(slope, np.asarray(vctrl, float) - centre)
    if np.any(gains <= 0):
        raise MeasureError("the frequency falls with vctrl somewhere in the window")
    return gains


def trip(sweep, output, level, edge):
    """The swept input at which an output crosses level once, going up (rise) or down (fall)."""
    found = crossings(sweep, output, level, edge)
    if len(found) != 1:
        raise MeasureError(f"the output crosses {level} V going {edge} {len(found)} times over the sweep, not once")
    return float(found[0])
