import math

import numpy as np
import pytest

from phadc import noise

FREQUENCY = np.logspace(-1, 6, 141)
EULER = 0.5772156649015329


def test_weight_is_one_at_dc_and_falls_as_one_over_f():
    assert noise.weight_squared([1e-6])[0] == pytest.approx(1.0, abs=1e-9)
    x = 2 * math.pi * 1e6 * noise.CONVERSION
    assert noise.weight_squared([1e6])[0] == pytest.approx(4.0 / x ** 2, rel=1e-3)


def test_white_density_gives_its_noise_bandwidth():
    density = np.full_like(FREQUENCY, 10e-9)
    bandwidth = 2.0 / (3.0 * noise.CONVERSION)
    assert bandwidth == pytest.approx(525, abs=1)
    assert noise.weighted_rms(FREQUENCY, density) == pytest.approx(10e-9 * math.sqrt(bandwidth), rel=0.01)


def test_flicker_density_matches_the_analytic_integral():
    # For S = K / f from f0 up, the variance of the ramp-weighted mean is
    # K (7/4 - gamma - ln(2 pi f0 Tc)) while 2 pi f0 Tc is small.
    level = 1e-12
    density = np.sqrt(level / FREQUENCY)
    expected = level * (1.75 - EULER - math.log(2 * math.pi * FREQUENCY[0] * noise.CONVERSION))
    assert noise.weighted_rms(FREQUENCY, density) == pytest.approx(math.sqrt(expected), rel=0.01)


def test_twice_the_density_gives_twice_the_noise():
    density = 1e-7 / np.sqrt(FREQUENCY) + 20e-9
    single = noise.weighted_rms(FREQUENCY, density)
    assert noise.weighted_rms(FREQUENCY, 2 * density) == pytest.approx(2 * single, rel=1e-9)


def test_duty_and_combination():
    assert noise.duty(0.9) == pytest.approx((0.75 - 0.30) / 0.95)
    assert noise.duty(1.15) > noise.duty(0.65)
    quiet = (FREQUENCY, np.full_like(FREQUENCY, 1.0))
    loud = (FREQUENCY, np.full_like(FREQUENCY, 3.0))
    _, density = noise.combine(quiet, loud, 0.25)
    assert density[0] == pytest.approx(math.sqrt(0.75 + 0.25 * 9))
    _, density = noise.combine(loud, quiet, 0.25)
    assert density[0] == pytest.approx(math.sqrt(0.75 * 9 + 0.25))
    with pytest.raises(noise.NoiseError):
        noise.combine(quiet, (FREQUENCY * 2, loud[1]), 0.5)


@pytest.mark.parametrize("figures", [
    {"input_0p65_uv": 40.0, "input_0p9_uv": 45.0, "input_1p15_uv": 52.0},
    {"input_0p65_uv": 52.0, "input_0p9_uv": 45.0, "input_1p15_uv": 40.0},
])
def test_worst_is_the_largest_in_either_order(figures):
    name, value = noise.worst(figures)
    assert value == 52.0
    assert figures[name] == 52.0


def write_spectrum(path, rows, names="frequency inoise_spectrum onoise_spectrum"):
    path.write_text(names + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")


def test_read_spectrum(tmp_path):
    path = tmp_path / "spectrum.txt"
    write_spectrum(path, [(0.1, 2e-6, 1.0), (1.0, 1e-6, 1.0), (10.0, 5e-7, 1.0)])
    frequency, density = noise.read_spectrum(path)
    assert list(frequency) == [0.1, 1.0, 10.0]
    assert list(density) == [2e-6, 1e-6, 5e-7]


@pytest.mark.parametrize("rows, names", [
    ([(0.1, 2e-6, 1.0), (1.0, "x", 1.0), (10.0, 5e-7, 1.0)], "frequency inoise_spectrum onoise_spectrum"),
    ([(0.1, 2e-6, 1.0), (1.0, 1e-6), (10.0, 5e-7, 1.0)], "frequency inoise_spectrum onoise_spectrum"),
    ([(0.1, 2e-6, 1.0), (1.0, "nan", 1.0), (10.0, 5e-7, 1.0)], "frequency inoise_spectrum onoise_spectrum"),
    ([(0.1, 2e-6, 1.0), (1.0, 1e-6, 1.0), (10.0, 5e-7, 1.0)], "frequency onoise_spectrum other"),
    ([], "frequency inoise_spectrum onoise_spectrum"),
])
def test_read_spectrum_rejects_garbled(tmp_path, rows, names):
    path = tmp_path / "spectrum.txt"
    write_spectrum(path, rows, names)
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)


def test_read_spectrum_missing_file(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "absent.txt")


def test_weighted_rms_rejects_bad_spectra():
    with pytest.raises(noise.NoiseError):
        noise.weighted_rms([1.0, 1.0, 2.0], [1e-9, 1e-9, 1e-9])
    with pytest.raises(noise.NoiseError):
        noise.weighted_rms([1.0, 2.0], [1e-9, float("nan")])
    with pytest.raises(noise.NoiseError):
        noise.weighted_rms([1.0, 2.0], [1e-9, 0.0])


@pytest.mark.parametrize("loud", ["a", "b"])
def test_device_shares_rank_the_loudest_first(tmp_path, loud):
    quiet = "b" if loud == "a" else "a"
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise.m.a", "onoise.m.a.1overf", "onoise.m.b", "onoise.m.b.id"]
    levels = {loud: 3e-6, quiet: 1e-6}
    # Output columns seen through an ideal integrator, so each device refers to a flat density
    rows = [[f] + [value * 1e3 / f for value in (1e-6 * f / 1e3, 2e-6, levels["a"], levels["a"], levels["b"],
                                                levels["b"])] for f in FREQUENCY]
    for state in (0, 1):
        write_spectrum(tmp_path / f"d{state}.txt", rows, " ".join(names))
    shares, coherent = noise.device_shares(tmp_path / "d0.txt", tmp_path / "d1.txt", 0.5)
    assert [name for name, _ in shares] == [loud, quiet]
    bandwidth = 2.0 / (3.0 * noise.CONVERSION)
    assert shares[0][1] == pytest.approx(1.5e-6 * math.sqrt(bandwidth), rel=0.01)
    assert coherent == pytest.approx(math.sqrt(1.5e-6 ** 2 + 0.5e-6 ** 2) * math.sqrt(bandwidth), rel=0.01)


def test_main_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main() != 0


def test_device_labels_and_resistors():
    assert noise.device_label("onoise.m.xfront_end.xsig_v2i.xmnma.msky130_fd_pr__nfet_01v8") == \
        "xfront_end.xsig_v2i.xmnma"
    assert noise.device_label("onoise_r.xbias.xrs.x0.rbody") == "xbias.xrs.rbody"
    shares = [("xbias.xrs.rbody", 3e-6), ("xbias.xrs.rhead", 4e-6), ("xbias.xmn1", 1e-3)]
    assert noise.resistor_share(shares) == pytest.approx(5e-6)
    assert noise.resistor_share(shares[2:]) == 0


def integrator_transfer(corner_hz=None):
    """An ideal integrator, optionally with a converter pole above its loop bandwidth."""
    transfer = 1e3 / FREQUENCY
    if corner_hz:
        transfer = transfer / np.sqrt(1 + (FREQUENCY / corner_hz) ** 2)
    return transfer


def test_charge_referral_divides_by_the_ideal_integrator():
    density = np.full_like(FREQUENCY, 20e-9)
    output = density * integrator_transfer()
    assert noise.charge_referred(FREQUENCY, output, integrator_transfer()) == pytest.approx(density, rel=1e-6)


def test_charge_referral_ignores_the_converter_roll_off():
    # Output noise of the same size, seen through a transfer that rolls off at 50 kHz
    output = np.full_like(FREQUENCY, 1e-6)
    plain = output / integrator_transfer()
    referred = noise.charge_referred(FREQUENCY, output, integrator_transfer(50e3))
    assert referred == pytest.approx(plain, rel=1e-6)
    assert referred[-1] < 0.1 * (output / integrator_transfer(50e3))[-1]


def test_charge_referral_catches_a_factor_of_two_in_the_transfer():
    output = np.full_like(FREQUENCY, 1e-6)
    single = noise.charge_referred(FREQUENCY, output, integrator_transfer())
    double = noise.charge_referred(FREQUENCY, output, 2 * integrator_transfer())
    assert double == pytest.approx(single / 2, rel=1e-9)


@pytest.mark.parametrize("transfer", [
    np.full_like(FREQUENCY, 1e3),
    1e3 / FREQUENCY ** 2,
])
def test_charge_referral_fails_without_an_integrator_at_low_frequency(transfer):
    with pytest.raises(noise.NoiseError):
        noise.charge_referred(FREQUENCY, np.full_like(FREQUENCY, 1e-6), transfer)


@pytest.mark.parametrize("damage", ["nan", "zero", "short"])
def test_charge_referral_fails_on_garbled_columns(damage):
    output = np.full_like(FREQUENCY, 1e-6)
    transfer = integrator_transfer()
    if damage == "nan":
        output[10] = np.nan
    elif damage == "zero":
        transfer[10] = 0.0
    else:
        transfer = transfer[:-1]
    with pytest.raises(noise.NoiseError):
        noise.charge_referred(FREQUENCY, output, transfer)


CASES = [("noise_0p65_d0", 0.65, 0), ("noise_0p65_d1", 0.65, 1)]


def test_operating_values_from_the_analysis_operating_point():
    noise.check_operating_plots("operating_plot noise_0p65_d0 op1\nother line\noperating_plot noise_0p65_d1 op4\n",
                                CASES)


@pytest.mark.parametrize("log, message", [
    ("operating_plot noise_0p65_d0 op1\n", "plot None"),
    ("operating_plot noise_0p65_d0 op1\noperating_plot noise_0p65_d1 noise3\n", "plot noise3"),
    ("operating_plot noise_0p65_d0 op1\noperating_plot noise_0p65_d1\n", "garbled"),
])
def test_operating_values_from_another_plot_fail(log, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.check_operating_plots(log, CASES)
