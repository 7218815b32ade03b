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


def settle_time(t, v, edge, target, band):
    """Time from the edge until v stays within band (relative) of target; fails if it never gets there."""
    after = t >= edge
    tt, vv = t[after], v[after]
    outside = np.abs(vv / target - 1) > band
    if outside[-1]:
        raise MeasureError(f'never within {100 * band:g}% of {target:g} V (ends at {vv[-1]:.4f} V)')
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(tt[last + 1] - edge)


def kick_ratio(t, v, kick, stop):
    """Next peak over the first peak of the response to a short load kick at time kick.

    An output that still moves by more than 0.1 mV before the kick is ringing on its own,
    and its ratio is 1."""
    try:
        base = settled_value(t, v, kick - 1e-6, kick, 1e-4)
    except MeasureError:
        return 1.0
    e = window(t, v, kick, stop) - base
    first = int(np.argmax(np.abs(e)))
    p1 = e[first]
    if abs(p1) < 1e-6:
        raise MeasureError('kick gave no response')
    rest = -np.sign(p1) * e[first:]
    return max(0.0, float(rest.max())) / abs(p1)


# loop figures

def loop_gain(vx, vy, iy):
    """Return ratio from a voltage injection (vx forward side, vy return side) and a unit current
    injection into the forward side (iy: current into the return side), by Middlebrook's formula."""
    tv = -vy / vx
    ti = iy / (1 - iy)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(freq, loop):
    """Phase margin (deg), the smallest over all unity crossings, and gain margin (dB).

    The gain margin is the attenuation where the phase first reaches -180 degrees above the first
    crossing; where it never does, it is the least attenuation found above the first crossing."""
    mag = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if mag[0] <= 0:
        raise MeasureError('loop gain below 1 at the lowest frequency')
    cross = np.nonzero((mag[:-1] > 0) != (mag[1:] > 0))[0]
    if cross.size == 0:
        raise MeasureError('loop gain never crosses 1')
    pms = []
    for k in cross:
        frac = mag[k] / (mag[k] - mag[k + 1])
        pms.append(180 + phase[k] + frac * (phase[k + 1] - phase[k]))
    above = np.arange(cross[0] + 1, len(freq))
    hit = above[phase[above] <= -180]
    if hit.size:
        k = hit[0]
        frac = (-180 - phase[k - 1]) / (phase[k] - phase[k - 1])
        gm = -(mag[k - 1] + frac * (mag[k] - mag[k - 1]))
    else:
        gm = -float(mag[above].max())
    return float(min(pms)), float(gm), float(freq[cross[0]])


def local_margins(freq, loop):
    """Margins of a loop closed through a capacitor, whose gain starts below 1 and rises.

    The phase margin is 180 degrees less the phase lag, folded into -180..180, at the last
    crossing from above 1 to below; the gain margin is the least attenuation above it where
    the folded phase reaches 180 degrees, or else the least attenuation above it."""
    mag = 20 * np.log10(np.abs(loop))
    lag = np.abs(np.degrees(np.angle(loop)))
    down = np.nonzero((mag[:-1] > 0) & (mag[1:] <= 0))[0]
    if down.size == 0:
        raise MeasureError('local loop gain never falls through 1')
    k = down[-1]
    frac = mag[k] / (mag[k] - mag[k + 1])
    pm = 180 - (lag[k] + frac * (lag[k + 1] - lag[k]))
    above = np.arange(k + 1, len(freq))
    gm = -float(mag[above].max())
    flip = above[1:][np.abs(np.diff(np.angle(loop[above]))) > np.pi]
    if flip.size:
        gm = -float(mag[flip[0]])
    return float(pm), float(gm), float(freq[k])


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
    t, (v,) = read_real(f'{folder}/function.txt', 1)
    checks = ((55e-6, 1.8), (95e-6, 1.8), (135e-6, 1.8), (195e-6, 2.8), (235e-6, 2.8), (285e-6, 2.8))
    errors = [error_pct(settled_value(t, v, at - 4e-6, at, 5e-3), nominal) for at, nominal in checks]
    return {'err_max_pct': max(errors)}


def bench_dc(folder):
    """Worst error over the load ramp of the deck: 0.05 mA until 20 us, then up to 2 mA at 220 us."""
    out = {}
    for name, _, nominal in RANGES:
        t, (v,) = read_real(f'{folder}/dc_{name}.txt', 1)
        if t[-1] < 219e-6:
            raise MeasureError(f'dc_{name}: the ramp ends at {1e6 * t[-1]:.1f} us, short of 2 mA')
        out[f'err_{name}_pct'] = max(error_pct(x, nominal) for x in window(t, v, 20e-6, t[-1]))
    return out


def check_operating_point(path, nominal):
    """Fails unless the operating point that an AC analysis starts from regulates within 3%."""
    values = read_printed(path)
    if 'v(vout)' not in values:
        raise MeasureError(f'{path}: no v(vout)')
    if error_pct(values['v(vout)'], nominal) > 3:
        raise MeasureError(f'{path}: operating point at {values["v(vout)"]:.3f} V, not regulating')


def bench_yield(folder):
    t, (v,) = read_real(f'{folder}/yield.txt', 1)
    return {'err_hi_pct': error_pct(settled_value(t, v, t[-1] - 2e-6, t[-1], 1e-3), 2.8)}


def bench_load_step(folder):
    out = {}
    for name, _, _ in RANGES:
        t, (v,) = read_real(f'{folder}/load_step_{name}.txt', 1)
        out[f'dev_{name}_up_mv'] = 1e3 * deviation(t, v, 15e-6, 20e-6, 80e-6)
        out[f'dev_{name}_down_mv'] = 1e3 * deviation(t, v, 75e-6, 80e-6, t[-1])
    return out


def bench_range_step(folder):
    t, (v,) = read_real(f'{folder}/range_step.txt', 1)
    settled_value(t, v, 5e-6, 10e-6, 5e-3)
    after = window(t, v, 10e-6, t[-1])
    return {'settle_us': 1e6 * settle_time(t, v, 10e-6, 2.8, 0.01), 'peak_v': float(after.max())}


def bench_iq(folder):
    currents = []
    for name, _, nominal in RANGES:
        t, (v, ivin, ivddl) = read_real(f'{folder}/iq_{name}.txt', 3)
        if error_pct(settled_value(t, v, t[-1] - 5e-6, t[-1], 5e-3), nominal) > 5:
            raise MeasureError(f'iq_{name}: output not regulating')
        supply = -(ivin + ivddl)
        currents.append(float(window(t, supply, t[-1] - 5e-6, t[-1]).mean()))
    return {'iq_ua': 1e6 * max(currents)}


def bench_startup(folder):
    out = {}
    for name, _, nominal in RANGES:
        t, (v,) = read_real(f'{folder}/startup_{name}.txt', 1)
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


def bench_loop(folder):
    """Kick ratios, then margins of both loops; a figure that can't be had is left out and noted."""
    out = {}
    for name, r, nominal in RANGES:
        for load, il in LOADS:
            point = f'{name}_{load}'
            check_operating_point(f'{folder}/loop_op_{r}_{il}.txt', nominal)
            t, (v,) = read_real(f'{folder}/loop_kick_{r}_{il}.txt', 1)
            ratio = kick_ratio(t, v, 20e-6, t[-1])
            out[f'kick_{point}_ratio'] = ratio
            for part, measure_margins in (('main', margins), ('local', local_margins)):
                f, (vx, vy) = read_complex(f'{folder}/loop_{part}_v_{r}_{il}.txt', 2)
                fi, (ivs,) = read_complex(f'{folder}/loop_{part}_i_{r}_{il}.txt', 1)
                if not np.allclose(f, fi):
                    raise MeasureError(f'loop {part} {point}: sweeps differ')
                if part == 'main' and ratio > 0.3:
                    print(f'{point}: pm and gm withheld, the kick decays only to {ratio:.2f}')
                    continue
                try:
                    pm, gm, fc = measure_margins(f, loop_gain(vx, vy, -ivs))
                except MeasureError as err:
                    print(f'{point} {part} loop: {err}')
                    continue
                prefix = '' if part == 'main' else 'local_'
                out[f'{prefix}pm_{point}_deg'] = pm
                out[f'{prefix}gm_{point}_db'] = gm
                out[f'{prefix}fc_{point}_khz'] = fc / 1e3
    return out


K_T = 1.380649e-23 * 300.15


def bench_noise(folder):
    out = {}
    bad = []
    for name, _, nominal in RANGES:
        check_operating_point(f'{folder}/noise_op_{name}.txt', nominal)
        f, (density,) = read_real(f'{folder}/noise_{name}.txt', 1)
        devices = _devices(f'{folder}/noise_{name}_devices.txt')
        bad += [k for k, x in devices.items() if not math.isfinite(x) or x < 0]
        total = rms_noise(f, density, 10, 1e5)
        # The kit's xhigh_po bodies make no noise in ngspice, so the divider's
        # thermal noise is added as 4kT Rth at fb, taken to VOUT by 1/beta.
        beta = 1.2 / nominal
        rth = 21 * 20e3 * beta * (1 - beta)
        divider = math.sqrt(4 * K_T * rth * (1e5 - 10)) / beta
        out[f'vn_{name}_uvrms'] = 1e6 * math.sqrt(total ** 2 + divider ** 2)
        out[f'div_est_{name}_uvrms'] = 1e6 * divider
    # Fully-on switches get negative thermal noise from the kit, which ngspice
    # reports as NaN: they are counted here and fail their own row.
    for key in sorted(set(k.split('.msky130')[0] for k in bad)):
        print(f'negative or NaN noise: {key}')
    out['bad_devices'] = len(set(k.split('.msky130')[0] for k in bad))
    return out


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
        values[key.strip()] = float(value)
    return values


def _devices(path):
    values = read_printed(path)
    if 'onoise_total' not in values:
        raise MeasureError(f'{path}: no onoise_total')
    return {k: x for k, x in values.items() if k.startswith('onoise_total')}


def bench_powerup(folder):
    out = {}
    for name, r, _ in RANGES:
        for ramp in ('10u', '100u'):
            t, (v,) = read_real(f'{folder}/powerup_{r}_{ramp}.txt', 1)
            out[f'peak_{name}_{ramp}_v'] = float(v.max())
    return out


def bench_defaults(folder):
    peaks = []
    for case in (1, 2, 3):
        t, (v,) = read_real(f'{folder}/defaults_{case}.txt', 1)
        peaks.append((t, v))
    t2, v2 = peaks[1]
    return {'vddl0_peak_v': float(peaks[0][1].max()),
            'vddl_fall_end_v': settled_value(t2, v2, t2[-1] - 5e-6, t2[-1], 5e-3),
            'open_peak_v': float(peaks[2][1].max())}


def bench_glitch(folder):
    t, (v,) = read_real(f'{folder}/glitch.txt', 1)
    return {'peak_v': float(window(t, v, 5e-6, t[-1]).max())}


def bench_bias(folder):
    t, (ip, inn) = read_real(f'{folder}/bias.txt', 2)
    return {'unit_p_ua': 1e6 * abs(settled_value(t, ip, t[-1] - 5e-6, t[-1], 5e-9)),
            'unit_n_ua': 1e6 * abs(settled_value(t, inn, t[-1] - 5e-6, t[-1], 5e-9))}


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
