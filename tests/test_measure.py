"""Known answers for the bench measurements in benches/measure.py."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'benches'))
import measure  # noqa: E402


# loop gain and margins

def injections(loop, zin, zout):
    """What a voltage and a unit current injection see for a given loop gain and port impedances."""
    gain = loop * (zin + zout) / zin
    tv = gain + zout / zin
    ti = (1 + gain) * zin / zout
    return np.ones_like(loop), -tv, ti / (1 + ti)


def test_loop_gain_recovers_loaded_loop():
    f = np.logspace(2, 8, 400)
    loop = 1e4 / (1 + 1j * f / 100) / (1 + 1j * f / 2e6)
    zin = 1 / (2j * np.pi * f * 50e-15)
    zout = 1e5 + 0 * f
    vx, vy, iy = injections(loop, zin, zout)
    assert np.allclose(measure.loop_gain(vx, vy, iy), loop, rtol=1e-9)
    # the voltage injection alone is off where the forward side is not a high impedance
    tv = -vy / vx
    assert abs(tv[-1] / loop[-1]) > 2


def test_phase_margin_of_integrator_and_pole():
    f = np.logspace(3, 9, 4000)
    loop = (1e6 / (1j * f)) / (1 + 1j * f / 1e6)
    pm, gm, fc = measure.margins(f, loop)
    assert pm == pytest.approx(90 - math.degrees(math.atan(math.sqrt((math.sqrt(5) - 1) / 2))), abs=0.2)
    assert fc == pytest.approx(0.786e6, rel=0.02)


def test_gain_margin_of_three_poles():
    f = np.logspace(3, 9, 4000)
    loop = 4 / (1 + 1j * f / 1e6) ** 3
    pm, gm, _ = measure.margins(f, loop)
    assert gm == pytest.approx(20 * math.log10(2), abs=0.05)
    assert pm == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(4 ** (2 / 3) - 1))), abs=0.3)


def test_margins_reject_a_positive_feedback_sign():
    f = np.logspace(3, 9, 4000)
    loop = (1e6 / (1j * f)) / (1 + 1j * f / 1e6)
    pm, _, _ = measure.margins(f, loop)
    pm_flipped, _, _ = measure.margins(f, -loop)
    assert abs(pm_flipped - pm) > 90


def test_margins_fail_without_gain():
    f = np.logspace(3, 9, 100)
    with pytest.raises(measure.MeasureError):
        measure.margins(f, 0.5 / (1 + 1j * f / 1e6))


def test_local_margins_of_a_capacitive_loop():
    f = np.logspace(3, 9, 4000)
    s = 2j * np.pi * f
    w = 2 * np.pi * 1e6
    loop = (s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * 1e4)) * (w / s) / (1 + s / w)
    pm, _, fc = measure.local_margins(f, loop)
    # integrator and pole as above, plus the lead of the high-pass at the crossover
    lead = math.degrees(math.atan(1e4 / 0.786e6))
    assert pm == pytest.approx(51.83 + lead, abs=0.2)
    assert fc == pytest.approx(0.786e6, rel=0.02)


# waveforms

def step_response(zeta, t, start):
    wn = 2 * np.pi * 1e6
    wd = wn * math.sqrt(1 - zeta ** 2)
    tau = np.clip(t - start, 0, None)
    return -1e-4 * np.exp(-zeta * wn * tau) * np.sin(wd * tau)


def test_kick_ratio_of_a_damped_ring():
    t = np.linspace(0, 20e-6, 20001)
    for zeta in (0.2, 0.5):
        v = 1.8 + step_response(zeta, t, 5e-6)
        expected = math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))
        assert measure.kick_ratio(t, v, 5e-6, t[-1]) == pytest.approx(expected, rel=0.02)


def test_kick_ratio_of_a_ringing_output_is_one():
    t = np.linspace(0, 20e-6, 20001)
    v = 1.8 + 0.01 * np.sin(2 * np.pi * 1e6 * t)
    assert measure.kick_ratio(t, v, 5e-6, t[-1]) == 1.0


def test_kick_ratio_fails_without_a_response():
    t = np.linspace(0, 20e-6, 20001)
    with pytest.raises(measure.MeasureError):
        measure.kick_ratio(t, np.full_like(t, 1.8), 5e-6, t[-1])


def test_settle_time_and_deviation():
    t = np.linspace(0, 40e-6, 4001)
    v = np.where(t < 10e-6, 1.8, 2.8 - 1.0 * np.exp(-(t - 10e-6) / 1e-6))
    # within 1% of 2.8 V once exp(-x) < 0.028
    assert measure.settle_time(t, v, 10e-6, 2.8, 0.01) == pytest.approx(1e-6 * math.log(1 / 0.028), rel=0.01)
    down = np.where(t <= 10e-6, 1.8, 1.8 - 0.05 * np.exp(-(t - 10e-6) / 2e-6))
    assert measure.deviation(t, down, 5e-6, 10e-6, 30e-6) == pytest.approx(0.05, rel=0.01)
    up = np.where(t <= 10e-6, 1.8, 1.8 + 0.02 * np.exp(-(t - 10e-6) / 2e-6))
    assert measure.deviation(t, up, 5e-6, 10e-6, 30e-6) == pytest.approx(0.02, rel=0.01)


def test_settle_time_fails_when_never_settled():
    t = np.linspace(0, 40e-6, 4001)
    v = np.where(t < 10e-6, 1.8, 2.6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, v, 10e-6, 2.8, 0.01)


def test_rms_noise_of_white_density():
    f = np.logspace(1, 5, 401)
    assert measure.rms_noise(f, np.full_like(f, 100e-9), 10, 1e5) == pytest.approx(100e-9 * math.sqrt(1e5 - 10),
                                                                                  rel=1e-3)


# benches from files

def write(path, columns):
    np.savetxt(path, np.column_stack(columns))


def dc_files(folder, lo, hi):
    t = np.linspace(20e-6, 220e-6, 40)
    write(folder / 'dc_lo.txt', (t, lo))
    write(folder / 'dc_hi.txt', (t, hi))


def test_dc_picks_the_worst_point_in_either_order(tmp_path):
    lo = np.full(40, 1.8)
    hi = np.full(40, 2.8)
    lo[0], lo[-1] = 1.8 * 1.01, 1.8 * 0.97
    hi[0], hi[-1] = 2.8 * 0.99, 2.8 * 1.02
    dc_files(tmp_path, lo, hi)
    first = measure.bench_dc(tmp_path)
    dc_files(tmp_path, lo[::-1], hi[::-1])
    second = measure.bench_dc(tmp_path)
    for out in (first, second):
        assert out['err_lo_pct'] == pytest.approx(3.0, rel=1e-6)
        assert out['err_hi_pct'] == pytest.approx(2.0, rel=1e-6)


def test_iq_takes_the_larger_range_in_either_order(tmp_path):
    t = np.linspace(0, 30e-6, 301)
    for first, second in ((60e-6, 70e-6), (70e-6, 60e-6)):
        write(tmp_path / 'iq_lo.txt', (t, np.full_like(t, 1.8), t, np.full_like(t, -first), t, np.zeros_like(t)))
        write(tmp_path / 'iq_hi.txt', (t, np.full_like(t, 2.8), t, np.full_like(t, -second), t, np.zeros_like(t)))
        assert measure.bench_iq(tmp_path)['iq_ua'] == pytest.approx(70, rel=1e-6)


def test_function_takes_the_worst_checkpoint(tmp_path):
    t = np.linspace(0, 290e-6, 29001)
    v = np.where(t < 140e-6, 1.8, 2.8)
    v = np.where((t > 80e-6) & (t < 96e-6), 1.8 * 1.015, v)
    v = np.where(t > 270e-6, 2.8 * 0.99, v)
    write(tmp_path / 'function.txt', (t, v))
    assert measure.bench_function(tmp_path)['err_max_pct'] == pytest.approx(1.5, rel=1e-3)


def test_operating_point_check(tmp_path):
    (tmp_path / 'op.txt').write_text('v(vout) = 1.8100e+00\n')
    measure.check_operating_point(tmp_path / 'op.txt', 1.8)
    (tmp_path / 'op.txt').write_text('v(vout) = 4.6578e+00\n')
    with pytest.raises(measure.MeasureError):
        measure.check_operating_point(tmp_path / 'op.txt', 1.8)
    (tmp_path / 'op.txt').write_text('v(fb) = 1.2\n')
    with pytest.raises(measure.MeasureError):
        measure.check_operating_point(tmp_path / 'op.txt', 1.8)


def test_dc_fails_on_a_short_ramp(tmp_path):
    t = np.linspace(20e-6, 150e-6, 40)
    write(tmp_path / 'dc_lo.txt', (t, np.full(40, 1.8)))
    write(tmp_path / 'dc_hi.txt', (t, np.full(40, 2.8)))
    with pytest.raises(measure.MeasureError):
        measure.bench_dc(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.bench_dc(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / 'yield.txt').write_text('0 2.8\n1e-6 oops\n2e-6 2.8\n')
    with pytest.raises(measure.MeasureError):
        measure.bench_yield(tmp_path)
    write(tmp_path / 'yield.txt', (np.linspace(0, 1, 10), np.full(10, np.nan)))
    with pytest.raises(measure.MeasureError):
        measure.bench_yield(tmp_path)


def noise_files(folder, devices):
    f = np.logspace(1, 5, 41)
    for name, nominal in (('lo', 1.8), ('hi', 2.8)):
        (folder / f'noise_op_{name}.txt').write_text(f'v(vout) = {nominal}\n')
        write(folder / f'noise_{name}.txt', (f, np.full_like(f, 1e-7)))
        (folder / f'noise_{name}_devices.txt').write_text(devices)


def test_noise_devices_file_must_hold_its_total(tmp_path):
    noise_files(tmp_path, 'inoise_total = 1e-6\n')
    with pytest.raises(measure.MeasureError):
        measure.bench_noise(tmp_path)


def test_noise_counts_nan_devices(tmp_path):
    noise_files(tmp_path, 'onoise_total = 3e-5\nonoise_total.m.xdut.xsw.msky130_fd_pr__nfet_g5v0d10v5 = -nan\n'
                          'onoise_total.m.xdut.xsw.msky130_fd_pr__nfet_g5v0d10v5.id = -nan\n')
    out = measure.bench_noise(tmp_path)
    assert out['bad_devices'] == 1
    assert out['vn_lo_uvrms'] > 1e6 * 1e-7 * math.sqrt(1e5 - 10)


def test_main_exits_nonzero_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv('SIGNOFF_DIR', str(tmp_path))
    assert measure.main(['measure.py', 'glitch']) == 1
    assert measure.main(['measure.py', 'nokit']) == 2
