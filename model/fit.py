#!/usr/bin/env python3
"""Fits the SystemVerilog model from block runs at one corner and runs it against the transistors.

signoff runs this as the command bench 'model', once per corner, in $SIGNOFF_DIR."""
import glob
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, 'benches', 'model')
MODEL = os.path.join(ROOT, 'model', 'orr_dual_range_ldo.sv')
BENCH = os.path.join(ROOT, 'model', 'tb_compare.sv')
sys.path.insert(0, os.path.join(ROOT, 'benches'))
import measure  # noqa: E402

RANGES = (('lo', 0, 1.8), ('hi', 1, 2.8))
LOADS = (('light', '50u'), ('full', '2m'))
VREF = 1.2
PASS_FLOOR = 1e-9
# ngspice runs side by side within one corner: the held-core sweeps converge slowly (most of their
# points need gmin stepping with the kit's models), so they are split by pass gate drive and run first
JOBS = 4
SPREAD_LIMIT_PCT = 2.0
HALF_STEP_NS = 0.5

BLOCK_DECKS = ('core_amp_1.sp', 'core_amp_2.sp', 'core_amp_3.sp', 'core_gain_1.sp', 'core_gain_2.sp',
               'core_gain_3.sp', 'core_ac.sp', 'buffer.sp', 'pass.sp', 'divider.sp', 'hold.sp', 'shifter.sp')
TRANSISTOR_DECKS = ('tr_load_step.sp', 'tr_range.sp', 'tr_powerup.sp')
CASES = ('load_step_lo', 'load_step_hi', 'range_light', 'range_full', 'powerup')

# uniform grids of the model's tables: (first, last, step) of each axis
GRIDS = {
    'amp': ((-0.8, 0.8, 0.0025), (0.0, 2.2, 0.05)),
    'sink': ((-0.8, 0.8, 0.0025), None),
    'sink_headroom': ((0.0, 1.8, 0.01), None),
    'gain': ((0.0, 1.8, 0.005), (0.0, 3.0, 0.1)),
    'pass': ((0.0, 3.6, 0.01), (0.0, 3.6, 0.02)),
}


class FitError(Exception):
    pass


# ngspice

def top_level():
    """The IP's own level, without its include of the schematic core."""
    with open(os.path.join(ROOT, 'netlist', 'orr_dual_range_ldo.spice')) as f:
        return ''.join(line for line in f if not line.lower().startswith('.include'))


def prepare(folder):
    for name in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST'):
        if not os.path.isfile(os.environ.get(name, '')):
            raise FitError(f'{name} does not name a file')
    with open(os.path.join(folder, 'model_cells.inc'), 'w') as f:
        f.write(f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n")
        f.write(top_level())
    for name in ('load.inc', 'nodeset_ip.inc'):
        shutil.copy(os.path.join(ROOT, 'benches', name), folder)
    shutil.copy(os.path.join(DECKS, 'core_held.inc'), folder)


def spice(folder, deck):
    """Runs one deck of benches/model in the run folder; fails on any ngspice error."""
    shutil.copy(os.path.join(DECKS, deck), folder)
    log = os.path.join(folder, deck.replace('.sp', '.log'))
    with open(log, 'w') as out:
        code = subprocess.call(['ngspice', '-b', deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    with open(log) as f:
        text = f.read()
    if code != 0 or re.search(r'^\s*error', text, re.M | re.I):
        raise FitError(f'{deck}: ngspice failed, see {log}')


def read_table(path, ncol):
    if not os.path.isfile(path):
        raise FitError(f'{path}: missing')
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise FitError(f'{path}: {err}') from err
    if data.shape[0] < 2 or data.shape[1] != ncol or not np.all(np.isfinite(data)):
        raise FitError(f'{path}: expected {ncol} finite columns')
    return data


def read_printed(path):
    values = {}
    if not os.path.isfile(path):
        raise FitError(f'{path}: missing')
    with open(path) as f:
        for line in f:
            m = re.match(r'\s*(\S+)\s*=\s*(\S+)', line)
            if m:
                values[m.group(1)] = float(m.group(2))
    if not values:
        raise FitError(f'{path}: no values')
    return values


def tokens(folder, pattern):
    """The values in the names of the files that a foreach loop wrote, sorted, as ngspice wrote them."""
    prefix, suffix = pattern.split('*')
    names = [os.path.basename(p)[len(prefix):-len(suffix)] for p in glob.glob(os.path.join(folder, pattern))]
    names = [n for n in names if re.fullmatch(r'[0-9.]+', n)]
    if not names:
        raise FitError(f'{folder}: no {pattern}')
    return sorted(names, key=float)


def sweep(folder, stem, ncol):
    """Joins the three pieces of a split .dc sweep, dropping repeated end points."""
    data = np.vstack([read_table(os.path.join(folder, f'{stem}_{p}.txt'), ncol) for p in 'abc'])
    _, keep = np.unique(data[:, 0], return_index=True)
    return data[np.sort(keep)]


def complex_columns(path, ncol):
    data = read_table(path, 1 + 2 * ncol)
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(ncol)]


def last_crossing(t, x, rising):
    """Time of the last crossing of zero by x in the given direction, interpolated."""
    above = x > 0
    edges = [k for k in np.nonzero(above[1:] != above[:-1])[0] if above[k + 1] == rising]
    if not edges:
        raise FitError('no crossing where one was expected')
    k = edges[-1]
    return t[k] - x[k] * (t[k + 1] - t[k]) / (x[k + 1] - x[k])


# operating points

def operating_points(folder, vdd):
    spice(folder, 'op.sp')
    points = {}
    for name, r, nominal in RANGES:
        for load, il in LOADS:
            op = read_printed(os.path.join(folder, f'op_{r}_{il}.txt'))
            vout = op['v(vout)']
            if abs(vout / nominal - 1) > 0.03:
                raise FitError(f'operating point {name} {load}: VOUT {vout:.3f} V')
            points[f'{name}_{load}'] = {'v1q': op['v(xdut.v1)'], 'vsg2q': vdd - op['v(xdut.v2)'],
                                        'fbq': op['v(xdut.fb)']}
    with open(os.path.join(folder, 'model_point.inc'), 'w') as f:
        base = points['lo_light']
        f.write(f".param v1q={base['v1q']:.6g} vsg2q={base['vsg2q']:.6g} fbq={base['fbq']:.6g}\n")
        for key, p in points.items():
            f.write(f".param v1q_{key}={p['v1q']:.6g} vsg2q_{key}={p['vsg2q']:.6g} fbq_{key}={p['fbq']:.6g}\n")
    return points


# block fits

def fit_core(folder, points, vdd):
    """Tables of the first stage with the output window, the window's sink and the second stage,
    and the first stage's output conductance."""
    ready = read_printed(os.path.join(folder, 'core_amp_op.txt'))['v(ready)']
    if ready < vdd / 2:
        raise FitError(f'core_amp: the VIN-ready hold is asserted (ready {ready:.2f} V)')

    amp_drives = tokens(folder, 'amp_*_a.txt')
    amp = []
    for drive in amp_drives:
        data = sweep(folder, f'amp_{drive}', 3)
        amp.append(data[:, 1])
        if drive == amp_drives[0]:
            vd, sink = data[:, 0] - VREF, -data[:, 2]
    amp = np.array(amp).T

    gain_drives = tokens(folder, 'gain_*_a.txt')
    gain = []
    for drive in gain_drives:
        data = sweep(folder, f'gain_{drive}', 3)
        gain.append(-data[:, 1])
        v1 = data[:, 0]
    gain = np.array(gain).T

    base = points['lo_light']
    nearest = min(gain_drives, key=lambda d: abs(float(d) - base['vsg2q']))
    data = sweep(folder, f'gain_{nearest}', 3)
    near = np.abs(data[:, 0] - base['v1q']) < 0.03
    g1 = -np.polyfit(data[near, 0], data[near, 2], 1)[0]

    headroom = read_table(os.path.join(folder, 'sink_headroom.txt'), 2)
    sink_v = -headroom[:, 1]
    at_nominal = np.interp(1.8, headroom[:, 0], sink_v)
    if at_nominal <= 0 or sink.max() <= 0:
        raise FitError('core_gain: the window sink draws no current')
    return {'tables': {'amp': (vd, np.array(amp_drives, float), amp),
                       'sink': (vd, None, sink),
                       'sink_headroom': (headroom[:, 0], None, sink_v / at_nominal),
                       'gain': (v1, np.array(gain_drives, float), gain)},
            'scalars': {'g1': g1, 'v1_fit': base['v1q'], 'vsg2_fit': base['vsg2q']}}


def fit_core_ac(folder):
    """Per point: Cm2 and its series resistance from the v2 to v1 transfer, Cm1 and the buffer pole
    from the VOUT to v1 transfer, and the node capacitances of v1 and v2 less the Cm2 branch."""
    points = [f'{r}_{l}' for r, _, _ in RANGES for l, _ in LOADS]
    f, from_v1 = complex_columns(os.path.join(folder, 'core_ac_v1.txt'), 12)
    _, from_v2 = complex_columns(os.path.join(folder, 'core_ac_v2.txt'), 12)
    _, from_vout = complex_columns(os.path.join(folder, 'core_ac_vout.txt'), 12)
    w = 2 * np.pi * f
    band = (f >= 1e5) & (f <= 3e6)
    low = (f >= 1e4) & (f <= 1e5)
    mid = (f >= 1e6) & (f <= 1e7)
    out = {}
    for k, point in enumerate(points):
        # into v1 per volt on v2 is 1 / (Rz + 1 / sCm2)
        z = 1 / from_v2[k][band]
        rz = float(np.median(z.real))
        cm2 = float(np.median(-1 / (w[band] * z.imag)))
        branch = 1 / (rz + 1 / (1j * w * cm2))
        c1 = float(np.median((-from_v1[k] - branch)[band].imag / w[band]))
        c2 = float(np.median((-from_v2[4 + k] - branch)[band].imag / w[band]))
        # into v1 per volt on VOUT is -s Cm1 / (1 + s tau)
        y = -from_vout[k]
        cm1 = float(np.median(y[low].imag / w[low]))
        lag = np.angle(y[mid]) - np.pi / 2
        tau = float(np.median(-np.tan(lag) / w[mid]))
        out[point] = {'rz': rz, 'cm2': cm2, 'c1': c1, 'c2': c2, 'cm1': cm1, 'tau_buffer': tau}
        if min(out[point].values()) <= 0:
            raise FitError(f'core_ac {point}: a term came out negative {out[point]}')
    return out


def fit_buffer(folder):
    """The buffer's bias while VOUT rises, the mirror's resting current while it falls a little, and
    the charge that the buffer's input holds back after a fall of 1.5 V."""
    data = read_table(os.path.join(folder, 'buffer.txt'), 2)
    t, into_v1 = data[:, 0], data[:, 1]
    rise = -float(np.median(into_v1[(t > 1.1e-6) & (t < 1.2e-6)]))
    rest = float(np.median(into_v1[(t > 3.2e-6) & (t < 3.5e-6)]))
    after = t > 7e-6
    store = float(np.trapezoid(into_v1[after], t[after]))
    if min(rise, rest, store) <= 0 or abs(into_v1[-1]) > 0.05 * rest:
        raise FitError(f'buffer: rise {rise:g} A, rest {rest:g} A, held {store:g} C, or no recovery')
    return {'buffer_rise': rise, 'mirror_rest': rest, 'buffer_store': store}


def fit_pass(folder):
    """ln of the pass current against VSG and VSD, and the gate capacitance at the four points."""
    headroom = tokens(folder, 'pass_*.txt')
    columns = []
    for h in headroom:
        data = read_table(os.path.join(folder, f'pass_{h}.txt'), 2)
        vsg = data[:, 0]
        columns.append(np.maximum(-data[:, 1], 0))
    current = np.column_stack([np.zeros_like(vsg)] + columns)
    _, gate = complex_columns(os.path.join(folder, 'pass_ac_gate.txt'), 8)
    w = 2 * np.pi * 1e6
    names = [f'{r}_{l}' for r, _, _ in RANGES for l, _ in LOADS]
    return {'tables': {'pass': (vsg, np.array([0.0] + [float(h) for h in headroom]),
                                np.log(current + PASS_FLOOR))},
            'cgate': {name: abs(gate[k][1].imag) / w for k, name in enumerate(names)}}


def fit_divider(folder):
    """Ratio, current and fb pole per range, and everything on VOUT as one capacitance."""
    op = read_printed(os.path.join(folder, 'divider_op.txt'))
    f, (fb_lo, fb_hi, y_lo, y_hi) = complex_columns(os.path.join(folder, 'divider_ac.txt'), 4)
    w = 2 * np.pi * f
    out = {}
    for name, _, nominal in RANGES:
        fb = fb_lo if name == 'lo' else fb_hi
        y = -(y_lo if name == 'lo' else y_hi)
        ratio = np.abs(fb) / abs(fb[0])
        if ratio[-1] > 0.7:
            raise FitError(f'divider {name}: no fb pole below {f[-1]:g} Hz')
        pole = float(np.interp(0.5 ** 0.5, ratio[::-1], f[::-1]))
        band = (f >= 1e5) & (f <= 1e6)
        out[name] = {'beta': op[f'v(xdiv_{name}.fb)'] / nominal,
                     'g_divider': -op[f'i(v.xdiv_{name}.vvout)'] / nominal,
                     'tau_fb': 1 / (2 * np.pi * pole),
                     'cl': float(np.median(y[band].imag / w[band]))}
    return out


def fit_hold(folder):
    """VIN at which the hold lets go on the way up and holds again on the way down."""
    data = read_table(os.path.join(folder, 'hold.txt'), 3)
    t, vin, ready = data[:, 0], data[:, 1], data[:, 2]
    margin = ready - vin / 2
    up = t < 400e-6
    on = last_crossing(t[up], margin[up], True)
    off = last_crossing(t[~up], margin[~up], False)
    return {'vin_on': float(np.interp(on, t, vin)), 'vin_off': float(np.interp(off, t, vin))}


def fit_shifter(folder, vdd):
    """Delays from RANGE to range_h each way, and the VDDL detector's thresholds."""
    data = read_table(os.path.join(folder, 'shifter_delay.txt'), 4)
    t, rng, out, vddl = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    first = t < 25e-6
    rise = last_crossing(t[first], out[first] - vdd / 2, True) - \
        last_crossing(t[first], rng[first] - vddl[first] / 2, True)
    fall = last_crossing(t, out - vdd / 2, False) - last_crossing(t, rng - vddl / 2, False)
    data = read_table(os.path.join(folder, 'shifter_vddl.txt'), 4)
    t, out, vddl = data[:, 0], data[:, 2], data[:, 3]
    up = t < 240e-6
    # on the way up range_h follows the detector after the deglitch delay, on the way down at once
    on = last_crossing(t[up], out[up] - vdd / 2, True) - rise
    off = last_crossing(t[~up], out[~up] - vdd / 2, False)
    return {'deglitch_rise': float(rise), 'deglitch_fall': float(fall),
            'vddl_on': float(np.interp(on, t, vddl)), 'vddl_off': float(np.interp(off, t, vddl))}


def fit(folder, points, vdd):
    core = fit_core(folder, points, vdd)
    ac = fit_core_ac(folder)
    passdev = fit_pass(folder)
    divider = fit_divider(folder)
    scalars = dict(core['scalars'])
    scalars.update(fit_buffer(folder))
    scalars.update(fit_hold(folder))
    scalars.update(fit_shifter(folder, vdd))
    scalars['cl'] = float(np.mean([v['cl'] for v in divider.values()]))
    for name, _, _ in RANGES:
        for key in ('rz', 'c1', 'c2', 'cm1', 'cm2', 'tau_buffer'):
            scalars[f'{key}_{name}'] = float(np.mean([ac[f'{name}_{l}'][key] for l, _ in LOADS]))
        scalars[f'c2_{name}'] += float(np.mean([passdev['cgate'][f'{name}_{l}'] for l, _ in LOADS]))
        for key in ('beta', 'g_divider', 'tau_fb'):
            scalars[f'{key}_{name}'] = divider[name][key]
    tables = dict(core['tables'])
    tables.update(passdev['tables'])
    write_fit(os.path.join(folder, 'ldo_fit.txt'), scalars, tables)
    return scalars


# fit file

def grid(first, last, step):
    return first + step * np.arange(int(round((last - first) / step)) + 1)


def resample(table, grids):
    """A table on measured axes, linear between points and held at the ends, on a uniform grid."""
    x, y, values = table
    gx = grid(*grids[0])
    if y is None:
        return gx, None, np.interp(gx, x, values)
    gy = grid(*grids[1])
    along_x = np.array([np.interp(gx, x, values[:, j]) for j in range(len(y))]).T
    return gx, gy, np.array([np.interp(gy, y, row) for row in along_x])


def write_fit(path, scalars, tables):
    corner = os.environ.get('SIGNOFF_CORNER', 'unknown')
    with open(path, 'w') as f:
        f.write(f'corner {corner}\n')
        for name in sorted(scalars):
            f.write(f'scalar {name} {scalars[name]:.9e}\n')
        for name, table in tables.items():
            x, y, values = resample(table, GRIDS[name])
            ny = 1 if y is None else len(y)
            y0, dy = (0.0, 1.0) if y is None else (y[0], y[1] - y[0])
            f.write(f'table {name} {len(x)} {ny} {x[0]:.9e} {x[1] - x[0]:.9e} {y0:.9e} {dy:.9e}\n')
            for row in np.asarray(values).reshape(len(x), ny):
                f.write(' '.join(f'{v:.7e}' for v in row) + '\n')


# model runs

def build(folder, simulator):
    out = os.path.join(folder, simulator)
    os.makedirs(out, exist_ok=True)
    if simulator == 'icarus':
        command = ['iverilog', '-g2012', '-o', 'tb_compare.vvp', MODEL, BENCH]
    else:
        command = ['verilator', '--binary', '--timing', '-Wno-fatal', '-j', '1', '--top-module', 'tb_compare',
                   '-o', 'tb_compare', MODEL, BENCH]
    log = os.path.join(out, 'build.log')
    with open(log, 'w') as f:
        if subprocess.call(command, cwd=out, stdout=f, stderr=subprocess.STDOUT) != 0:
            raise FitError(f'{simulator}: build failed, see {log}')


def run_model(folder, simulator, case, vdd, vddl, step_ns=None):
    out = os.path.join(folder, simulator)
    tag = case if step_ns is None else f'{case}_step_{step_ns:g}'
    wave = os.path.join(out, f'{tag}.txt')
    args = [f"+ldo_fit={os.path.join(folder, 'ldo_fit.txt')}", f'+case={case}', f'+out={wave}',
            f'+vdd={vdd}', f'+vddl={vddl}']
    if step_ns is not None:
        args.append(f'+ldo_step_ns={step_ns:g}')
    if simulator == 'icarus':
        command = ['vvp', '-n', 'tb_compare.vvp'] + args
    else:
        command = [os.path.join(out, 'obj_dir', 'tb_compare')] + args
    log = os.path.join(out, f'{tag}.log')
    with open(log, 'w') as f:
        code = subprocess.call(command, cwd=out, stdout=f, stderr=subprocess.STDOUT)
    with open(log) as f:
        text = f.read()
    if code != 0 or re.search(r'fatal|error', text, re.I):
        raise FitError(f'{simulator} {tag}: failed, see {log}')
    return read_table(wave, 4)


# figures

def step_figures(waves):
    """Load-step deviations, range-change settling times and the power-up release, from waveforms
    keyed by case, with columns time and VOUT, then VIN and ready for the power-up."""
    out = {}
    for name, _, nominal in RANGES:
        t, v = waves[f'load_step_{name}'][:, 0], waves[f'load_step_{name}'][:, 1]
        measure.check_regulated(t, v, 15e-6, 20e-6, nominal)
        measure.check_regulated(t, v, 75e-6, 80e-6, nominal)
        out[f'dev_{name}_up_mv'] = 1e3 * measure.deviation(t, v, 15e-6, 20e-6, 80e-6)
        out[f'dev_{name}_down_mv'] = 1e3 * measure.deviation(t, v, 75e-6, 80e-6, t[-1])
    for load, _ in LOADS:
        t, v = waves[f'range_{load}'][:, 0], waves[f'range_{load}'][:, 1]
        measure.check_regulated(t, v, 5e-6, 10e-6, 1.8)
        out[f'settle_up_{load}_us'] = 1e6 * measure.settle_time(t, v, 10e-6, 2.8, 0.01, 40e-6)
        measure.check_regulated(t, v, 35e-6, 40e-6, 2.8)
        out[f'settle_down_{load}_us'] = 1e6 * measure.settle_time(t, v, 40e-6, 1.8, 0.01)
    t, vin, ready = waves['powerup'][:, 0], waves['powerup'][:, 2], waves['powerup'][:, 3]
    out['release_vin_v'] = release_vin(vin, ready)
    return out


def release_vin(vin, ready):
    """VIN at the last release of the hold; ready is a VIN-level logic signal."""
    released = (ready > 0.5 * vin) & (vin > 1.0)
    if not released[-1]:
        raise FitError('the hold is still asserted at the end of the power-up')
    if released.all():
        raise FitError('the hold was never asserted during the power-up')
    k = np.nonzero(~released)[0][-1] + 1
    return float(vin[k])


def difference_pct(value, reference):
    return 100 * abs(value / reference - 1)


def compare(model, transistors):
    """Worst load-step disagreement, each range change's, and the power-up release's."""
    steps = [f'dev_{r}_{s}_mv' for r, _, _ in RANGES for s in ('up', 'down')]
    out = {'agreement_pct': max(difference_pct(model[k], transistors[k]) for k in steps)}
    for direction in ('up', 'down'):
        for load, _ in LOADS:
            key = f'settle_{direction}_{load}_us'
            out[f'range_{direction}_{load}_pct'] = difference_pct(model[key], transistors[key])
    out['release_pct'] = difference_pct(model['release_vin_v'], transistors['release_vin_v'])
    return out


def worst_spread(a, b):
    return max(difference_pct(a[k], b[k]) for k in b)


def transistor_waves(folder):
    waves = {}
    for name, _, _ in RANGES:
        waves[f'load_step_{name}'] = read_table(os.path.join(folder, f'tr_load_step_{name}.txt'), 2)
    for load, _ in LOADS:
        waves[f'range_{load}'] = read_table(os.path.join(folder, f'tr_range_{load}.txt'), 2)
    waves['powerup'] = read_table(os.path.join(folder, 'tr_powerup.txt'), 4)
    return waves


def run_all(pool, jobs):
    """Runs (function, arguments) jobs on the pool and returns their results in order; the first
    failure is raised once every job has ended."""
    futures = [pool.submit(function, *args) for function, args in jobs]
    results, failure = [], None
    for future in futures:
        try:
            results.append(future.result())
        except Exception as err:  # noqa: BLE001 - reported after the others end
            failure = failure or err
            results.append(None)
    if failure:
        raise failure
    return results


def main():
    folder = os.environ.get('SIGNOFF_DIR')
    if not folder:
        raise FitError('SIGNOFF_DIR is not set')
    vdd = float(os.environ['SIGNOFF_VDD'])
    vddl = float(os.environ['SIGNOFF_VDDL'])
    prepare(folder)
    points = operating_points(folder, vdd)

    with ThreadPoolExecutor(JOBS) as pool:
        run_all(pool, [(spice, (folder, deck)) for deck in BLOCK_DECKS + TRANSISTOR_DECKS] +
                [(build, (folder, simulator)) for simulator in ('icarus', 'verilator')])
        scalars = fit(folder, points, vdd)
        runs = [(simulator, None) for simulator in ('icarus', 'verilator')] + [('verilator', HALF_STEP_NS)]
        waves = run_all(pool, [(run_model, (folder, simulator, case, vdd, vddl, step))
                               for simulator, step in runs for case in CASES])
    results = [step_figures(dict(zip(CASES, waves[k * len(CASES):(k + 1) * len(CASES)])))
               for k in range(len(runs))]
    icarus, verilator, half_step = results
    transistors = step_figures(transistor_waves(folder))

    figures = compare(icarus, transistors)
    figures['simulator_spread_pct'] = worst_spread(verilator, icarus)
    figures['step_spread_pct'] = worst_spread(half_step, verilator)
    figures['tail_light_ua'] = 2e6 * scalars['mirror_rest']
    figures.update({f'model_{k}': v for k, v in icarus.items()})
    figures.update({f'transistor_{k}': v for k, v in transistors.items()})
    for key, value in figures.items():
        print(f'{key} = {value:.6g}')
    if figures['simulator_spread_pct'] > SPREAD_LIMIT_PCT:
        raise FitError(f"Icarus and Verilator differ by {figures['simulator_spread_pct']:.3g}%")
    if figures['step_spread_pct'] > SPREAD_LIMIT_PCT:
        raise FitError(f"half the time step moves a figure by {figures['step_spread_pct']:.3g}%")
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except (FitError, measure.MeasureError) as err:
        print(f'model: {err}', file=sys.stderr)
        sys.exit(1)
