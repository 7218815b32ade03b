#!/usr/bin/env python3
"""Bench figures from the files that each deck writes with wrdata; usage: measure.py BENCH."""
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# reading wrdata files

def read_real(path, nvec):
    """Columns of a real wrdata file: the scale, then one column for each vector."""
    data = _read(path, 2 * nvec)
    scale = data[:, 0]
    for k in range(1, nvec):
        if not np.allclose(data[:, 2 * k], scale, rtol=0, atol=0):
            raise MeasureError(f'{path}: scale columns differ')
    return scale, [data[:, 2 * k + 1] for k in range(nvec)]


def read_complex(path, nvec):
    """Columns of a complex wrdata file: the frequency, then re and im for each vector."""
    data = _read(path, 3 * nvec)
    freq = data[:, 0]
    return freq, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(nvec)]


# VOUT may sit up to 1 mV above VIN. A uic start has both within microvolts of 0 V for its first
# nanoseconds, while a false state of the xhigh_po strings sits volts above.
ABOVE_VIN = 1e-3


def read_output(path, extra=0):
    """Time, VOUT and any further vectors of a transient that wrote v(vout) and v(vin) first.

    A run whose VOUT leaves the range from -0.1 V to VIN anywhere is in a false or broken state."""
    t, columns = read_real(path, 2 + extra)
    vout, vin = columns[0], columns[1]
    outside = (vout < -0.1) | (vout > vin + ABOVE_VIN)
    if outside.any():
        k = int(np.argmax(outside))
        raise MeasureError(f'{path}: VOUT {vout[k]:.3f} V against VIN {vin[k]:.3f} V at {1e6 * t[k]:.2f} us, '
                           'outside -0.1 V to VIN')
    return t, vout, columns[2:]


def _read(path, ncol):
    if not os.path.isfile(path):
        raise MeasureError(f'{path}: missing')
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise MeasureError(f'{path}: unreadable ({err})') from None
    if data.shape[0] < 3 or data.shape[1] != ncol:
        raise MeasureError(f'{path}: expected {ncol} columns and 3 or more rows, got {data.shape}')
    if not np.all(np.isfinite(data)):
        raise MeasureError(f'{path}: not finite')
    return data


def read_printed(path):
    """name = value lines, as ngspice's print writes them."""
    if not os.path.isfile(path):
        raise MeasureError(f'{path}: missing')
    values = {}
    for line in open(path):
        if not line.strip():
            continue
        key, sep, value = line.partition('=')
        if not sep:
            raise MeasureError(f'{path}: unreadable line {line.strip()!r}')
        try:
            values[key.strip()] = float(value)
        except ValueError:
            raise MeasureError(f'{path}: unreadable value in {line.strip()!r}') from None
    return values


# regulation checks

REGULATION_BAND = 0.03


def check_operating_point(path, nominal):
    """Fails unless the operating point that an AC or noise analysis starts from regulates within 3%
    and has VOUT between -0.1 V and VIN."""
    values = read_printed(path)
    for name in ('v(vout)', 'v(vin)'):
        if name not in values or not math.isfinite(values[name]):
            raise MeasureError(f'{path}: no {name}')
    vout, vin = values['v(vout)'], values['v(vin)']
    if not -0.1 <= vout <= vin + ABOVE_VIN:
        raise MeasureError(f'{path}: operating point with VOUT {vout:.3f} V against VIN {vin:.3f} V')
    if error_pct(vout, nominal) > 100 * REGULATION_BAND:
        raise MeasureError(f'{path}: operating point at {vout:.3f} V, not regulating')


def check_regulated(t, v, start, stop, nominal):
    """Fails unless v stays within 3% of nominal over [start, stop]."""
    worst = float(np.max(np.abs(window(t, v, start, stop) / nominal - 1)))
    if worst > REGULATION_BAND:
        raise MeasureError(f'not regulating between {1e6 * start:g} and {1e6 * stop:g} us '
                           f'({100 * worst:.1f}% from {nominal:g} V)')


# waveform figures

def window(t, v, start, stop):
    mask = (t >= start) & (t <= stop)
    if mask.sum() < 2:
        raise MeasureError(f'no samples between {start:g} and {stop:g} s')
    return v[mask]


def settled_value(t, v, start, stop, tolerance):
    """Mean of v over [start, stop]; fails when v still moves more than tolerance there."""
    part = window(t, v, start, stop)
    if part.max() - part.min() > tolerance:
        raise MeasureError(f'not settled between {start:g} and {stop:g} s '
                           f'({1e3 * (part.max() - part.min()):.2f} mV of movement)')
    return float(part.mean())


def error_pct(value, nominal):
    return abs(value / nominal - 1) * 100


def deviation(t, v, base_start, edge, stop):
    """Largest distance of v from its settled value before the edge, over [edge, stop]."""
    base = settled_value(t, v, base_start, edge, 2e-3)
    return float(np.max(np.abs(window(t, v, edge, stop) - base)))


def time_after_last(tt, outside, start):
    """Time from start to the sample after the last one flagged in outside (0 if none is); the last
    sample must be clear."""
    if not outside.any():
        return 0.0
    return float(tt[np.nonzero(outside)[0][-1] + 1] - start)


def settle_time(t, v, edge, target, band, stop=None):
    """Time from the edge until v stays within band (relative) of target up to stop (default: the
    end of the run); fails if it is not there at stop."""
    stop = t[-1] if stop is None else stop
    span = (t >= edge) & (t <= stop)
    if span.sum() < 2:
        raise MeasureError(f'no samples between {edge:g} and {stop:g} s')
    tt, vv = t[span], v[span]
    outside = np.abs(vv / target - 1) > band
    if outside[-1]:
        raise MeasureError(f'not within {100 * band:g}% of {target:g} V at {1e6 * stop:g} us '
                           f'(at {vv[-1]:.4f} V)')
    return time_after_last(tt, outside, edge)


def rise_time(t, x, start, final, fraction):
    """Time from start after which x stays at or above fraction of final (both positive)."""
    after = t >= start
    tt, xx = t[after], x[after]
    below = xx < fraction * final
    if below.size == 0 or below[-1]:
        raise MeasureError(f'below {100 * fraction:g}% of its final value at the end')
    return time_after_last(tt, below, start)


def kick_ratio(t, v, kick, stop):
    """Largest later peak of the opposite sign over the first peak of the response to a short load
    kick at time kick.

    The first peak is that of the first lobe (a run of one sign) that reaches a quarter of the
    largest excursion, so a response that grows gives a ratio above 1. An output that still moves
    by more than 0.1 mV before the kick is ringing on its own, and its ratio is 1."""
    try:
        base = settled_value(t, v, kick - 1e-6, kick, 1e-4)
    except MeasureError:
        return 1.0
    e = window(t, v, kick, stop) - base
    largest = float(np.max(np.abs(e)))
    if largest < 1e-6:
        raise MeasureError('kick gave no response')
    sign = np.sign(e)
    lobes = np.split(e, np.nonzero(sign[1:] != sign[:-1])[0] + 1)
    peaks = [float(lobe[np.argmax(np.abs(lobe))]) for lobe in lobes]
    first = next(k for k, p in enumerate(peaks) if abs(p) >= 0.25 * largest)
    p1 = peaks[first]
    later = [-math.copysign(1, p1) * p for p in peaks[first + 1:]]
    return max([0.0] + later) / abs(p1)


# loop figures

def loop_gain(vx, vy, iy):
    """Return ratio from a voltage injection (vx forward side, vy return side) and a unit current
    injection into the forward side (iy: current into the return side), by Middlebrook's formula."""
    tv = -vy / vx
    ti = iy / (1 - iy)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(freq, loop):
    """Phase margin (deg), the smallest over all unity crossings, gain margin (dB) and the first
    crossover frequency, interpolated in log frequency.

    The gain margin is the attenuation where the phase first reaches -180 degrees above the first
    crossing; where it never does, it is the least attenuation found above the first crossing.
    The sign is read one decade of gain below the first crossing (20 dB, or at the lowest frequency
    for a loop with less gain), where a negative-feedback return ratio behaves as an integrator and
    lags by 0 to 180 degrees. A loop of the wrong sign leads there, and its numbers would read as a
    margin of 180 degrees more, so it fails. The DC phase is not used, because the load-following
    tail gives the loop broken at fb a slow open-loop pole in the right half plane, which starts it
    at -180 degrees. Closed-loop stability is judged by the kick rows."""
    mag = 20 * np.log10(np.abs(loop))
    if mag[0] <= 0:
        raise MeasureError('loop gain below 1 at the lowest frequency')
    cross = np.nonzero((mag[:-1] > 0) != (mag[1:] > 0))[0]
    if cross.size == 0:
        raise MeasureError('loop gain never crosses 1')
    band = np.nonzero(mag[:cross[0] + 1] >= 20)[0]
    k = band[-1] if band.size else 0
    lag = math.degrees(np.angle(loop[k]))
    if not -180 < lag < 0:
        raise MeasureError(f'loop of the wrong sign: phase {lag:.1f} deg at {freq[k]:g} Hz')
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase += 360 * round((lag - phase[k]) / 360)
    pms = []
    for k in cross:
        frac = mag[k] / (mag[k] - mag[k + 1])
        pms.append(180 + phase[k] + frac * (phase[k + 1] - phase[k]))
    k = cross[0]
    frac = mag[k] / (mag[k] - mag[k + 1])
    fc = 10 ** (math.log10(freq[k]) + frac * (math.log10(freq[k + 1]) - math.log10(freq[k])))
    above = np.arange(cross[0] + 1, len(freq))
    hit = above[phase[above] <= -180]
    if hit.size:
        k = hit[0]
        frac = (-180 - phase[k - 1]) / (phase[k] - phase[k - 1])
        gm = -(mag[k - 1] + frac * (mag[k] - mag[k - 1]))
    else:
        gm = -float(mag[above].max())
    return float(min(pms)), float(gm), float(fc)


# ring after a kick

RING_ORDER = 8
RING_SHARE = 0.1
RING_MISFIT = 0.02


def _poles(y, step, order):
    """Poles (1/s) of the modes in evenly sampled y, by the matrix pencil method."""
    depth = len(y) // 3
    hankel = np.lib.stride_tricks.sliding_window_view(y, depth + 1)
    _, s, vh = np.linalg.svd(hankel, full_matrices=False)
    keep = max(1, min(order, int(np.sum(s > 1e-4 * s[0]))))
    basis = vh[:keep].T
    z = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:])
    # a negative real root is an alias at the sampling limit, not a mode
    z = z[(np.abs(z) > 0) & ~((z.real < 0) & (z.imag == 0))]
    return np.log(z.astype(complex)) / step


def _mode_columns(tau, poles):
    columns = []
    for p in poles:
        if p.imag < 0:
            continue
        e = np.exp(p.real * tau)
        columns += [e * np.cos(p.imag * tau), e * np.sin(p.imag * tau)] if p.imag > 0 else [e]
    return columns


def _ring_misfit(tau, y, pair, others):
    """Sum of squared residuals of the least-squares fit of a damped sinusoid with the pole pair,
    on a trend of a constant and the other modes, and the sinusoid's part of that fit."""
    basis = np.column_stack(_mode_columns(tau, [pair]) + [np.ones_like(tau)] + _mode_columns(tau, others))
    c, *_ = np.linalg.lstsq(basis, y, rcond=None)
    r = y - basis @ c
    return float(r @ r), basis[:, :2] @ c[:2]


def ring_damping(t, v, start, stop, step=2e-9):
    """Damping ratio and frequency (Hz) of the least damped ring of v over [start, stop].

    The modes come from a matrix pencil of v sampled every step. Each pole pair between one cycle
    in the window and a quarter of the sampling rate whose sinusoid reaches a tenth of the largest
    excursion is a ring. The least damped ring is then fitted by least squares as a damped sinusoid
    on a trend made of the other modes. A response with no ring, or a fit that misses by more than
    2% of the excursion (rms), fails."""
    tau = np.arange(0, stop - start, step)
    if tau.size < 50 or t[0] > start or t[-1] < stop:
        raise MeasureError(f'no samples between {start:g} and {stop:g} s')
    y = np.interp(start + tau, t, v)
    if not np.all(np.isfinite(y)):
        raise MeasureError('ring fit: samples not finite')
    y = y - y[-1]
    excursion = float(np.max(np.abs(y)))
    if excursion == 0:
        raise MeasureError('ring fit: no response')
    y = y / excursion

    poles = _poles(y, step, RING_ORDER)
    rings = []
    for k, p in enumerate(poles):
        if not 1 / (stop - start) <= p.imag / (2 * math.pi) <= 1 / (4 * step):
            continue
        others = [q for j, q in enumerate(poles) if j != k and q != p.conjugate()]
        if np.max(np.abs(_ring_misfit(tau, y, p, others)[1])) >= RING_SHARE:
            rings.append((-p.real / abs(p), abs(p), others))
    if not rings:
        raise MeasureError('no ring to fit')
    zeta, wn, others = min(rings, key=lambda ring: ring[0])

    def misfit(zeta, wn):
        return _ring_misfit(tau, y, complex(-zeta * wn, wn * math.sqrt(1 - zeta ** 2)), others)[0]

    # refine the ring's pole pair on a shrinking grid, the other modes held
    span = 0.1
    for _ in range(16):
        grid = [(z, w) for z in zeta + span * np.linspace(-1, 1, 5) if -1 < z < 1
                for w in wn * (1 + span * np.linspace(-1, 1, 5))]
        zeta, wn = min(grid, key=lambda g: misfit(*g))
        span /= 2
    rms = math.sqrt(misfit(zeta, wn) / tau.size)
    if rms > RING_MISFIT:
        raise MeasureError(f'poor fit of the ring ({100 * rms:.1f}% of the excursion rms)')
    return float(zeta), float(wn * math.sqrt(1 - zeta ** 2) / (2 * math.pi))


def at_frequency(freq, values, f):
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f'{f:g} Hz is outside the sweep')
    return complex(np.interp(math.log10(f), np.log10(freq), values.real),
                   np.interp(math.log10(f), np.log10(freq), values.imag))


def rms_noise(freq, density, f_low, f_high):
    """Integrated rms of a noise density (V/sqrt(Hz)) from f_low to f_high."""
    if freq[0] > f_low or freq[-1] < f_high:
        raise MeasureError('noise sweep does not span the band')
    mask = (freq >= f_low) & (freq <= f_high)
    return float(math.sqrt(np.trapezoid(density[mask] ** 2, freq[mask])))


# benches

RANGES = (('lo', 0, 1.8), ('hi', 1, 2.8))
LOADS = (('light', '50u'), ('full', '2m'))


def bench_function(folder):
    """Load edges start at 60 and 100 us in the 1.8 V range and at 200 and 240 us in the 2.8 V range;
    the settled output of each range is read at 0.05 mA ahead of its first step."""
    t, v, _ = read_output(f'{folder}/function.txt', 2)
    checks = ((55e-6, 1.8), (95e-6, 1.8), (135e-6, 1.8), (195e-6, 2.8), (235e-6, 2.8), (285e-6, 2.8))
    errors = []
    for at, nominal in checks:
        check_regulated(t, v, at - 4e-6, at, nominal)
        errors.append(error_pct(settled_value(t, v, at - 4e-6, at, 5e-3), nominal))
    out = {'err_max_pct': max(errors),
           'vout_lo_v': settled_value(t, v, 51e-6, 55e-6, 5e-3),
           'vout_hi_v': settled_value(t, v, 191e-6, 195e-6, 5e-3)}
    for name, edge, stop in (('lo_up', 60e-6, 100e-6), ('lo_down', 100e-6, 140e-6),
                             ('hi_up', 200e-6, 240e-6), ('hi_down', 240e-6, t[-1])):
        out[f'dev_{name}_mv'] = 1e3 * deviation(t, v, edge - 4e-6, edge, stop)
    return out


def bench_dc(folder):
    """Worst error over the load ramp of the deck: 0.05 mA until 20 us, then up to 2 mA at 220 us."""
    out = {}
    for name, _, nominal in RANGES:
        t, v, _ = read_output(f'{folder}/dc_{name}.txt')
        if t[-1] < 219e-6:
            raise MeasureError(f'dc_{name}: the ramp ends at {1e6 * t[-1]:.1f} us, short of 2 mA')
        check_regulated(t, v, 15e-6, 20e-6, nominal)
        out[f'err_{name}_pct'] = max(error_pct(x, nominal) for x in window(t, v, 20e-6, t[-1]))
    return out


def final_error(path, nominal):
    """Error of the settled output over the last 2 us of a run that regulates there."""
    t, v, _ = read_output(path)
    check_regulated(t, v, t[-1] - 2e-6, t[-1], nominal)
    return error_pct(settled_value(t, v, t[-1] - 2e-6, t[-1], 1e-3), nominal)


def bench_yield(folder):
    return {'err_hi_pct': final_error(f'{folder}/yield.txt', 2.8)}


def bench_yield_lo(folder):
    return {'err_lo_pct': final_error(f'{folder}/yield_lo.txt', 1.8)}


def bench_load_step(folder):
    out = {}
    for name, _, nominal in RANGES:
        t, v, _ = read_output(f'{folder}/load_step_{name}.txt')
        check_regulated(t, v, 15e-6, 20e-6, nominal)
        check_regulated(t, v, 75e-6, 80e-6, nominal)
        out[f'dev_{name}_up_mv'] = 1e3 * deviation(t, v, 15e-6, 20e-6, 80e-6)
        out[f'dev_{name}_down_mv'] = 1e3 * deviation(t, v, 75e-6, 80e-6, t[-1])
    return out


def load_edges(folder, bench, up, down):
    """Extremes after the load's up and down edges, and the time from each edge's start to stay within
    1% of the target, for both ranges. Each edge's window ends at the next edge or the end of the run.

    A settling time that can't be had is left out and noted, so that the extremes of the run still
    count. With mismatch the static error alone can exceed 1%."""
    out = {}
    for name, _, nominal in RANGES:
        t, v, _ = read_output(f'{folder}/{bench}_{name}.txt')
        for step, edge, stop in (('up', up, down), ('down', down, t[-1])):
            check_regulated(t, v, edge - 5e-6, edge, nominal)
            part = window(t, v, edge, stop)
            out[f'min_{name}_{step}_v'] = float(part.min())
            out[f'max_{name}_{step}_v'] = float(part.max())
            try:
                out[f'settle_{name}_{step}_us'] = 1e6 * settle_time(t, v, edge, nominal, 0.01, stop)
            except MeasureError as err:
                print(f'{name} {step}: {err}')
    return out


def bench_fast_step(folder):
    """Load up at 20 us and down at 60 us, 1 us edges."""
    return load_edges(folder, 'fast_step', 20e-6, 60e-6)


def bench_fast_edge(folder):
    """Load up at 5 us and down at 15 us, 100 ns edges."""
    return load_edges(folder, 'fast_edge', 5e-6, 15e-6)


def bench_supply_edge(folder):
    """VIN edges of 50 ns at 10, 15, 20 and 25 us: the largest excursion of VOUT either way from its
    level ahead of the first edge, in mV, for both ranges."""
    out = {}
    for name, _, nominal in RANGES:
        t, v, _ = read_output(f'{folder}/supply_edge_{name}.txt')
        check_regulated(t, v, 5e-6, 10e-6, nominal)
        level = settled_value(t, v, 5e-6, 10e-6, 2e-3)
        out[f'dev_{name}_mv'] = 1e3 * float(np.max(np.abs(window(t, v, 10e-6, t[-1]) - level)))
    return out


def bench_range_step(folder):
    t, v, _ = read_output(f'{folder}/range_step.txt')
    check_regulated(t, v, 5e-6, 10e-6, 1.8)
    settled_value(t, v, 5e-6, 10e-6, 5e-3)
    after = window(t, v, 10e-6, t[-1])
    return {'settle_us': 1e6 * settle_time(t, v, 10e-6, 2.8, 0.01), 'peak_v': float(after.max())}


def bench_range_change(folder):
    """Light load: 2.8 to 1.8 V at 10 us. Full load: 1.8 to 2.8 V at 10 us, back at 40 us."""
    out = {}
    t, v, _ = read_output(f'{folder}/range_change_light.txt')
    check_regulated(t, v, 5e-6, 10e-6, 2.8)
    out['settle_down_light_us'] = 1e6 * settle_time(t, v, 10e-6, 1.8, 0.01)
    out['min_down_light_v'] = float(window(t, v, 10e-6, t[-1]).min())
    t, v, _ = read_output(f'{folder}/range_change_full.txt')
    check_regulated(t, v, 5e-6, 10e-6, 1.8)
    out['settle_up_full_us'] = 1e6 * settle_time(t, v, 10e-6, 2.8, 0.01, 40e-6)
    out['peak_up_full_v'] = float(window(t, v, 10e-6, 40e-6).max())
    check_regulated(t, v, 35e-6, 40e-6, 2.8)
    out['settle_down_full_us'] = 1e6 * settle_time(t, v, 40e-6, 1.8, 0.01)
    out['min_down_full_v'] = float(window(t, v, 40e-6, t[-1]).min())
    return out


def bench_iq(folder):
    currents = []
    for name, _, nominal in RANGES:
        t, v, (ivin, ivddl) = read_output(f'{folder}/iq_{name}.txt', 2)
        check_regulated(t, v, t[-1] - 5e-6, t[-1], nominal)
        supply = -(ivin + ivddl)
        currents.append(float(window(t, supply, t[-1] - 5e-6, t[-1]).mean()))
    return {'iq_ua': 1e6 * max(currents)}


def bench_startup(folder):
    out = {}
    for name, _, nominal in RANGES:
        t, v, _ = read_output(f'{folder}/startup_{name}.txt')
        check_regulated(t, v, t[-1] - 2e-6, t[-1], nominal)
        out[f'err_{name}_pct'] = error_pct(settled_value(t, v, t[-1] - 2e-6, t[-1], 2e-3), nominal)
    return out


def bench_psrr(folder):
    out = {}
    for name, _, nominal in RANGES:
        check_operating_point(f'{folder}/psrr_op_{name}.txt', nominal)
        f, (vout, vin) = read_complex(f'{folder}/psrr_{name}.txt', 2)
        rejection = vout / vin
        for label, freq in (('10k', 1e4), ('1m', 1e6)):
            out[f'psrr_{name}_{label}_db'] = -20 * math.log10(abs(at_frequency(f, rejection, freq)))
    return {k: out[k] for k in ('psrr_hi_10k_db', 'psrr_lo_1m_db', 'psrr_hi_1m_db')}


# the kick's 20 ns pulse and the span of the ring fit after it
KICK = 5e-6
RING_START = KICK + 25e-9
RING_SPAN = 3e-6


def bench_loop(folder):
    """Kick ratios, damping of the ring at v2 and v1, then margins of the main loop; a damping or a
    margin that can't be had is left out and noted."""
    out = {}
    for name, r, nominal in RANGES:
        for load, il in LOADS:
            point = f'{name}_{load}'
            check_operating_point(f'{folder}/loop_op_{r}_{il}.txt', nominal)
            t, v, (v1, v2) = read_output(f'{folder}/loop_kick_{r}_{il}.txt', extra=2)
            try:
                check_regulated(t, v, KICK - 1e-6, KICK, nominal)
                ratio = kick_ratio(t, v, KICK, t[-1])
            except MeasureError as err:
                # An output that oscillates or sits off its value before the kick is no stable
                # regulator, so its kick fails with the ratio of a ring that does not decay.
                print(f'{point}: {err}, kick ratio set to 1')
                ratio = 1.0
            out[f'kick_{point}_ratio'] = ratio
            for node, x in (('v2', v2), ('v1', v1)):
                if ratio >= 1:
                    print(f'{point}: no damping at {node}, the output is not at rest before the kick')
                    continue
                try:
                    zeta, f_ring = ring_damping(t, x, RING_START, RING_START + RING_SPAN)
                except MeasureError as err:
                    print(f'{point}: {node}: {err}')
                    continue
                out[f'damp_{point}_{node}'] = zeta
                out[f'ring_{point}_{node}_mhz'] = f_ring / 1e6
            f, (vx, vy) = read_complex(f'{folder}/loop_main_v_{r}_{il}.txt', 2)
            fi, (ivs,) = read_complex(f'{folder}/loop_main_i_{r}_{il}.txt', 1)
            if not np.allclose(f, fi):
                raise MeasureError(f'loop {point}: sweeps differ')
            if ratio > 0.3:
                print(f'{point}: pm and gm withheld, the kick decays only to {ratio:.2f}')
                continue
            try:
                pm, gm, fc = margins(f, loop_gain(vx, vy, -ivs))
            except MeasureError as err:
                print(f'{point}: {err}')
                continue
            out[f'pm_{point}_deg'] = pm
            out[f'gm_{point}_db'] = gm
            out[f'fc_{point}_khz'] = fc / 1e3
    return out


K_T = 1.380649e-23 * 300.15

# one res_xhigh_po_5p73 unit of the divider, 28 um long, at typical
DIVIDER_UNIT_OHM = 10e3


def divider_density(nominal):
    """White noise density at VOUT (V/sqrt(Hz)) of the divider string.

    The kit's xhigh_po bodies make no noise in ngspice, so the divider's thermal noise is taken as
    4kT Rth at fb, carried to VOUT by 1/beta."""
    beta = 1.2 / nominal
    rth = 21 * DIVIDER_UNIT_OHM * beta * (1 - beta)
    return math.sqrt(4 * K_T * rth) / beta


def bench_noise(folder):
    """Output noise at each load in both ranges, and the worse load of each range."""
    out = {}
    bad = set()
    for name, _, nominal in RANGES:
        divider = divider_density(nominal) * math.sqrt(1e5 - 10)
        for load, _ in LOADS:
            point = f'{name}_{load}'
            check_operating_point(f'{folder}/noise_op_{point}.txt', nominal)
            f, (density,) = read_real(f'{folder}/noise_{point}.txt', 1)
            devices = _devices(f'{folder}/noise_{point}_devices.txt')
            bad |= {k.split('.msky130')[0] for k, x in devices.items() if not math.isfinite(x) or x < 0}
            total = rms_noise(f, density, 10, 1e5)
            out[f'vn_{point}_uvrms'] = 1e6 * math.sqrt(total ** 2 + divider ** 2)
        out[f'vn_{name}_worst_uvrms'] = max(out[f'vn_{name}_{load}_uvrms'] for load, _ in LOADS)
        out[f'div_est_{name}_uvrms'] = 1e6 * divider
    # Fully-on switches get negative thermal noise from the kit, which ngspice
    # reports as NaN: they are counted here and fail their own row.
    for key in sorted(bad):
        print(f'negative or NaN noise: {key}')
    out['bad_devices'] = len(bad)
    return out


def _devices(path):
    values = read_printed(path)
    if 'onoise_total' not in values:
        raise MeasureError(f'{path}: no onoise_total')
    return {k: x for k, x in values.items() if k.startswith('onoise_total')}


def bench_powerup(folder):
    out = {}
    for name, r, nominal in RANGES:
        for ramp in ('10u', '100u'):
            t, v, _ = read_output(f'{folder}/powerup_{r}_{ramp}.txt')
            check_regulated(t, v, t[-1] - 5e-6, t[-1], nominal)
            out[f'peak_{name}_{ramp}_v'] = float(v.max())
    return out


SETTLE_BAND = 0.01
RELEASE_LOOK = 10e-6


def ramp_figures(t, vout, vin, source, ready, nominal):
    """Peak, farthest excursion outside -0.1 V to VIN, the last release of the VIN-ready hold, and
    the time after the end of the VIN ramp for VOUT to stay within 1% of nominal.

    source is the ideal ramp ahead of the supply resistor, so it reaches its final value exactly at
    the end of the ramp. ready can float up with VIN before the bias runs, so the release that
    counts is the last one."""
    final = source[-1]
    if not source[0] < 0.5 * final:
        raise MeasureError('no VIN ramp in the run')
    end = t[np.argmax(source >= final * (1 - 1e-6))]
    below = np.maximum(-0.1 - vout, 0)
    above = np.maximum(vout - vin - ABOVE_VIN, 0)
    released = (ready > 0.5 * vin) & (vin > 1.0)
    if not released[-1]:
        raise MeasureError('the VIN-ready hold is asserted at the end of the run')
    k = np.nonzero(~released)[0][-1] + 1
    later = min(np.searchsorted(t, t[k] + RELEASE_LOOK), len(t) - 1)
    out = {'peak': float(vout.max()),
           'outside': float(max(below.max(), above.max())),
           'release_vin': float(vin[k]),
           'release_vout': float(vout[k]),
           'after_release': float(vout[later]),
           'settled': 1.0}
    try:
        out['settle'] = settle_time(t, vout, end, nominal, SETTLE_BAND)
    except MeasureError:
        out['settled'] = 0.0
    return out


def bench_defaults(folder):
    """Case 1 and 3 come up in the 1.8 V range; case 2 runs at 2.8 V until VDDL falls at 60 us."""
    runs = [read_output(f'{folder}/defaults_{case}.txt')[:2] for case in (1, 2, 3)]
    for t, v in runs:
        check_regulated(t, v, t[-1] - 5e-6, t[-1], 1.8)
    t2, v2 = runs[1]
    check_regulated(t2, v2, 55e-6, 60e-6, 2.8)
    return {'vddl0_peak_v': float(runs[0][1].max()),
            'vddl_fall_end_v': settled_value(t2, v2, t2[-1] - 5e-6, t2[-1], 5e-3),
            'open_peak_v': float(runs[2][1].max())}


def bench_no_vddl(folder):
    """VIN up in 10 us with VDDL and RANGE at 0: the output must come up in the 1.8 V range."""
    t, v, (range_h,) = read_output(f'{folder}/no_vddl.txt', 1)
    check_regulated(t, v, t[-1] - 5e-6, t[-1], 1.8)
    return {'peak_v': float(v.max()),
            'err_pct': error_pct(settled_value(t, v, t[-1] - 5e-6, t[-1], 2e-3), 1.8),
            'range_h_peak_v': float(range_h.max())}


def bench_glitch(folder):
    """RANGE pulses at 10, 30, 50 and 70 us."""
    t, v, _ = read_output(f'{folder}/glitch.txt')
    for pulse in (10e-6, 30e-6, 50e-6, 70e-6):
        check_regulated(t, v, pulse - 5e-6, pulse, 1.8)
    return {'peak_v': float(window(t, v, 5e-6, t[-1]).max())}


def bench_bias(folder):
    t, (ip, inn) = read_real(f'{folder}/bias.txt', 2)
    return {'unit_p_ua': 1e6 * abs(settled_value(t, ip, t[-1] - 5e-6, t[-1], 5e-9)),
            'unit_n_ua': 1e6 * abs(settled_value(t, inn, t[-1] - 5e-6, t[-1], 5e-9))}


def bench_bias_start(folder):
    """VIN up from 1 to 2 us from an all-zero state: time for each unit current to stay above 90%
    of its final value, the later of the two ranges, and the output error at the end."""
    out = {'unit_p_rise_us': 0.0, 'unit_n_rise_us': 0.0}
    for name, _, nominal in RANGES:
        t, v, (ip, inn) = read_output(f'{folder}/bias_start_{name}.txt', 2)
        check_regulated(t, v, t[-1] - 2e-6, t[-1], nominal)
        for unit, current in (('p', ip), ('n', inn)):
            final = abs(settled_value(t, current, t[-1] - 5e-6, t[-1], 5e-9))
            if final < 0.1e-6:
                raise MeasureError(f'bias_start_{name}: {unit} unit current {1e9 * final:.1f} nA at the end')
            rise = 1e6 * rise_time(t, np.abs(current), 1e-6, final, 0.9)
            out[f'unit_{unit}_rise_us'] = max(out[f'unit_{unit}_rise_us'], rise)
        out[f'err_{name}_pct'] = error_pct(settled_value(t, v, t[-1] - 2e-6, t[-1], 2e-3), nominal)
    return out


def bench_ramps(folder):
    """One VIN ramp in each range; a run that does not settle prints settled = 0 and no time."""
    units = (('peak', 'v', 1), ('outside', 'mv', 1e3), ('release_vin', 'v', 1), ('release_vout', 'v', 1),
             ('after_release', 'v', 1), ('settled', '', 1), ('settle', 'us', 1e6))
    out = {}
    for name, _, nominal in RANGES:
        t, (vout, vin, source, ready) = read_real(f'{folder}/ramps_{name}.txt', 4)
        figures = ramp_figures(t, vout, vin, source, ready, nominal)
        for key, unit, scale in units:
            if key in figures:
                label = f'{key}_{name}_{unit}' if unit else f'{key}_{name}'
                out[label] = scale * figures[key]
    return out


# datasheet benches

def density_at(freq, density, f):
    """A noise density read at f, interpolated in log frequency and log density."""
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f'{f:g} Hz is outside the sweep')
    if np.any(density <= 0):
        raise MeasureError('noise density not positive')
    return float(10 ** np.interp(math.log10(f), np.log10(freq), np.log10(density)))


def dropout_vin(t, vin, vout, nominal, band, start):
    """VIN at which the output of a falling VIN ramp first leaves band (relative) below nominal after
    start, interpolated between samples: the lowest VIN at which the output is still within band."""
    after = t >= start
    vin, vout = vin[after], vout[after]
    floor = nominal * (1 - band)
    below = np.nonzero(vout < floor)[0]
    if vout.size < 2 or vin[-1] >= vin[0]:
        raise MeasureError('no falling VIN ramp')
    if below.size == 0:
        raise MeasureError(f'still within {100 * band:g}% of {nominal:g} V at VIN {vin[-1]:.3f} V')
    k = below[0]
    if k == 0:
        raise MeasureError(f'not within {100 * band:g}% of {nominal:g} V at the start of the ramp')
    frac = (vout[k - 1] - floor) / (vout[k - 1] - vout[k])
    return float(vin[k - 1] + frac * (vin[k] - vin[k - 1]))


def drift_ppm(temps, volts, nominal):
    """Box-method drift in ppm/C: the spread of the output over the temperatures, over nominal and
    the temperature span."""
    temps, volts = np.asarray(temps, float), np.asarray(volts, float)
    if temps.size != volts.size or np.ptp(temps) <= 0 or not np.all(np.isfinite(volts)):
        raise MeasureError('drift needs finite outputs at two or more temperatures')
    return float(1e6 * np.ptp(volts) / nominal / np.ptp(temps))


def startup_figures(t, vout, nominal, band=0.01):
    """Time from the start of the run until VOUT stays within band of nominal, and the overshoot:
    the peak over the settled output of the last 2 us."""
    final = settled_value(t, vout, t[-1] - 2e-6, t[-1], 2e-3)
    check_regulated(t, vout, t[-1] - 2e-6, t[-1], nominal)
    return {'time': settle_time(t, vout, t[0], nominal, band),
            'overshoot': float(vout.max() - final)}


# regulation: settled points of the deck, VIN 3.1 and 3.6 V, 0.05 and 2 mA
REGULATION_POINTS = (('3v1_light', 15e-6), ('3v6_light', 60e-6), ('3v6_full', 110e-6), ('3v1_full', 160e-6))
LOAD_SPAN_MA = 1.95


def bench_regulation(folder):
    """Line regulation in mV/V and load regulation in mV/mA, from settled points 5 us long.

    Load regulation is VOUT at 2 mA less VOUT at 0.05 mA over 1.95 mA, so an output that falls
    with load gives a negative figure."""
    out = {}
    for name, _, nominal in RANGES:
        path = f'{folder}/regulation_{name}.txt'
        t, v, _ = read_output(path)
        _, (_, vin) = read_real(path, 2)
        vout, vsup = {}, {}
        for point, end in REGULATION_POINTS:
            check_regulated(t, v, end - 5e-6, end, nominal)
            vout[point] = settled_value(t, v, end - 5e-6, end, 1e-3)
            vsup[point] = settled_value(t, vin, end - 5e-6, end, 1e-3)
            out[f'vout_{name}_{point}_v'] = vout[point]
        for load in ('light', 'full'):
            step = vsup[f'3v6_{load}'] - vsup[f'3v1_{load}']
            if step < 0.4:
                raise MeasureError(f'{path}: VIN moves by {step:.3f} V at {load} load, not 0.5 V')
            out[f'line_{name}_{load}_mv_v'] = 1e3 * (vout[f'3v6_{load}'] - vout[f'3v1_{load}']) / step
        for vdd in ('3v1', '3v6'):
            out[f'load_{name}_{vdd}_mv_ma'] = 1e3 * (vout[f'{vdd}_full'] - vout[f'{vdd}_light']) / LOAD_SPAN_MA
    return out


def bench_dropout(folder):
    """2.8 V range at 2 mA, VIN falling from 3.1 V from 10 us: the lowest VIN within 1% and 2%."""
    path = f'{folder}/dropout.txt'
    t, v, _ = read_output(path)
    _, (_, vin) = read_real(path, 2)
    check_regulated(t, v, 5e-6, 10e-6, 2.8)
    out = {}
    for band, label in ((0.01, '1pct'), (0.02, '2pct')):
        low = dropout_vin(t, vin, v, 2.8, band, 10e-6)
        out[f'vin_{label}_v'] = low
        out[f'headroom_{label}_mv'] = 1e3 * (low - 2.8 * (1 - band))
    return out


# supply: load levels of the deck and the last 5 us of each
SUPPLY_LEVELS = (('0ma', 0.0, 20e-6), ('0p05ma', 50e-6, 45e-6), ('0p5ma', 0.5e-3, 70e-6), ('1ma', 1e-3, 95e-6),
                 ('2ma', 2e-3, 125e-6))


def bench_supply(folder):
    """Ground current: what VIN and VDDL deliver less what the load takes, at each load level."""
    out = {}
    for name, _, nominal in RANGES:
        t, v, (ivin, ivddl, iload) = read_output(f'{folder}/supply_{name}.txt', 3)
        ground = -(ivin + ivddl) - iload
        for label, level, end in SUPPLY_LEVELS:
            check_regulated(t, v, end - 5e-6, end, nominal)
            taken = float(window(t, iload, end - 5e-6, end).mean())
            if abs(taken - level) > 0.01 * level + 0.1e-6:
                raise MeasureError(f'supply_{name}: load of {1e3 * taken:.4f} mA where the deck sets '
                                   f'{1e3 * level:g} mA')
            out[f'ground_{name}_{label}_ua'] = 1e6 * settled_value(t, ground, end - 5e-6, end, 0.5e-6)
    return out


PSRR_FREQUENCIES = (('1k', 1e3), ('10k', 1e4), ('100k', 1e5), ('1m', 1e6))


def bench_psrr_bands(folder):
    """PSRR of the psrr deck at 1 kHz to 1 MHz, both ranges."""
    out = {}
    for name, _, nominal in RANGES:
        check_operating_point(f'{folder}/psrr_op_{name}.txt', nominal)
        f, (vout, vin) = read_complex(f'{folder}/psrr_{name}.txt', 2)
        for label, freq in PSRR_FREQUENCIES:
            out[f'psrr_{name}_{label}_db'] = -20 * math.log10(abs(at_frequency(f, vout / vin, freq)))
    return out


NOISE_FREQUENCIES = (('100', 1e2), ('1k', 1e3), ('10k', 1e4), ('100k', 1e5), ('1m', 1e6))


def bench_noise_density(folder):
    """Output noise density in nV/sqrt(Hz), with the divider's estimate added."""
    out = {}
    for name, _, nominal in RANGES:
        check_operating_point(f'{folder}/noise_density_op_{name}.txt', nominal)
        f, (density,) = read_real(f'{folder}/noise_density_{name}.txt', 1)
        divider = divider_density(nominal)
        for label, freq in NOISE_FREQUENCIES:
            total = math.hypot(density_at(f, density, freq), divider)
            out[f'density_{name}_{label}_nv'] = 1e9 * total
    return out


BENCHES = {name[6:]: fn for name, fn in globals().items() if name.startswith('bench_')}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f'usage: measure.py {{{"|".join(sorted(BENCHES))}}}', file=sys.stderr)
        return 2
    folder = os.environ.get('SIGNOFF_DIR', '.')
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as err:
        print(f'measure {argv[1]}: {err}', file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f'{key} = {value:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
