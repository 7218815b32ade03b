"""Tests of the fitting and comparison code of model/fit.py on waveforms with known answers."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'model'))
import fit  # noqa: E402


def write(path, columns):
    np.savetxt(path, np.column_stack(columns))


def complex_file(path, f, values):
    columns = [f]
    for v in values:
        columns += [v.real, v.imag]
    write(path, columns)


# core admittances

def test_core_ac_recovers_a_known_network(tmp_path):
    f = np.logspace(3, 8, 51)
    s = 2j * np.pi * f
    cm2, rz, c1, c2, cm1, tau = 4e-12, 30e3, 0.3e-12, 0.8e-12, 7e-12, 50e-9
    branch = 1 / (rz + 1 / (s * cm2))
    zero = np.zeros_like(s)
    # current delivered into v1, v2 and VOUT by each copy, per volt on the driven port
    from_v1 = [-(s * c1 + branch)] * 4 + [branch] * 4 + [zero] * 4
    from_v2 = [branch] * 4 + [-(s * c2 + branch)] * 4 + [zero] * 4
    from_vout = [-s * cm1 / (1 + s * tau)] * 4 + [zero] * 8
    for port, values in (('v1', from_v1), ('v2', from_v2), ('vout', from_vout)):
        complex_file(tmp_path / f'core_ac_{port}.txt', f, values)
    out = fit.fit_core_ac(str(tmp_path))
    for point in out.values():
        assert point['cm2'] == pytest.approx(cm2, rel=0.02)
        assert point['rz'] == pytest.approx(rz, rel=0.02)
        assert point['c1'] == pytest.approx(c1, rel=0.02)
        assert point['c2'] == pytest.approx(c2, rel=0.02)
        assert point['cm1'] == pytest.approx(cm1, rel=0.02)
        assert point['tau_buffer'] == pytest.approx(tau, rel=0.05)


def test_core_ac_fails_on_a_reversed_capacitor(tmp_path):
    f = np.logspace(3, 8, 51)
    s = 2j * np.pi * f
    branch = -1 / (30e3 + 1 / (s * 4e-12))
    values = [branch] * 12
    for port in ('v1', 'v2', 'vout'):
        complex_file(tmp_path / f'core_ac_{port}.txt', f, values)
    with pytest.raises(fit.FitError):
        fit.fit_core_ac(str(tmp_path))


# buffer limits

def buffer_wave(rise=10e-6, rest=1.5e-6, held=4.5e-12):
    t = np.arange(0, 17e-6, 5e-9)
    into_v1 = np.zeros_like(t)
    into_v1[(t > 1.0e-6) & (t < 1.4e-6)] = -rise
    into_v1[(t > 3.0e-6) & (t < 5.0e-6)] = rest
    into_v1[(t > 7.0e-6) & (t < 7.0e-6 + held / rest)] = rest
    return t, into_v1


def test_buffer_limits_have_their_known_values(tmp_path):
    write(tmp_path / 'buffer.txt', buffer_wave())
    out = fit.fit_buffer(str(tmp_path))
    assert out['buffer_rise'] == pytest.approx(10e-6, rel=0.01)
    assert out['mirror_rest'] == pytest.approx(1.5e-6, rel=0.01)
    assert out['buffer_store'] == pytest.approx(4.5e-12, rel=0.02)


def test_buffer_with_swapped_sign_fails(tmp_path):
    t, into_v1 = buffer_wave()
    write(tmp_path / 'buffer.txt', (t, -into_v1))
    with pytest.raises(fit.FitError):
        fit.fit_buffer(str(tmp_path))


def test_buffer_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.fit_buffer(str(tmp_path))
    (tmp_path / 'buffer.txt').write_text('0 1e-6\n1e-9 nan\n2e-9 zz\n')
    with pytest.raises(fit.FitError):
        fit.fit_buffer(str(tmp_path))


# hold thresholds and crossings

def test_hold_thresholds_are_read_each_way(tmp_path):
    t = np.arange(0, 560e-6, 50e-9)
    vin = np.interp(t, [0, 360e-6, 400e-6, 560e-6], [0, 3.6, 3.6, 2.0])
    up = t < 400e-6
    ready = np.where(up, vin > 2.86, vin > 2.72) * vin
    write(tmp_path / 'hold.txt', (t, vin, ready))
    out = fit.fit_hold(str(tmp_path))
    assert out['vin_on'] == pytest.approx(2.86, abs=0.005)
    assert out['vin_off'] == pytest.approx(2.72, abs=0.005)


def test_last_crossing_keeps_direction():
    t = np.linspace(0, 4, 401)
    x = np.sin(np.pi * t / 2)        # up through 0 at t = 0 and 4, down at t = 2
    assert fit.last_crossing(t[1:], x[1:], False) == pytest.approx(2.0, abs=1e-3)
    with pytest.raises(fit.FitError):
        fit.last_crossing(t[1:150], x[1:150], False)


def test_release_is_the_last_one():
    vin = np.linspace(0, 3.3, 331)
    ready = np.where((vin > 1.0) & (vin < 1.2), vin, 0) + np.where(vin > 2.86, vin, 0)
    assert fit.release_vin(vin, ready) == pytest.approx(2.87, abs=0.011)
    with pytest.raises(fit.FitError):
        fit.release_vin(vin, np.zeros_like(vin))
    with pytest.raises(fit.FitError):
        fit.release_vin(vin[200:], vin[200:])


# comparison

FIGURES = ('dev_lo_up_mv', 'dev_lo_down_mv', 'dev_hi_up_mv', 'dev_hi_down_mv', 'settle_up_light_us',
           'settle_up_full_us', 'settle_down_light_us', 'settle_down_full_us', 'release_vin_v')


def test_agreement_is_the_worst_step_in_either_order():
    transistors = dict.fromkeys(FIGURES, 10.0)
    first = dict(transistors, dev_lo_up_mv=12.0, dev_hi_down_mv=9.0)
    second = dict(transistors, dev_lo_up_mv=9.0, dev_hi_down_mv=12.0)
    assert fit.compare(first, transistors)['agreement_pct'] == pytest.approx(20.0)
    assert fit.compare(second, transistors)['agreement_pct'] == pytest.approx(20.0)
    half = dict(transistors, dev_lo_down_mv=5.0)
    assert fit.compare(half, transistors)['agreement_pct'] == pytest.approx(50.0)


def test_range_and_release_are_compared_one_by_one():
    transistors = dict.fromkeys(FIGURES, 4.0)
    model = dict(transistors, settle_down_light_us=5.0, release_vin_v=3.0)
    out = fit.compare(model, transistors)
    assert out['range_down_light_pct'] == pytest.approx(25.0)
    assert out['range_up_light_pct'] == 0
    assert out['release_pct'] == pytest.approx(25.0)


def test_spread_is_the_worst_in_either_order():
    a = {'x': 1.0, 'y': 2.0}
    b = {'x': 1.0, 'y': 2.1}
    assert fit.worst_spread(b, a) == pytest.approx(5.0)
    assert fit.worst_spread(a, b) == pytest.approx(100 * (1 - 2.0 / 2.1))


# tables

def test_resample_keeps_a_plane_and_holds_the_ends():
    x = np.array([0.0, 0.5, 2.0])
    y = np.array([0.0, 1.0])
    values = 3 * x[:, None] - 2 * y[None, :]
    gx, gy, table = fit.resample((x, y, values), ((-1.0, 2.0, 0.25), (0.0, 1.0, 0.5)))
    inside = gx >= 0
    expected = 3 * gx[inside, None] - 2 * gy[None, :]
    assert np.allclose(table[inside], expected)
    assert np.allclose(table[0], table[list(gx).index(0.0)])


def test_divider_pole_and_ratio(tmp_path):
    f = np.logspace(4, 8, 41)
    s = 2j * np.pi * f
    pole = 10e6
    fb_lo = (2 / 3) / (1 + s / (2 * np.pi * pole))
    fb_hi = (3 / 7) / (1 + s / (2 * np.pi * pole * 0.8))
    y = -(s * 400e-12 + 5e-6)
    complex_file(tmp_path / 'divider_ac.txt', f, [fb_lo, fb_hi, y, y])
    (tmp_path / 'divider_op.txt').write_text(
        'v(xdiv_lo.fb) = 1.2\nv(xdiv_hi.fb) = 1.2\ni(v.xdiv_lo.vvout) = -8.6e-6\ni(v.xdiv_hi.vvout) = -13.4e-6\n')
    out = fit.fit_divider(str(tmp_path))
    assert out['lo']['beta'] == pytest.approx(2 / 3, rel=1e-6)
    assert out['hi']['beta'] == pytest.approx(3 / 7, rel=1e-6)
    assert out['lo']['tau_fb'] == pytest.approx(1 / (2 * np.pi * pole), rel=0.03)
    assert out['hi']['tau_fb'] == pytest.approx(1 / (2 * np.pi * pole * 0.8), rel=0.03)
    assert out['lo']['cl'] == pytest.approx(400e-12, rel=0.01)
    assert out['lo']['g_divider'] == pytest.approx(8.6e-6 / 1.8, rel=1e-6)
