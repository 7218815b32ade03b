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


def integrator_and_pole(f):
    return (1e6 / (1j * f)) / (1 + 1j * f / 1e6)


# |T| = 1 where x^2 (1 + x^2) = 1, x = f / 1 MHz
INTEGRATOR_FC = 1e6 * math.sqrt((math.sqrt(5) - 1) / 2)


def test_phase_margin_of_integrator_and_pole():
    f = np.logspace(3, 9, 4000)
    pm, gm, fc = measure.margins(f, integrator_and_pole(f))
    assert pm == pytest.approx(90 - math.degrees(math.atan(INTEGRATOR_FC / 1e6)), abs=0.2)
    assert fc == pytest.approx(INTEGRATOR_FC, rel=0.002)


def test_crossover_is_interpolated_between_sweep_points():
    # 20 points a decade, as the loop bench sweeps: the point below the crossing is 0.708 MHz
    f = np.logspace(3, 9, 121)
    _, _, fc = measure.margins(f, integrator_and_pole(f))
    assert f[f < INTEGRATOR_FC][-1] < 0.95 * INTEGRATOR_FC
    assert fc == pytest.approx(INTEGRATOR_FC, rel=0.005)


def test_gain_margin_of_three_poles():
    f = np.logspace(3, 9, 4000)
    loop = 4 / (1 + 1j * f / 1e6) ** 3
    pm, gm, fc = measure.margins(f, loop)
    assert gm == pytest.approx(20 * math.log10(2), abs=0.05)
    x = math.sqrt(4 ** (2 / 3) - 1)
    assert pm == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.3)
    assert fc == pytest.approx(1e6 * x, rel=0.002)


@pytest.mark.parametrize('make', [integrator_and_pole,
                                  lambda f: 4 / (1 + 1j * f / 1e6) ** 3,
                                  lambda f: 1e3 / (1 + 1j * f / 1e3) / (1 + 1j * f / 3e6)])
def test_margins_reject_a_loop_of_the_wrong_sign(make):
    f = np.logspace(3, 9, 4000)
    measure.margins(f, make(f))
    with pytest.raises(measure.MeasureError, match='wrong sign'):
        measure.margins(f, -make(f))


def test_margins_fail_without_gain():
    f = np.logspace(3, 9, 100)
    with pytest.raises(measure.MeasureError):
        measure.margins(f, 0.5 / (1 + 1j * f / 1e6))


# load kick on a closed loop

def closed_loop_kick(sigma, w0, k1, k0, t, kick, width=20e-9, scale=1e-4):
    """VOUT of a plant 1/(s^2 - 2 sigma s + w0^2) under feedback u = -(k1 s + k0) x, kicked by a
    unit pulse of the given width; exact discretization of the closed loop."""
    a = np.array([[0.0, 1.0], [-(w0 ** 2 + k0), 2 * sigma - k1]])
    dt = t[1] - t[0]
    lam, vec = np.linalg.eig(a)
    phi = (vec @ np.diag(np.exp(lam * dt)) @ np.linalg.inv(vec)).real
    gamma = np.linalg.solve(a, (phi - np.eye(2)) @ np.array([0.0, 1.0]))
    state = np.zeros(2)
    x = np.zeros_like(t)
    for k in range(len(t) - 1):
        push = 1.0 if kick <= t[k] < kick + width else 0.0
        state = phi @ state + gamma * push
        x[k + 1] = state[0]
    return 1.8 - scale * x / np.max(np.abs(x[t < kick + 2e-6]))


def test_kick_ratio_with_an_unstable_open_loop_and_a_damped_closed_loop():
    sigma, w0 = 2 * np.pi * 0.1e6, 2 * np.pi * 0.3e6
    assert np.all(np.roots([1, -2 * sigma, w0 ** 2]).real > 0)
    wn, zeta = 2 * np.pi * 1e6, 0.4
    k1, k0 = 2 * zeta * wn + 2 * sigma, wn ** 2 - w0 ** 2
    poles = np.roots([1, k1 - 2 * sigma, w0 ** 2 + k0])
    expected = math.exp(math.pi * poles[0].real / abs(poles[0].imag))
    assert expected == pytest.approx(math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2)))
    t = np.arange(0, 20e-6, 2e-9)
    v = closed_loop_kick(sigma, w0, k1, k0, t, 5e-6)
    assert measure.kick_ratio(t, v, 5e-6, t[-1]) == pytest.approx(expected, rel=0.02)


def test_kick_ratio_of_an_unstable_closed_loop_is_one_or_more():
    sigma, w0 = 2 * np.pi * 0.1e6, 2 * np.pi * 0.3e6
    wn = 2 * np.pi * 1e6
    k1, k0 = 2 * sigma - 2 * 0.05 * wn, wn ** 2 - w0 ** 2
    assert np.all(np.roots([1, k1 - 2 * sigma, w0 ** 2 + k0]).real > 0)
    t = np.arange(0, 20e-6, 2e-9)
    v = closed_loop_kick(sigma, w0, k1, k0, t, 5e-6)
    assert measure.kick_ratio(t, v, 5e-6, t[-1]) >= 1


def ring(zeta, t, start):
    wn = 2 * np.pi * 1e6
    wd = wn * math.sqrt(1 - zeta ** 2)
    tau = np.clip(t - start, 0, None)
    return -1e-4 * np.exp(-zeta * wn * tau) * np.sin(wd * tau)


def test_kick_ratio_of_a_damped_ring():
    t = np.linspace(0, 20e-6, 20001)
    for zeta in (0.2, 0.5):
        v = 1.8 + ring(zeta, t, 5e-6)
        expected = math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))
        assert measure.kick_ratio(t, v, 5e-6, t[-1]) == pytest.approx(expected, rel=0.02)


def test_kick_ratio_takes_the_largest_later_peak_in_either_order():
    t = np.linspace(0, 20e-6, 20001)
    lobe = np.sin(np.pi * np.clip((t - 5e-6) / 1e-6, 0, 1))

    def shifted(k):
        return np.interp(t - 1e-6 * k, t, lobe, left=0)

    for second, fourth in ((0.2, 0.4), (0.4, 0.2)):
        e = -shifted(0) + second * shifted(1) - 0.1 * shifted(2) + fourth * shifted(3)
        assert measure.kick_ratio(t, 1.8 + 1e-4 * e, 5e-6, t[-1]) == pytest.approx(0.4, rel=1e-3)


def test_kick_ratio_skips_a_small_blip_ahead_of_the_first_peak():
    t = np.linspace(0, 20e-6, 20001)
    v = 1.8 + ring(0.5, t, 5.1e-6) + np.where((t > 5e-6) & (t < 5.05e-6), 1e-5, 0)
    expected = math.exp(-0.5 * math.pi / math.sqrt(0.75))
    assert measure.kick_ratio(t, v, 5e-6, t[-1]) == pytest.approx(expected, rel=0.02)


def test_kick_ratio_of_a_ringing_output_is_one():
    t = np.linspace(0, 20e-6, 20001)
    v = 1.8 + 0.01 * np.sin(2 * np.pi * 1e6 * t)
    assert measure.kick_ratio(t, v, 5e-6, t[-1]) == 1.0


def test_kick_ratio_fails_without_a_response():
    t = np.linspace(0, 20e-6, 20001)
    with pytest.raises(measure.MeasureError):
        measure.kick_ratio(t, np.full_like(t, 1.8), 5e-6, t[-1])


# damping of the ring after a kick

def damped(t, start, zeta, f, amplitude=1e-4, phase=0.3):
    """A ring of damping zeta and ringing frequency f (Hz) from start."""
    wd = 2 * np.pi * f
    sigma = zeta * wd / math.sqrt(1 - zeta ** 2)
    tau = np.clip(t - start, 0, None)
    return np.where(t >= start, -amplitude * np.exp(-sigma * tau) * np.sin(wd * tau + phase), 0)


def slow_trend(t, start, amplitude=4e-5, tau=1.5e-6):
    return np.where(t >= start, amplitude * np.exp(-np.clip(t - start, 0, None) / tau), 0)


RING_T = np.arange(19e-6, 24e-6, 1e-9)


def test_ring_damping_recovers_known_rings():
    noise = np.random.default_rng(3).normal(0, 3e-7, RING_T.size)
    for zeta in (0.25, 0.6):
        clean = 1.2 + damped(RING_T, 20e-6, zeta, 12.5e6) + slow_trend(RING_T, 20e-6)
        for v, tolerance in ((clean, 0.01), (clean + noise, 0.03)):
            fitted, f = measure.ring_damping(RING_T, v, 20.02e-6, 23.02e-6)
            assert fitted == pytest.approx(zeta, rel=tolerance)
            assert f == pytest.approx(12.5e6, rel=tolerance)


def test_ring_damping_takes_the_less_damped_ring_in_either_order():
    for fast, slow in ((0.3, 0.6), (0.6, 0.3)):
        v = (2.8 + damped(RING_T, 20e-6, fast, 12e6) + damped(RING_T, 20e-6, slow, 3e6, amplitude=6e-5)
             + slow_trend(RING_T, 20e-6))
        zeta, f = measure.ring_damping(RING_T, v, 20.02e-6, 23.02e-6)
        assert zeta == pytest.approx(0.3, rel=0.02)
        assert f == pytest.approx(12e6 if fast < slow else 3e6, rel=0.02)


def test_ring_damping_fails_without_a_ring():
    v = 1.8 - 1e-4 * np.exp(-np.clip(RING_T - 20e-6, 0, None) / 80e-9) * (RING_T >= 20e-6) + slow_trend(RING_T, 20e-6)
    noise = np.random.default_rng(4).normal(0, 3e-7, RING_T.size)
    for x in (v, v + noise):
        with pytest.raises(measure.MeasureError, match='no ring'):
            measure.ring_damping(RING_T, x, 20.02e-6, 23.02e-6)


def test_ring_damping_fails_on_a_poor_fit():
    # noise of 3% of the ring's amplitude
    v = 1.8 + damped(RING_T, 20e-6, 0.3, 12.5e6) + np.random.default_rng(5).normal(0, 3e-6, RING_T.size)
    with pytest.raises(measure.MeasureError, match='poor fit'):
        measure.ring_damping(RING_T, v, 20.02e-6, 23.02e-6)


def test_ring_damping_fails_on_missing_or_broken_samples():
    v = 1.8 + damped(RING_T, 20e-6, 0.3, 12.5e6)
    with pytest.raises(measure.MeasureError, match='no samples'):
        measure.ring_damping(RING_T, v, 22e-6, 25e-6)
    with pytest.raises(measure.MeasureError, match='no response'):
        measure.ring_damping(RING_T, np.full_like(RING_T, 1.8), 20.02e-6, 23.02e-6)
    with pytest.raises(measure.MeasureError, match='not finite'):
        measure.ring_damping(RING_T, np.where(RING_T > 21e-6, np.nan, v), 20.02e-6, 23.02e-6)


# waveforms

def test_settle_time_and_deviation():
    t = np.linspace(0, 40e-6, 4001)
    v = np.where(t < 10e-6, 1.8, 2.8 - 1.0 * np.exp(-(t - 10e-6) / 1e-6))
    # within 1% of 2.8 V once exp(-x) < 0.028
    assert measure.settle_time(t, v, 10e-6, 2.8, 0.01) == pytest.approx(1e-6 * math.log(1 / 0.028), rel=0.01)
    down = np.where(t <= 10e-6, 1.8, 1.8 - 0.05 * np.exp(-(t - 10e-6) / 2e-6))
    assert measure.deviation(t, down, 5e-6, 10e-6, 30e-6) == pytest.approx(0.05, rel=0.01)
    up = np.where(t <= 10e-6, 1.8, 1.8 + 0.02 * np.exp(-(t - 10e-6) / 2e-6))
    assert measure.deviation(t, up, 5e-6, 10e-6, 30e-6) == pytest.approx(0.02, rel=0.01)


def test_settle_time_stops_at_its_window():
    t = np.linspace(0, 40e-6, 4001)
    v = np.where(t < 10e-6, 1.8, 2.8 - 1.0 * np.exp(-(t - 10e-6) / 1e-6))
    v = np.where(t > 25e-6, 1.8, v)
    assert measure.settle_time(t, v, 10e-6, 2.8, 0.01, 25e-6) == pytest.approx(1e-6 * math.log(1 / 0.028),
                                                                                rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, v, 10e-6, 2.8, 0.01)


def test_settle_time_fails_when_never_settled():
    t = np.linspace(0, 40e-6, 4001)
    v = np.where(t < 10e-6, 1.8, 2.6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, v, 10e-6, 2.8, 0.01)


def test_rise_time_to_ninety_percent():
    t = np.linspace(0, 40e-6, 40001)
    x = np.where(t < 1e-6, 0, 1e-6 * (1 - np.exp(-(t - 1e-6) / 2e-6)))
    assert measure.rise_time(t, x, 1e-6, 1e-6, 0.9) == pytest.approx(2e-6 * math.log(10), rel=1e-3)
    # a dip below 90% after the first crossing counts
    dipped = np.where((t > 20e-6) & (t < 22e-6), 0.5e-6, x)
    assert measure.rise_time(t, dipped, 1e-6, 1e-6, 0.9) == pytest.approx(21e-6, abs=2e-9)
    with pytest.raises(measure.MeasureError):
        measure.rise_time(t, np.where(t > 39e-6, 0, x), 1e-6, 1e-6, 0.9)


def test_check_regulated_band():
    t = np.linspace(0, 10e-6, 101)
    measure.check_regulated(t, np.full_like(t, 1.8 * 1.029), 0, 10e-6, 1.8)
    measure.check_regulated(t, np.full_like(t, 2.8 * 0.971), 0, 10e-6, 2.8)
    for bad in (1.8 * 1.031, 1.8 * 0.969):
        with pytest.raises(measure.MeasureError):
            measure.check_regulated(t, np.where(t > 5e-6, bad, 1.8), 0, 10e-6, 1.8)


def test_rms_noise_of_white_density():
    f = np.logspace(1, 5, 401)
    assert measure.rms_noise(f, np.full_like(f, 100e-9), 10, 1e5) == pytest.approx(100e-9 * math.sqrt(1e5 - 10),
                                                                                  rel=1e-3)


# files as the decks write them

def write(path, columns):
    np.savetxt(path, np.column_stack(columns))


def write_output(path, t, vout, vin=3.3, *extra):
    """A transient file: v(vout), v(vin), then any further vectors, each beside its own time column."""
    columns = [t, vout, t, np.broadcast_to(vin, t.shape)]
    for x in extra:
        columns += [t, x]
    write(path, columns)


def test_output_must_stay_between_ground_and_vin(tmp_path):
    t = np.linspace(0, 10e-6, 101)
    vin = np.linspace(0, 3.3, 101)
    write_output(tmp_path / 'run.txt', t, 0.5 * vin, vin)
    times, vout, rest = measure.read_output(tmp_path / 'run.txt')
    assert vout[-1] == pytest.approx(1.65) and rest == []
    for vout in (np.where(t > 5e-6, -0.11, 0.5 * vin), np.where(t > 5e-6, vin + 0.01, 0.5 * vin)):
        write_output(tmp_path / 'run.txt', t, vout, vin)
        with pytest.raises(measure.MeasureError, match='outside'):
            measure.read_output(tmp_path / 'run.txt')
    write_output(tmp_path / 'run.txt', t, np.full_like(t, -0.09), vin)
    measure.read_output(tmp_path / 'run.txt')
    # microvolts above VIN near 0 V, as a uic start gives, pass; 2 mV does not
    write_output(tmp_path / 'run.txt', t, vin + 0.5e-3, vin)
    measure.read_output(tmp_path / 'run.txt')
    write_output(tmp_path / 'run.txt', t, np.where(t > 5e-6, vin + 2e-3, vin), vin)
    with pytest.raises(measure.MeasureError, match='outside'):
        measure.read_output(tmp_path / 'run.txt')


def test_output_file_without_vin_fails(tmp_path):
    t = np.linspace(0, 10e-6, 101)
    write(tmp_path / 'run.txt', (t, np.full_like(t, 1.8)))
    with pytest.raises(measure.MeasureError):
        measure.read_output(tmp_path / 'run.txt')


def test_operating_point_check(tmp_path):
    path = tmp_path / 'op.txt'
    path.write_text('v(vout) = 1.8100e+00\nv(vin) = 3.3e+00\n')
    measure.check_operating_point(path, 1.8)
    for text in ('v(vout) = 4.6578e+00\nv(vin) = 3.3e+00\n',   # above VIN
                 'v(vout) = 1.7400e+00\nv(vin) = 3.3e+00\n',   # 3.3% low
                 'v(vout) = -1.5e-01\nv(vin) = 3.3e+00\n',
                 'v(vout) = 1.8100e+00\n',                     # no v(vin)
                 'v(vout) = nan\nv(vin) = 3.3e+00\n',
                 'v(vout) = 1.8100e+00\nv(vin) = 3.3e+00 V\n',  # garbled
                 'v(fb) = 1.2\n'):
        path.write_text(text)
        with pytest.raises(measure.MeasureError):
            measure.check_operating_point(path, 1.8)


def dc_files(folder, lo, hi):
    t = np.linspace(0, 220e-6, 45)
    write_output(folder / 'dc_lo.txt', t, np.r_[np.full(4, 1.8), lo, 1.8])
    write_output(folder / 'dc_hi.txt', t, np.r_[np.full(4, 2.8), hi, 2.8])


def test_dc_picks_the_worst_point_in_either_order(tmp_path):
    lo = np.full(40, 1.8)
    hi = np.full(40, 2.8)
    lo[5], lo[-5] = 1.8 * 1.01, 1.8 * 0.97
    hi[5], hi[-5] = 2.8 * 0.99, 2.8 * 1.02
    dc_files(tmp_path, lo, hi)
    first = measure.bench_dc(tmp_path)
    dc_files(tmp_path, lo[::-1], hi[::-1])
    second = measure.bench_dc(tmp_path)
    for out in (first, second):
        assert out['err_lo_pct'] == pytest.approx(3.0, rel=1e-6)
        assert out['err_hi_pct'] == pytest.approx(2.0, rel=1e-6)


def test_dc_fails_on_a_short_ramp(tmp_path):
    t = np.linspace(0, 150e-6, 40)
    write_output(tmp_path / 'dc_lo.txt', t, np.full(40, 1.8))
    write_output(tmp_path / 'dc_hi.txt', t, np.full(40, 2.8))
    with pytest.raises(measure.MeasureError):
        measure.bench_dc(tmp_path)


def test_dc_fails_without_regulation_before_the_ramp(tmp_path):
    t = np.linspace(0, 220e-6, 2201)
    write_output(tmp_path / 'dc_lo.txt', t, np.where(t < 20e-6, 1.2, 1.8))
    write_output(tmp_path / 'dc_hi.txt', t, np.full_like(t, 2.8))
    with pytest.raises(measure.MeasureError, match='not regulating'):
        measure.bench_dc(tmp_path)


def test_iq_takes_the_larger_range_in_either_order(tmp_path):
    t = np.linspace(0, 30e-6, 301)
    for first, second in ((60e-6, 70e-6), (70e-6, 60e-6)):
        write_output(tmp_path / 'iq_lo.txt', t, np.full_like(t, 1.8), 3.3, np.full_like(t, -first), np.zeros_like(t))
        write_output(tmp_path / 'iq_hi.txt', t, np.full_like(t, 2.8), 3.3, np.full_like(t, -second), np.zeros_like(t))
        assert measure.bench_iq(tmp_path)['iq_ua'] == pytest.approx(70, rel=1e-6)


def test_iq_fails_when_not_regulating(tmp_path):
    t = np.linspace(0, 30e-6, 301)
    write_output(tmp_path / 'iq_lo.txt', t, np.full_like(t, 1.7), 3.3, np.full_like(t, -6e-5), np.zeros_like(t))
    write_output(tmp_path / 'iq_hi.txt', t, np.full_like(t, 2.8), 3.3, np.full_like(t, -6e-5), np.zeros_like(t))
    with pytest.raises(measure.MeasureError):
        measure.bench_iq(tmp_path)


def function_wave(t, lo_up=0.04, lo_down=0.05, hi_up=0.03, hi_down=0.06):
    """1.8 V until the range change at 140 us, then 2.8 V, with a decaying dip or bump at each load
    edge of the deck: up at 60 and 200 us, down at 100 and 240 us."""
    v = np.where(t < 140e-6, 1.8, 2.8)
    for edge, size in ((60e-6, -lo_up), (100e-6, lo_down), (200e-6, -hi_up), (240e-6, hi_down)):
        v = v + np.where(t > edge, size * np.exp(-np.clip(t - edge, 0, None) / 2e-6), 0)
    return v


def write_function(path, t, v):
    load = np.interp(t, [0, 60e-6, 70e-6, 100e-6, 110e-6, 200e-6, 210e-6, 240e-6, 250e-6, 290e-6],
                     [50e-6, 50e-6, 2e-3, 2e-3, 50e-6, 50e-6, 2e-3, 2e-3, 50e-6, 50e-6])
    write_output(path, t, v, 3.3, load, np.where(t > 140e-6, 1.8, 0))


def test_function_takes_the_worst_checkpoint(tmp_path):
    t = np.linspace(0, 290e-6, 29001)
    v = np.where(t < 140e-6, 1.8, 2.8)
    v = np.where((t > 80e-6) & (t < 96e-6), 1.8 * 1.015, v)
    v = np.where(t > 270e-6, 2.8 * 0.99, v)
    write_function(tmp_path / 'function.txt', t, v)
    assert measure.bench_function(tmp_path)['err_max_pct'] == pytest.approx(1.5, rel=1e-3)


def test_function_settled_outputs_and_step_deviations(tmp_path):
    t = np.linspace(0, 290e-6, 29001)
    v = function_wave(t) + np.where(t < 140e-6, 0.002, -0.003)
    write_function(tmp_path / 'function.txt', t, v)
    out = measure.bench_function(tmp_path)
    assert out['vout_lo_v'] == pytest.approx(1.802, abs=1e-5)
    assert out['vout_hi_v'] == pytest.approx(2.797, abs=1e-5)
    for key, size in (('lo_up', 40), ('lo_down', 50), ('hi_up', 30), ('hi_down', 60)):
        assert out[f'dev_{key}_mv'] == pytest.approx(size, rel=0.01)
    # the same steps in the other order of size
    write_function(tmp_path / 'function.txt', t, function_wave(t, 0.06, 0.03, 0.05, 0.04))
    out = measure.bench_function(tmp_path)
    assert [round(out[f'dev_{k}_mv']) for k in ('lo_up', 'lo_down', 'hi_up', 'hi_down')] == [60, 30, 50, 40]


def test_function_fails_when_a_checkpoint_is_not_regulating(tmp_path):
    t = np.linspace(0, 290e-6, 29001)
    v = np.where(t < 140e-6, 1.8, 2.8)
    write_function(tmp_path / 'function.txt', t, np.where(t > 270e-6, 2.8 * 0.96, v))
    with pytest.raises(measure.MeasureError, match='not regulating'):
        measure.bench_function(tmp_path)


def test_function_fails_without_the_load_and_range_columns(tmp_path):
    t = np.linspace(0, 290e-6, 29001)
    write_output(tmp_path / 'function.txt', t, function_wave(t))
    with pytest.raises(measure.MeasureError, match='columns'):
        measure.bench_function(tmp_path)


def step_files(folder, name, lo, hi):
    t = np.linspace(0, 100e-6, 20001)
    write_output(folder / f'{name}_lo.txt', t, lo(t))
    write_output(folder / f'{name}_hi.txt', t, hi(t))


def load_wave(nominal, up_dip, down_bump, up_edge=20e-6, down_edge=60e-6):
    def wave(t):
        up = np.where(t > up_edge, -up_dip * np.exp(-(t - up_edge) / 2e-6), 0)
        down = np.where(t > down_edge, down_bump * np.exp(-(t - down_edge) / 2e-6), 0)
        return nominal + up + down
    return wave


def test_load_step_deviation_and_regulation(tmp_path):
    # the deck's edges start at 20 and 80 us
    step_files(tmp_path, 'load_step', load_wave(1.8, 0.1, 0.05, 20e-6, 80e-6), load_wave(2.8, 0.03, 0.04, 20e-6, 80e-6))
    out = measure.bench_load_step(tmp_path)
    assert out['dev_lo_up_mv'] == pytest.approx(100, rel=5e-3)
    assert out['dev_lo_down_mv'] == pytest.approx(50, rel=5e-3)
    assert out['dev_hi_up_mv'] == pytest.approx(30, rel=5e-3)
    assert out['dev_hi_down_mv'] == pytest.approx(40, rel=5e-3)
    # settled, but 4% low before the step
    step_files(tmp_path, 'load_step', lambda t: np.full_like(t, 1.8 * 0.96), load_wave(2.8, 0.03, 0.04))
    with pytest.raises(measure.MeasureError, match='not regulating'):
        measure.bench_load_step(tmp_path)


def test_fast_step_extremes_and_settling(tmp_path):
    step_files(tmp_path, 'fast_step', load_wave(1.8, 0.25, 0.12), load_wave(2.8, 0.1, 0.15))
    out = measure.bench_fast_step(tmp_path)
    assert out['min_lo_up_v'] == pytest.approx(1.55, abs=1e-3)
    assert out['max_lo_up_v'] == pytest.approx(1.8, abs=1e-6)
    assert out['min_lo_down_v'] == pytest.approx(1.8, abs=1e-6)
    assert out['max_lo_down_v'] == pytest.approx(1.92, abs=1e-3)
    assert out['min_hi_up_v'] == pytest.approx(2.7, abs=1e-3)
    assert out['max_hi_down_v'] == pytest.approx(2.95, abs=1e-3)
    # within 1% once the exponential falls below 0.01 nominal
    assert out['settle_lo_up_us'] == pytest.approx(2 * math.log(0.25 / 0.018), abs=0.03)
    assert out['settle_lo_down_us'] == pytest.approx(2 * math.log(0.12 / 0.018), abs=0.03)
    assert out['settle_hi_up_us'] == pytest.approx(2 * math.log(0.1 / 0.028), abs=0.03)
    assert out['settle_hi_down_us'] == pytest.approx(2 * math.log(0.15 / 0.028), abs=0.03)


def decaying_sine(edge, amplitude, period, tau):
    """A sine of the given sign and amplitude from the edge on, decaying with tau."""
    def wave(t, nominal=1.8):
        x = np.clip(t - edge, 0, None)
        return nominal + amplitude * np.where(t > edge, np.sin(2 * np.pi * x / period), 0) * np.exp(-x / tau)
    return wave


def sine_extremes(amplitude, period, tau):
    """Highest and lowest excursion of decaying_sine: its first peak, where tan(w x) = w tau, and the
    opposite one half a period later."""
    w = 2 * np.pi / period
    x = math.atan(tau * w) / w
    first = abs(amplitude) * math.sin(w * x) * math.exp(-x / tau)
    second = first * math.exp(-math.pi / w / tau)
    return (first, second) if amplitude > 0 else (second, first)


def test_fast_step_picks_either_extreme_of_a_ring(tmp_path):
    for sign in (1, -1):
        wave = decaying_sine(20e-6, sign * 0.1, 2e-6, 3e-6)
        step_files(tmp_path, 'fast_step', wave, lambda t: wave(t, 2.8))
        out = measure.bench_fast_step(tmp_path)
        high, low = sine_extremes(sign * 0.1, 2e-6, 3e-6)
        assert out['max_lo_up_v'] == pytest.approx(1.8 + high, abs=2e-4)
        assert out['min_lo_up_v'] == pytest.approx(1.8 - low, abs=2e-4)


def test_fast_step_fails_unregulated_before_a_step(tmp_path):
    step_files(tmp_path, 'fast_step', lambda t: np.where(t < 20e-6, 1.7, 1.8), load_wave(2.8, 0.1, 0.15))
    with pytest.raises(measure.MeasureError, match='not regulating'):
        measure.bench_fast_step(tmp_path)


def test_fast_step_leaves_out_a_settling_time_that_never_comes(tmp_path, capsys):
    # 1.7% low until the next edge, as a sample with a large offset sits at 2 mA
    step_files(tmp_path, 'fast_step', lambda t: np.where((t > 20e-6) & (t <= 60e-6), 1.77, 1.8),
               load_wave(2.8, 0.1, 0.15))
    out = measure.bench_fast_step(tmp_path)
    assert 'settle_lo_up_us' not in out
    assert 'not within 1%' in capsys.readouterr().out
    assert out['min_lo_up_v'] == pytest.approx(1.77)
    assert out['max_lo_up_v'] == pytest.approx(1.8)
    assert out['settle_lo_down_us'] == pytest.approx(0, abs=0.01)
    assert out['settle_hi_up_us'] == pytest.approx(2 * math.log(0.1 / 0.028), abs=0.03)


def edge_wave(nominal, dip, bump, tau=0.5e-6):
    """A dip after the up edge at 5 us and a bump after the down edge at 15 us."""
    def wave(t):
        up = np.where(t > 5e-6, -dip * np.exp(-(t - 5e-6) / tau), 0)
        down = np.where(t > 15e-6, bump * np.exp(-(t - 15e-6) / tau), 0)
        return nominal + up + down
    return wave


def test_fast_edge_extremes_and_settling(tmp_path):
    step_files(tmp_path, 'fast_edge', edge_wave(1.8, 0.3, 0.12), edge_wave(2.8, 0.1, 0.25, 1e-6))
    out = measure.bench_fast_edge(tmp_path)
    # the first sample after each edge is 5 ns in, 1% into a 0.5 us decay
    assert out['min_lo_up_v'] == pytest.approx(1.5, abs=4e-3)
    assert out['max_lo_up_v'] == pytest.approx(1.8, abs=1e-6)
    assert out['min_lo_down_v'] == pytest.approx(1.8, abs=1e-6)
    assert out['max_lo_down_v'] == pytest.approx(1.92, abs=2e-3)
    assert out['min_hi_up_v'] == pytest.approx(2.7, abs=1e-3)
    assert out['max_hi_down_v'] == pytest.approx(3.05, abs=2e-3)
    assert out['settle_lo_up_us'] == pytest.approx(0.5 * math.log(0.3 / 0.018), abs=0.01)
    assert out['settle_lo_down_us'] == pytest.approx(0.5 * math.log(0.12 / 0.018), abs=0.01)
    assert out['settle_hi_up_us'] == pytest.approx(math.log(0.1 / 0.028), abs=0.01)
    assert out['settle_hi_down_us'] == pytest.approx(math.log(0.25 / 0.028), abs=0.01)


def test_fast_edge_picks_either_extreme_of_a_ring(tmp_path):
    for sign in (1, -1):
        wave = decaying_sine(15e-6, sign * 0.2, 0.4e-6, 0.2e-6)
        step_files(tmp_path, 'fast_edge', wave, lambda t: wave(t, 2.8))
        out = measure.bench_fast_edge(tmp_path)
        high, low = sine_extremes(sign * 0.2, 0.4e-6, 0.2e-6)
        assert out['max_hi_down_v'] == pytest.approx(2.8 + high, abs=1e-3)
        assert out['min_hi_down_v'] == pytest.approx(2.8 - low, abs=1e-3)
        assert out['min_hi_up_v'] == pytest.approx(2.8, abs=1e-6)


def test_fast_edge_fails_unregulated_before_the_down_edge(tmp_path):
    step_files(tmp_path, 'fast_edge', edge_wave(1.8, 0.3, 0.12),
               lambda t: np.where((t > 11e-6) & (t < 15e-6), 2.7, 2.8))
    with pytest.raises(measure.MeasureError, match='not regulating between 10 and 15 us'):
        measure.bench_fast_edge(tmp_path)


def check_missing_and_garbled(folder, bench, lo, hi, broken):
    """The bench fails with no files, and with files whose range named by broken holds a NaN."""
    run = getattr(measure, f'bench_{bench}')
    with pytest.raises(measure.MeasureError, match='missing'):
        run(folder)
    step_files(folder, bench, lo, hi)
    nominal = 1.8 if broken == 'lo' else 2.8
    (folder / f'{bench}_{broken}.txt').write_text(f'0 {nominal} 0 3.3\n1e-6 nan 1e-6 3.3\n2e-6 {nominal} 2e-6 3.3\n')
    with pytest.raises(measure.MeasureError, match='not finite'):
        run(folder)


def test_fast_edge_fails_on_a_missing_or_garbled_file(tmp_path):
    check_missing_and_garbled(tmp_path, 'fast_edge', edge_wave(1.8, 0.3, 0.12), edge_wave(2.8, 0.1, 0.25), 'hi')


def range_wave(t, edge, start, end, under, tau):
    """start until the edge, then end less an error that starts at under and decays with tau."""
    return np.where(t > edge, end - under * np.exp(-np.clip(t - edge, 0, None) / tau), start)


def range_change_files(folder, light_tau, full_down_tau):
    t = np.linspace(0, 40e-6, 2001)
    write_output(folder / 'range_change_light.txt', t, range_wave(t, 10e-6, 2.8, 1.8, 0.5, light_tau))
    t = np.linspace(0, 70e-6, 3501)
    v = np.where(t <= 40e-6, range_wave(t, 10e-6, 1.8, 2.8, 1.0, 1e-6), range_wave(t, 40e-6, 2.8, 1.8, -1.0, full_down_tau))
    write_output(folder / 'range_change_full.txt', t, v)


def test_range_change_known_answers(tmp_path):
    range_change_files(tmp_path, 2e-6, 3e-6)
    out = measure.bench_range_change(tmp_path)
    # within 1% once the error is below 18 mV at 1.8 V, or 28 mV at 2.8 V
    assert out['settle_down_light_us'] == pytest.approx(2 * math.log(0.5 / 0.018), abs=0.03)
    assert out['min_down_light_v'] == pytest.approx(1.3, abs=0.01)
    assert out['settle_up_full_us'] == pytest.approx(math.log(1 / 0.028), abs=0.03)
    assert out['peak_up_full_v'] == pytest.approx(2.8, abs=1e-4)
    assert out['settle_down_full_us'] == pytest.approx(3 * math.log(1 / 0.018), abs=0.03)
    assert out['min_down_full_v'] == pytest.approx(1.8, abs=1e-4)


def test_range_change_fails_when_never_settled_or_not_regulating(tmp_path):
    range_change_files(tmp_path, 20e-6, 3e-6)
    with pytest.raises(measure.MeasureError, match='not within 1%'):
        measure.bench_range_change(tmp_path)
    range_change_files(tmp_path, 2e-6, 3e-6)
    t, v, _ = measure.read_output(tmp_path / 'range_change_full.txt')
    write_output(tmp_path / 'range_change_full.txt', t, np.where(t < 10e-6, 1.7, v))
    with pytest.raises(measure.MeasureError, match='not regulating'):
        measure.bench_range_change(tmp_path)


def bias_start_files(folder, rise_lo, rise_hi):
    t = np.linspace(0, 40e-6, 4001)
    for name, nominal, tau in (('lo', 1.8, rise_lo), ('hi', 2.8, rise_hi)):
        grow = np.where(t < 1e-6, 0, 1 - np.exp(-(t - 1e-6) / tau))
        write_output(folder / f'bias_start_{name}.txt', t, nominal * grow, 3.3, -1e-6 * grow, 1.2e-6 * grow)


def test_bias_start_takes_the_later_range_in_either_order(tmp_path):
    for rise_lo, rise_hi in ((1e-6, 2e-6), (2e-6, 1e-6)):
        bias_start_files(tmp_path, rise_lo, rise_hi)
        out = measure.bench_bias_start(tmp_path)
        assert out['unit_p_rise_us'] == pytest.approx(2 * math.log(10), abs=0.02)
        assert out['unit_n_rise_us'] == pytest.approx(2 * math.log(10), abs=0.02)
        # exp(-39/2) is below 1e-8
        assert out['err_lo_pct'] < 1e-4 and out['err_hi_pct'] < 1e-4


def test_bias_start_fails_when_a_unit_stays_off(tmp_path):
    bias_start_files(tmp_path, 1e-6, 2e-6)
    t, v, (ip, inn) = measure.read_output(tmp_path / 'bias_start_lo.txt', 2)
    write_output(tmp_path / 'bias_start_lo.txt', t, v, 3.3, ip, np.zeros_like(inn))
    with pytest.raises(measure.MeasureError):
        measure.bench_bias_start(tmp_path)


def test_powerup_needs_regulation_at_the_end(tmp_path):
    t = np.linspace(0, 140e-6, 1401)
    for r, nominal in ((0, 1.8), (1, 2.8)):
        for ramp in ('10u', '100u'):
            write_output(tmp_path / f'powerup_{r}_{ramp}.txt', t, nominal * np.clip(t / 20e-6, 0, 1) + 0.01 * (r == 1))
    out = measure.bench_powerup(tmp_path)
    assert out['peak_lo_10u_v'] == pytest.approx(1.8) and out['peak_hi_100u_v'] == pytest.approx(2.81)
    # an output that never comes up has a low peak, and must not pass
    write_output(tmp_path / 'powerup_0_100u.txt', t, np.zeros_like(t))
    with pytest.raises(measure.MeasureError, match='not regulating'):
        measure.bench_powerup(tmp_path)


def defaults_files(folder, fall_end):
    t = np.linspace(0, 140e-6, 1401)
    write_output(folder / 'defaults_1.txt', t, np.full_like(t, 1.8))
    write_output(folder / 'defaults_2.txt', t, np.where(t < 62e-6, 2.8, fall_end))
    write_output(folder / 'defaults_3.txt', t, np.where((t > 5e-6) & (t < 6e-6), 1.9, 1.8))


def test_defaults_figures_and_regulation(tmp_path):
    defaults_files(tmp_path, 1.79)
    out = measure.bench_defaults(tmp_path)
    assert out['vddl0_peak_v'] == pytest.approx(1.8)
    assert out['vddl_fall_end_v'] == pytest.approx(1.79)
    assert out['open_peak_v'] == pytest.approx(1.9)
    # an output that collapses after VDDL falls is below 1.98 V, and must not pass
    defaults_files(tmp_path, 0.2)
    with pytest.raises(measure.MeasureError, match='not regulating'):
        measure.bench_defaults(tmp_path)


def test_glitch_needs_regulation_before_each_pulse(tmp_path):
    t = np.linspace(0, 90e-6, 4501)
    v = np.where((t > 50e-6) & (t < 52e-6), 1.9, 1.8)
    write_output(tmp_path / 'glitch.txt', t, v)
    assert measure.bench_glitch(tmp_path)['peak_v'] == pytest.approx(1.9)
    write_output(tmp_path / 'glitch.txt', t, np.where(t > 40e-6, 0.0, v))
    with pytest.raises(measure.MeasureError, match='not regulating'):
        measure.bench_glitch(tmp_path)


def test_yield_and_startup_fail_above_vin(tmp_path):
    t = np.linspace(0, 40e-6, 401)
    vin = np.clip(t / 5e-6, 0, 1) * 3.1
    write_output(tmp_path / 'yield.txt', t, np.minimum(vin + 0.2, 2.8), vin)
    with pytest.raises(measure.MeasureError, match='outside'):
        measure.bench_yield(tmp_path)
    write_output(tmp_path / 'yield.txt', t, np.minimum(vin, 2.8 * 1.02), vin)
    assert measure.bench_yield(tmp_path)['err_hi_pct'] == pytest.approx(2.0, rel=1e-6)
    for name, nominal in (('lo', 1.8), ('hi', 2.8)):
        write_output(tmp_path / f'startup_{name}.txt', t, np.where(t > 20e-6, nominal, -0.5), vin)
    with pytest.raises(measure.MeasureError, match='outside'):
        measure.bench_startup(tmp_path)


def test_yield_lo_error_either_side_of_its_own_nominal(tmp_path):
    t = np.linspace(0, 40e-6, 401)
    vin = np.clip(t / 5e-6, 0, 1) * 3.1
    for final in (1.8 * 1.015, 1.8 * 0.985):
        write_output(tmp_path / 'yield_lo.txt', t, np.minimum(vin, final), vin)
        assert measure.bench_yield_lo(tmp_path)['err_lo_pct'] == pytest.approx(1.5, rel=1e-6)
    # settled in the 2.8 V range
    write_output(tmp_path / 'yield_lo.txt', t, np.minimum(vin, 2.8), vin)
    with pytest.raises(measure.MeasureError, match='not regulating'):
        measure.bench_yield_lo(tmp_path)


def no_vddl_wave(t, bumps, final=1.8):
    """VIN up in 10 us, VOUT up from 10 to 11 us, then Gaussian bumps of (time, height) on final."""
    vin = 3.6 * np.clip(t / 10e-6, 0, 1)
    vout = final * np.clip((t - 10e-6) / 1e-6, 0, 1)
    for at, height in bumps:
        vout = vout + height * np.exp(-((t - at) / 0.3e-6) ** 2)
    return np.minimum(vout, vin), vin


def test_no_vddl_takes_the_highest_peak_in_either_order(tmp_path):
    t = np.linspace(0, 60e-6, 6001)
    for bumps, kicks in ((((12e-6, 0.05), (20e-6, 0.1)), ((3e-6, 0.2), (8e-6, 0.4))),
                         (((12e-6, 0.1), (20e-6, 0.05)), ((3e-6, 0.4), (8e-6, 0.2)))):
        vout, vin = no_vddl_wave(t, bumps, 1.8 * 0.99)
        range_h = sum(h * np.exp(-((t - at) / 0.3e-6) ** 2) for at, h in kicks)
        write_output(tmp_path / 'no_vddl.txt', t, vout, vin, range_h)
        out = measure.bench_no_vddl(tmp_path)
        assert out['peak_v'] == pytest.approx(1.8 * 0.99 + 0.1, abs=1e-4)
        assert out['err_pct'] == pytest.approx(1.0, rel=1e-6)
        assert out['range_h_peak_v'] == pytest.approx(0.4, abs=1e-4)


def test_no_vddl_fails_in_the_other_range_or_without_range_h(tmp_path):
    t = np.linspace(0, 60e-6, 6001)
    vout, vin = no_vddl_wave(t, (), 2.8)
    write_output(tmp_path / 'no_vddl.txt', t, vout, vin, np.where(t > 5e-6, 3.6, 0))
    with pytest.raises(measure.MeasureError, match='not regulating'):
        measure.bench_no_vddl(tmp_path)
    vout, vin = no_vddl_wave(t, ())
    write_output(tmp_path / 'no_vddl.txt', t, vout, vin)
    with pytest.raises(measure.MeasureError, match='columns'):
        measure.bench_no_vddl(tmp_path)


def loop_files(folder, kick_base=None, zeta_v2=0.3, zeta_v1=0.5):
    f = np.logspace(2, 8, 121)
    loop = integrator_and_pole(f)
    kick = measure.KICK
    t = np.union1d(np.arange(0, kick + 20e-6, 10e-9), np.arange(kick - 0.1e-6, kick + 4e-6, 1e-9))
    for r, nominal in ((0, 1.8), (1, 2.8)):
        for il in ('50u', '2m'):
            (folder / f'loop_op_{r}_{il}.txt').write_text(f'v(vout) = {nominal}\nv(vin) = 3.3\n')
            vx, vy, iy = injections(loop, 1 / (2j * np.pi * f * 50e-15), 1e5 + 0 * f)
            write(folder / f'loop_main_v_{r}_{il}.txt', (f, vx.real, vx.imag, f, vy.real, vy.imag))
            # the deck saves the current of the injection source, the opposite of iy
            write(folder / f'loop_main_i_{r}_{il}.txt', (f, -iy.real, -iy.imag))
            base = nominal if kick_base is None else kick_base
            v1 = 1.2 + damped(t, kick + 0.02e-6, zeta_v1, 12.5e6) + slow_trend(t, kick + 0.02e-6)
            v2 = 2.0 + damped(t, kick + 0.02e-6, zeta_v2, 12.5e6) + slow_trend(t, kick + 0.02e-6)
            write_output(folder / f'loop_kick_{r}_{il}.txt', t, base + ring(0.5, t, kick), 3.3, v1, v2)


def test_loop_bench_reads_margins_kicks_and_damping(tmp_path):
    loop_files(tmp_path)
    out = measure.bench_loop(tmp_path)
    assert out['pm_lo_light_deg'] == pytest.approx(90 - math.degrees(math.atan(INTEGRATOR_FC / 1e6)), abs=0.5)
    assert out['fc_hi_full_khz'] == pytest.approx(INTEGRATOR_FC / 1e3, rel=0.005)
    assert out['kick_hi_light_ratio'] == pytest.approx(math.exp(-0.5 * math.pi / math.sqrt(0.75)), rel=0.02)
    assert out['damp_lo_full_v2'] == pytest.approx(0.3, rel=0.02)
    assert out['damp_hi_light_v1'] == pytest.approx(0.5, rel=0.02)
    assert out['ring_hi_full_v2_mhz'] == pytest.approx(12.5, rel=0.02)
    assert len([key for key in out if key.startswith('damp_')]) == 8
    assert not any(key.startswith('local_') for key in out)


def test_loop_bench_keeps_each_node_to_its_damping(tmp_path):
    for zeta_v2, zeta_v1 in ((0.25, 0.6), (0.6, 0.25)):
        loop_files(tmp_path, zeta_v2=zeta_v2, zeta_v1=zeta_v1)
        out = measure.bench_loop(tmp_path)
        for name in ('lo', 'hi'):
            for load in ('light', 'full'):
                assert out[f'damp_{name}_{load}_v2'] == pytest.approx(zeta_v2, rel=0.02)
                assert out[f'damp_{name}_{load}_v1'] == pytest.approx(zeta_v1, rel=0.02)


def test_loop_bench_leaves_out_a_damping_without_a_ring(tmp_path, capsys):
    loop_files(tmp_path)
    t, v, (v1, v2) = measure.read_output(tmp_path / 'loop_kick_1_2m.txt', extra=2)
    start = measure.KICK + 0.02e-6
    v2 = 2.0 - 1e-4 * np.exp(-np.clip(t - start, 0, None) / 80e-9) * (t >= start)
    write_output(tmp_path / 'loop_kick_1_2m.txt', t, v, 3.3, v1, v2)
    out = measure.bench_loop(tmp_path)
    assert 'damp_hi_full_v2' not in out
    assert 'hi_full: v2: no ring' in capsys.readouterr().out
    assert out['damp_hi_full_v1'] == pytest.approx(0.5, rel=0.02)


def test_loop_bench_fails_without_the_node_columns(tmp_path):
    loop_files(tmp_path)
    t = np.arange(0, measure.KICK + 20e-6, 10e-9)
    write_output(tmp_path / 'loop_kick_0_2m.txt', t, 1.8 + ring(0.5, t, measure.KICK))
    with pytest.raises(measure.MeasureError, match='columns'):
        measure.bench_loop(tmp_path)


def test_loop_bench_fails_the_kick_of_an_output_off_regulation(tmp_path):
    # 2.3 V is 28% above 1.8 V: every kick reads 1 and no margin or damping is printed
    loop_files(tmp_path, kick_base=2.3)
    out = measure.bench_loop(tmp_path)
    for name in ('lo', 'hi'):
        for load in ('light', 'full'):
            assert out[f'kick_{name}_{load}_ratio'] == 1.0
            assert f'pm_{name}_{load}_deg' not in out
            assert f'damp_{name}_{load}_v2' not in out


def test_loop_bench_fails_the_kick_of_an_oscillating_output(tmp_path):
    loop_files(tmp_path)
    t, _, (v1, v2) = measure.read_output(tmp_path / 'loop_kick_0_50u.txt', extra=2)
    write_output(tmp_path / 'loop_kick_0_50u.txt', t, 1.8 * (1 + 0.15 * np.sin(2 * np.pi * 1e6 * t)), 3.3, v1, v2)
    out = measure.bench_loop(tmp_path)
    assert out['kick_lo_light_ratio'] == 1.0
    assert 'pm_lo_light_deg' not in out
    assert 'damp_lo_light_v1' not in out
    assert out['kick_hi_light_ratio'] < 0.3


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.bench_dc(tmp_path)
    for bench in ('fast_step', 'range_change', 'bias_start', 'loop', 'yield_lo', 'no_vddl'):
        with pytest.raises(measure.MeasureError):
            measure.BENCHES[bench](tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / 'yield.txt').write_text('0 2.8 0 3.1\n1e-6 oops 1e-6 3.1\n2e-6 2.8 2e-6 3.1\n')
    with pytest.raises(measure.MeasureError):
        measure.bench_yield(tmp_path)
    write_output(tmp_path / 'yield.txt', np.linspace(0, 1, 10), np.full(10, np.nan))
    with pytest.raises(measure.MeasureError):
        measure.bench_yield(tmp_path)


def noise_files(folder, devices, light=1e-7, full=1e-7):
    f = np.logspace(1, 5, 41)
    for name, nominal in (('lo', 1.8), ('hi', 2.8)):
        for load, density in (('light', light), ('full', full)):
            point = f'{name}_{load}'
            (folder / f'noise_op_{point}.txt').write_text(f'v(vout) = {nominal}\nv(vin) = 3.3\n')
            write(folder / f'noise_{point}.txt', (f, np.full_like(f, density)))
            (folder / f'noise_{point}_devices.txt').write_text(devices)


def test_noise_devices_file_must_hold_its_total(tmp_path):
    noise_files(tmp_path, 'inoise_total = 1e-6\n')
    with pytest.raises(measure.MeasureError):
        measure.bench_noise(tmp_path)


def test_noise_counts_nan_devices(tmp_path):
    noise_files(tmp_path, 'onoise_total = 3e-5\nonoise_total.m.xdut.xsw.msky130_fd_pr__nfet_g5v0d10v5 = -nan\n'
                          'onoise_total.m.xdut.xsw.msky130_fd_pr__nfet_g5v0d10v5.id = -nan\n')
    out = measure.bench_noise(tmp_path)
    assert out['bad_devices'] == 1
    assert out['vn_lo_worst_uvrms'] > 1e6 * 1e-7 * math.sqrt(1e5 - 10)


def test_noise_of_a_white_density(tmp_path):
    # 100 nV/sqrt(Hz) over 10 Hz to 100 kHz is 31.62 uVrms, and the divider adds 13.19 uVrms at 1.8 V
    noise_files(tmp_path, 'onoise_total = 3e-5\n')
    out = measure.bench_noise(tmp_path)
    assert out['vn_lo_light_uvrms'] == pytest.approx(math.hypot(31.62, 13.19), rel=0.01)
    assert out['vn_lo_full_uvrms'] == pytest.approx(out['vn_lo_light_uvrms'], rel=1e-9)
    assert out['vn_hi_light_uvrms'] > out['vn_lo_light_uvrms']


@pytest.mark.parametrize('light, full, worse', [(3e-7, 1e-7, 'light'), (1e-7, 3e-7, 'full')])
def test_noise_takes_the_worse_load(tmp_path, light, full, worse):
    noise_files(tmp_path, 'onoise_total = 3e-5\n', light, full)
    out = measure.bench_noise(tmp_path)
    for name in ('lo', 'hi'):
        assert out[f'vn_{name}_worst_uvrms'] == out[f'vn_{name}_{worse}_uvrms']
    assert out['vn_lo_worst_uvrms'] == pytest.approx(math.hypot(94.87, 13.19), rel=0.01)


def test_noise_divider_estimate_of_21_units_of_10_kohm(tmp_path):
    # 1.8 V range: Rth = 210 kohm * 2/3 * 1/3, 4kT Rth over 10 Hz to 100 kHz, times 1/beta = 1.5
    noise_files(tmp_path, 'onoise_total = 3e-5\n')
    out = measure.bench_noise(tmp_path)
    assert out['div_est_lo_uvrms'] == pytest.approx(13.19, rel=0.01)
    assert out['div_est_hi_uvrms'] > out['div_est_lo_uvrms']


def test_noise_fails_on_an_operating_point_above_vin(tmp_path):
    noise_files(tmp_path, 'onoise_total = 3e-5\n')
    (tmp_path / 'noise_op_hi_full.txt').write_text('v(vout) = 2.8\nv(vin) = 2.7\n')
    with pytest.raises(measure.MeasureError):
        measure.bench_noise(tmp_path)


@pytest.mark.parametrize('point', ['lo_light', 'hi_full'])
def test_noise_fails_on_a_missing_or_garbled_load(tmp_path, point):
    noise_files(tmp_path, 'onoise_total = 3e-5\n')
    (tmp_path / f'noise_{point}.txt').unlink()
    with pytest.raises(measure.MeasureError, match='missing'):
        measure.bench_noise(tmp_path)
    (tmp_path / f'noise_{point}.txt').write_text('10 1e-7\n100 oops\n1000 1e-7\n')
    with pytest.raises(measure.MeasureError, match='unreadable'):
        measure.bench_noise(tmp_path)
    f = np.logspace(1, 4, 31)
    write(tmp_path / f'noise_{point}.txt', (f, np.full_like(f, 1e-7)))
    with pytest.raises(measure.MeasureError, match='does not span'):
        measure.bench_noise(tmp_path)


def test_main_exits_nonzero_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv('SIGNOFF_DIR', str(tmp_path))
    assert measure.main(['measure.py', 'glitch']) == 1
    assert measure.main(['measure.py', 'nokit']) == 2


def test_margins_of_a_loop_with_a_slow_right_half_plane_pole():
    # integrator-like loop whose open loop has a right-half-plane pole at 10 Hz: the DC phase is
    # -180 degrees, the crossover at 0.786 MHz is that of the plain loop of the earlier test
    f = np.logspace(-3, 9, 6000)
    s = 1j * f
    loop = (1e6 / (s - 10)) / (1 + s / 1e6)
    pm, _, fc = measure.margins(f, loop)
    assert pm == pytest.approx(90 - math.degrees(math.atan(0.786)), abs=0.5)
    assert fc == pytest.approx(0.786e6, rel=0.02)
    with pytest.raises(measure.MeasureError, match='wrong sign'):
        measure.margins(f, -loop)


# power-up on VIN ramps

def ramp_run(nominal, ramp=30e-6, trip=2.85, before=0.0, shape=None, tail=60e-6):
    """VIN ramps to 3.3 V through a 10 mV drop and the hold lets go at the trip. VOUT follows
    shape (of the time since the end of the ramp) once released, and before or VIN while held."""
    t = np.linspace(0, ramp + tail, 20001)
    source = 3.3 * np.clip(t / ramp, 0, 1)
    vin = np.maximum(source - 0.01, 0)
    ready = np.where(vin >= trip, vin, 0.0)
    vout = np.where(vin >= trip, nominal if shape is None else shape(t - ramp), np.minimum(before, vin))
    return t, vout, vin, source, ready


def test_ramp_figures_known_answers():
    tau = 4e-6
    for sign in (1, -1):
        t, vout, vin, source, ready = ramp_run(
            1.8, before=0.3, shape=lambda x: 1.8 * (1 + sign * 0.05 * np.exp(-np.maximum(x, 0) / tau)))
        out = measure.ramp_figures(t, vout, vin, source, ready, 1.8)
        # 5% decays to 1% after tau ln 5
        assert out['settle'] == pytest.approx(tau * math.log(5), rel=0.01)
        assert out['settled'] == 1
        assert out['peak'] == pytest.approx(1.89 if sign > 0 else 1.8, rel=1e-3)
        assert out['release_vin'] == pytest.approx(2.85, abs=0.01)
        assert out['release_vout'] == pytest.approx(1.8 * (1 + sign * 0.05), rel=1e-3)
        # released when the source passes 2.86 V, 26 us into the 30 us ramp
        after = 1.8 * (1 + sign * 0.05 * math.exp(-(2.86 / 3.3 * 30e-6 + 10e-6 - 30e-6) / tau))
        assert out['after_release'] == pytest.approx(after, rel=1e-3)
        assert out['outside'] == 0


def test_ramp_figures_take_the_last_release():
    t, vout, vin, source, ready = ramp_run(1.8, before=0.2)
    ready[(vin > 2.87) & (vin < 2.9)] = 0
    vout[(vin > 2.85) & (vin < 2.9)] = 0.2
    out = measure.ramp_figures(t, vout, vin, source, ready, 1.8)
    assert out['release_vin'] == pytest.approx(2.9, abs=0.01)
    assert out['release_vout'] == pytest.approx(1.8)


def test_ramp_figures_take_the_farther_excursion_in_either_order():
    t, vout, vin, source, ready = ramp_run(1.8)
    for below, above in ((0.05, 0.02), (0.02, 0.05)):
        for first, second in ((t < 5e-6, (t > 40e-6) & (t < 41e-6)), ((t > 40e-6) & (t < 41e-6), t < 5e-6)):
            v = vout.copy()
            v[first] = -0.1 - below
            v[second] = vin[second] + 1e-3 + above
            out = measure.ramp_figures(t, v, vin, source, ready, 1.8)
            assert out['outside'] == pytest.approx(0.05)


def test_ramp_figures_of_an_output_that_stays_off_nominal():
    t, vout, vin, source, ready = ramp_run(1.8, shape=lambda x: np.full_like(x, 1.8 * 0.98))
    out = measure.ramp_figures(t, vout, vin, source, ready, 1.8)
    assert out['settled'] == 0 and 'settle' not in out


def test_ramp_figures_fail_without_a_ramp_or_a_release():
    t, vout, vin, source, ready = ramp_run(1.8)
    with pytest.raises(measure.MeasureError, match='hold'):
        measure.ramp_figures(t, vout, vin, source, np.zeros_like(ready), 1.8)
    with pytest.raises(measure.MeasureError, match='ramp'):
        measure.ramp_figures(t, vout, vin, np.full_like(source, 3.3), ready, 1.8)


def ramp_files(folder, lo_shape, hi_shape):
    for name, nominal, shape in (('lo', 1.8, lo_shape), ('hi', 2.8, hi_shape)):
        t, vout, vin, source, ready = ramp_run(nominal, shape=shape)
        write(folder / f'ramps_{name}.txt', (t, vout, t, vin, t, source, t, ready))


def test_ramps_bench_names_and_scales_its_figures(tmp_path):
    ramp_files(tmp_path, lambda x: 1.8 * (1 - 0.05 * np.exp(-np.maximum(x, 0) / 2e-6)),
               lambda x: np.where(x < 30e-6, 2.9, 2.8))
    out = measure.bench_ramps(tmp_path)
    assert out['settle_lo_us'] == pytest.approx(2 * math.log(5), rel=0.01)
    assert out['settle_hi_us'] == pytest.approx(30, rel=0.01)
    assert out['peak_hi_v'] == pytest.approx(2.9)
    assert out['release_vout_hi_v'] == pytest.approx(2.9)
    assert out['outside_lo_mv'] == 0 and out['settled_hi'] == 1
    t, (vout, vin, source, ready) = measure.read_real(tmp_path / 'ramps_lo.txt', 4)
    vout[(t > 1e-6) & (t < 2e-6)] = -0.15
    write(tmp_path / 'ramps_lo.txt', (t, vout, t, vin, t, source, t, ready))
    assert measure.bench_ramps(tmp_path)['outside_lo_mv'] == pytest.approx(50)


def test_ramps_bench_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(measure.MeasureError, match='missing'):
        measure.bench_ramps(tmp_path)
    ramp_files(tmp_path, None, None)
    t, (vout, vin, source, ready) = measure.read_real(tmp_path / 'ramps_hi.txt', 4)
    write(tmp_path / 'ramps_hi.txt', (t, vout, t, vin, t, source))
    with pytest.raises(measure.MeasureError, match='columns'):
        measure.bench_ramps(tmp_path)
    write(tmp_path / 'ramps_hi.txt', (t, vout, t, vin, t, source, t + 1e-9, ready))
    with pytest.raises(measure.MeasureError, match='scale'):
        measure.bench_ramps(tmp_path)


# datasheet benches

def regulation_wave(t, nominal, line_light, line_full, load_3v1):
    """The deck's VIN (3.1 V, 3.6 V from 20 to 30 us, 3.1 V from 110 to 120 us) and load (2 mA from 60
    to 70 us); VOUT moves by line (V/V) with VIN and by load_3v1 (V/mA) with load, at VIN 3.1 V."""
    vin = np.interp(t, [0, 20e-6, 30e-6, 110e-6, 120e-6, 160e-6], [3.1, 3.1, 3.6, 3.6, 3.1, 3.1])
    load = np.interp(t, [0, 60e-6, 70e-6, 160e-6], [0.05, 0.05, 2.0, 2.0])
    full = (load - 0.05) / 1.95
    line = line_light + (line_full - line_light) * full
    return nominal + line * (vin - 3.1) + load_3v1 * (load - 0.05), vin


def regulation_files(folder, lo, hi):
    t = np.linspace(0, 160e-6, 3201)
    for name, nominal, (line_light, line_full, load_3v1) in (('lo', 1.8, lo), ('hi', 2.8, hi)):
        vout, vin = regulation_wave(t, nominal, line_light, line_full, load_3v1)
        write_output(folder / f'regulation_{name}.txt', t, vout, vin)


def test_regulation_known_answers_and_signs(tmp_path):
    regulation_files(tmp_path, (-0.3e-3, 0.1e-3, 1e-3), (0.2e-3, -0.5e-3, -2e-3))
    out = measure.bench_regulation(tmp_path)
    assert out['line_lo_light_mv_v'] == pytest.approx(-0.3, rel=1e-3)
    assert out['line_lo_full_mv_v'] == pytest.approx(0.1, rel=1e-3)
    assert out['line_hi_light_mv_v'] == pytest.approx(0.2, rel=1e-3)
    assert out['line_hi_full_mv_v'] == pytest.approx(-0.5, rel=1e-3)
    assert out['load_lo_3v1_mv_ma'] == pytest.approx(1.0, rel=1e-3)
    assert out['load_hi_3v1_mv_ma'] == pytest.approx(-2.0, rel=1e-3)
    # at 3.6 V the load term adds the change of line regulation with load: (0.1 + 0.3) mV/V * 0.5 V
    assert out['load_lo_3v6_mv_ma'] == pytest.approx(1.0 + 0.2 / 1.95, rel=1e-3)
    assert out['vout_lo_3v1_light_v'] == pytest.approx(1.8, abs=1e-9)
    assert out['vout_hi_3v1_full_v'] == pytest.approx(2.8 - 2e-3 * 1.95, abs=1e-9)


def test_regulation_fails_without_a_vin_step_or_regulation(tmp_path):
    regulation_files(tmp_path, (0, 0, 1e-3), (0, 0, 1e-3))
    t, v, _ = measure.read_output(tmp_path / 'regulation_hi.txt')
    write_output(tmp_path / 'regulation_hi.txt', t, v, 3.1)
    with pytest.raises(measure.MeasureError, match='VIN moves'):
        measure.bench_regulation(tmp_path)
    write_output(tmp_path / 'regulation_hi.txt', t, np.full_like(t, 2.6), 3.1)
    with pytest.raises(measure.MeasureError, match='not regulating'):
        measure.bench_regulation(tmp_path)
    (tmp_path / 'regulation_lo.txt').unlink()
    with pytest.raises(measure.MeasureError, match='missing'):
        measure.bench_regulation(tmp_path)


def dropout_run(headroom, tail=0.0):
    """VIN falls from 3.1 V at 10 us by 1 V/ms to 2.75 V, and VOUT is 2.8 V, or VIN less headroom."""
    t = np.linspace(0, 360e-6, 7201)
    vin = np.interp(t, [0, 10e-6, 360e-6], [3.1, 3.1, 2.75])
    return t, np.minimum(2.8 + tail, vin - headroom), vin


def test_dropout_known_answers(tmp_path):
    for headroom in (0.115, 0.2):
        t, vout, vin = dropout_run(headroom)
        write_output(tmp_path / 'dropout.txt', t, vout, vin)
        out = measure.bench_dropout(tmp_path)
        assert out['vin_2pct_v'] == pytest.approx(2.744 + headroom, abs=1e-4)
        assert out['vin_1pct_v'] == pytest.approx(2.772 + headroom, abs=1e-4)
        assert out['headroom_2pct_mv'] == pytest.approx(1e3 * headroom, abs=0.1)


def test_dropout_fails_without_leaving_the_band_or_a_falling_ramp(tmp_path):
    t, vout, vin = dropout_run(0.115)
    # VIN stops at 2.95 V, short of dropout
    write_output(tmp_path / 'dropout.txt', t, np.full_like(t, 2.8), np.maximum(vin, 2.95))
    with pytest.raises(measure.MeasureError, match='still within'):
        measure.bench_dropout(tmp_path)
    write_output(tmp_path / 'dropout.txt', t, vout, vin[::-1])
    with pytest.raises(measure.MeasureError):
        measure.bench_dropout(tmp_path)
    with pytest.raises(measure.MeasureError, match='no falling'):
        measure.dropout_vin(t, vin[::-1], vout, 2.8, 0.02, 10e-6)
    # 1.5% low from the start: within 2%, never within 1%
    t, vout, vin = dropout_run(0.115, tail=-0.042)
    with pytest.raises(measure.MeasureError, match='at the start'):
        measure.dropout_vin(t, vin, vout, 2.8, 0.01, 10e-6)


def test_drift_box_method_in_either_order():
    # 2.1 mV over 105 C at 2.8 V is 7.14 ppm/C
    for temps, volts in (([-20, 27, 85], [2.8000, 2.8021, 2.8010]), ([85, -20, 27], [2.8010, 2.8000, 2.8021])):
        assert measure.drift_ppm(temps, volts, 2.8) == pytest.approx(2.1e-3 / 2.8 / 105 * 1e6, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.drift_ppm([27], [2.8], 2.8)
    with pytest.raises(measure.MeasureError):
        measure.drift_ppm([-20, 85], [2.8, float('nan')], 2.8)


def test_startup_time_and_overshoot():
    t = np.linspace(0, 50e-6, 50001)
    x = np.clip((t - 10e-6) / 1e-6, 0, None)
    # rises from 10 us with a 1 us time constant, with 1.9 V held from 12 to 12.5 us
    v = np.where((t >= 12e-6) & (t <= 12.5e-6), 1.9, 1.8 * (1 - np.exp(-x)))
    out = measure.startup_figures(t, v, 1.8)
    assert out['overshoot'] == pytest.approx(0.1, abs=1e-9)
    assert out['time'] == pytest.approx(10e-6 + 1e-6 * math.log(100), abs=2e-9)
    # settled 0.5 mV high: the overshoot is counted from the settled output
    out = measure.startup_figures(t, v + 0.5e-3, 1.8)
    assert out['overshoot'] == pytest.approx(0.1, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.startup_figures(t, 0.5 * v, 1.8)


def supply_files(folder, ground_lo, ground_hi, load_scale=1.0):
    t = np.linspace(0, 125e-6, 2501)
    load = np.interp(t, [0, 20e-6, 25e-6, 45e-6, 50e-6, 70e-6, 75e-6, 95e-6, 100e-6, 125e-6],
                     [0, 0, 50e-6, 50e-6, 0.5e-3, 0.5e-3, 1e-3, 1e-3, 2e-3, 2e-3])
    for name, nominal, ground in (('lo', 1.8, ground_lo), ('hi', 2.8, ground_hi)):
        # the ground current grows by the given amount per mA of load
        ivin = -(ground[0] + ground[1] * load / 1e-3 + load)
        write_output(folder / f'supply_{name}.txt', t, np.full_like(t, nominal), 3.3,
                     ivin, np.full_like(t, -1e-9), load_scale * load)


def test_supply_ground_current_at_each_load(tmp_path):
    supply_files(tmp_path, (60e-6, 4.5e-6), (65e-6, 5e-6))
    out = measure.bench_supply(tmp_path)
    assert out['ground_lo_0ma_ua'] == pytest.approx(60.001, rel=1e-6)
    assert out['ground_lo_2ma_ua'] == pytest.approx(69.001, rel=1e-6)
    assert out['ground_hi_0p05ma_ua'] == pytest.approx(65.251, rel=1e-6)
    assert out['ground_hi_1ma_ua'] == pytest.approx(70.001, rel=1e-6)


def test_supply_fails_when_the_load_is_not_the_decks(tmp_path):
    supply_files(tmp_path, (60e-6, 4.5e-6), (65e-6, 5e-6), load_scale=0.5)
    with pytest.raises(measure.MeasureError, match='where the deck sets'):
        measure.bench_supply(tmp_path)
    supply_files(tmp_path, (60e-6, 4.5e-6), (65e-6, 5e-6))
    t, v, (ivin, ivddl, iload) = measure.read_output(tmp_path / 'supply_hi.txt', 3)
    write_output(tmp_path / 'supply_hi.txt', t, v, 3.3, ivin, ivddl)
    with pytest.raises(measure.MeasureError, match='columns'):
        measure.bench_supply(tmp_path)


def psrr_files(folder, zero_lo, zero_hi):
    """VOUT/VIN of 0.01 (40 dB) rising from a zero at the given frequency."""
    f = np.logspace(2, 7, 101)
    for name, nominal, zero in (('lo', 1.8, zero_lo), ('hi', 2.8, zero_hi)):
        (folder / f'psrr_op_{name}.txt').write_text(f'v(vout) = {nominal}\nv(vin) = 3.3\n')
        vout = 0.01 * (1 + 1j * f / zero)
        write(folder / f'psrr_{name}.txt', (f, vout.real, vout.imag, f, np.ones_like(f), np.zeros_like(f)))


def test_psrr_bands_known_answers(tmp_path):
    psrr_files(tmp_path, 1e5, 1e4)
    out = measure.bench_psrr_bands(tmp_path)
    assert out['psrr_lo_1k_db'] == pytest.approx(40, abs=0.01)
    assert out['psrr_lo_100k_db'] == pytest.approx(40 - 10 * math.log10(2), abs=0.01)
    assert out['psrr_hi_100k_db'] == pytest.approx(40 - 10 * math.log10(101), abs=0.02)
    assert out['psrr_hi_1m_db'] == pytest.approx(40 - 10 * math.log10(1 + 100 ** 2), abs=0.02)
    (tmp_path / 'psrr_op_hi.txt').write_text('v(vout) = 3.4\nv(vin) = 3.3\n')
    with pytest.raises(measure.MeasureError):
        measure.bench_psrr_bands(tmp_path)


def noise_density_files(folder, density):
    f = np.logspace(1, 7, 121)
    for name, nominal in (('lo', 1.8), ('hi', 2.8)):
        (folder / f'noise_density_op_{name}.txt').write_text(f'v(vout) = {nominal}\nv(vin) = 3.3\n')
        write(folder / f'noise_density_{name}.txt', (f, density(f)))


def test_noise_density_adds_the_divider_and_follows_one_over_f(tmp_path):
    noise_density_files(tmp_path, lambda f: 1e-6 / np.sqrt(f))
    out = measure.bench_noise_density(tmp_path)
    # 1.8 V range: 4kT Rth with Rth = 46.7 kohm, times 1/beta = 1.5, is 41.8 nV/sqrt(Hz)
    divider = measure.divider_density(1.8)
    assert 1e9 * divider == pytest.approx(41.8, rel=0.01)
    assert out['density_lo_1k_nv'] == pytest.approx(1e9 * math.hypot(1e-6 / math.sqrt(1e3), divider), rel=1e-3)
    assert out['density_lo_100_nv'] == pytest.approx(1e9 * math.hypot(1e-7, divider), rel=1e-3)
    assert out['density_hi_1m_nv'] > 1e9 * measure.divider_density(2.8) * 0.999
    assert measure.divider_density(2.8) > divider


def test_noise_density_fails_on_a_zero_or_short_spectrum(tmp_path):
    noise_density_files(tmp_path, lambda f: np.where(f > 1e5, 0, 1e-7))
    with pytest.raises(measure.MeasureError, match='not positive'):
        measure.bench_noise_density(tmp_path)
    f = np.logspace(1, 5, 41)
    write(tmp_path / 'noise_density_lo.txt', (f, np.full_like(f, 1e-7)))
    with pytest.raises(measure.MeasureError, match='outside the sweep'):
        measure.bench_noise_density(tmp_path)


def supply_wave(nominal, dip, bump):
    """A dip after the VIN edge at 10 us and a bump after the one at 20 us."""
    def wave(t):
        down = np.where(t > 10e-6, -dip * np.exp(-np.clip(t - 10e-6, 0, None) / 1e-6), 0)
        up = np.where(t > 20e-6, bump * np.exp(-np.clip(t - 20e-6, 0, None) / 1e-6), 0)
        return nominal + down + up
    return wave


def test_supply_edge_takes_the_larger_excursion_either_way(tmp_path):
    step_files(tmp_path, 'supply_edge', supply_wave(1.8, 0.025, 0.010), supply_wave(2.8, 0.010, 0.040))
    out = measure.bench_supply_edge(tmp_path)
    assert out['dev_lo_mv'] == pytest.approx(25.0, abs=0.2)
    assert out['dev_hi_mv'] == pytest.approx(40.0, abs=0.2)
    step_files(tmp_path, 'supply_edge', supply_wave(1.8, 0.010, 0.025), supply_wave(2.8, 0.040, 0.010))
    out = measure.bench_supply_edge(tmp_path)
    assert out['dev_lo_mv'] == pytest.approx(25.0, abs=0.2)
    assert out['dev_hi_mv'] == pytest.approx(40.0, abs=0.2)


def test_supply_edge_fails_when_not_settled_before_the_edge(tmp_path):
    step_files(tmp_path, 'supply_edge', lambda t: 1.8 + 0.01 * np.sin(2 * np.pi * t / 4e-6),
               supply_wave(2.8, 0.01, 0.01))
    with pytest.raises(measure.MeasureError, match='not settled'):
        measure.bench_supply_edge(tmp_path)


def test_supply_edge_fails_on_a_missing_or_garbled_file(tmp_path):
    check_missing_and_garbled(tmp_path, 'supply_edge', supply_wave(1.8, 0.01, 0.01), supply_wave(2.8, 0.01, 0.01), 'lo')
