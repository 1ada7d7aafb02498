# ---------------------------------------------------------------------------
# test_noise.py: noise density, band rms, shares and the noise post
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from qc import post
from qc.measure import MeasureError
from qc.noise import band_power, band_rms, block_shares, noise_shares, spectral_density

CASES = Path(__file__).parent / "cases"


def grid(per_decade=20, low=0.1, high=1e5):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(round(decades * per_decade)) + 1)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_white_noise_over_a_band():
    frequency = grid()
    power = np.full(len(frequency), (10e-9) ** 2)
    # 10 nV/rtHz from 10 Hz to 100 kHz is 10 nV times sqrt(99990 Hz)
    assert band_rms(frequency, power, 10, 1e5) == pytest.approx(10e-9 * math.sqrt(1e5 - 10), rel=1e-9)
    assert spectral_density(frequency, power, 1e3) == pytest.approx(10e-9, rel=1e-12)


def test_flicker_noise_is_exact_on_a_coarse_grid():
    frequency = grid(per_decade=3)
    power = 1e-14 / frequency
    # K/f integrates to K ln(f2/f1), 214.6 nV from 0.1 to 10 Hz; the band edges lie between points
    assert band_rms(frequency, power, 0.1, 10) == pytest.approx(math.sqrt(1e-14 * math.log(100)), rel=1e-9)
    assert band_rms(frequency, power, 0.3, 7) == pytest.approx(math.sqrt(1e-14 * math.log(7 / 0.3)), rel=1e-9)
    # 100 nV/rtHz at 1 Hz is 31.62 nV/rtHz at 10 Hz
    assert spectral_density(frequency, power, 10) == pytest.approx(math.sqrt(1e-15), rel=1e-9)
    assert spectral_density(frequency, power, 4.2) == pytest.approx(math.sqrt(1e-14 / 4.2), rel=1e-9)


def test_white_plus_flicker_on_the_bench_grid():
    frequency = grid()
    white, flicker = (20e-9) ** 2, 1e-12
    power = white + flicker / frequency
    exact = white * (1e5 - 10) + flicker * math.log(1e4)
    assert band_power(frequency, power, 10, 1e5) == pytest.approx(exact, rel=2e-3)


def test_bands_add_up():
    frequency = grid()
    power = 1e-16 + 1e-13 / frequency
    whole = band_power(frequency, power, 0.1, 1e5)
    assert band_power(frequency, power, 0.1, 10) + band_power(frequency, power, 10, 1e5) == pytest.approx(whole, rel=1e-12)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_band_outside_the_record_fails():
    frequency = grid()
    power = np.full(len(frequency), 1e-16)
    with pytest.raises(MeasureError, match="outside the record"):
        band_rms(frequency, power, 0.01, 10)
    with pytest.raises(MeasureError, match="outside the record"):
        spectral_density(frequency, power, 1e6)
    with pytest.raises(MeasureError, match="is empty"):
        band_rms(frequency, power, 10, 10)


def test_negative_or_garbled_density_fails():
    frequency = grid()
    power = np.full(len(frequency), 1e-16)
    power[40] = -1e-18
    with pytest.raises(MeasureError, match="not positive"):
        band_rms(frequency, power, 0.1, 1e5)
    power[40] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        band_rms(frequency, power, 0.1, 1e5)
    with pytest.raises(MeasureError, match="differ in length"):
        spectral_density(frequency, power[:-1], 10)
    with pytest.raises(MeasureError, match="must rise"):
        spectral_density(frequency[::-1], np.full(len(frequency), 1e-16), 10)


# ---------------------------------------------------------------------------
# Shares of the integrated noise
# ---------------------------------------------------------------------------

def totals(**extra):
    table = {
        "onoise_total": 10.0,
        "onoise_total.m.xdut.xtrim.xsw0.msky130_fd_pr__nfet_g5v0d10v5": -0.5,
        "onoise_total.m.xdut.xtrim.xsw0.msky130_fd_pr__nfet_g5v0d10v5.id": -0.6,
        "onoise_total.m.xdut.xtrim.xsw0.msky130_fd_pr__nfet_g5v0d10v5.rd": 0.1,
        "onoise_total_q.xdut.xarray.x30.qsky130_fd_pr__pnp_05v5_w3p40l3p40": 8.0,
        "onoise_total_q.xdut.xarray.x30.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf": 8.0,
        "onoise_total_r.xdut.xarray.x1.x0.rbody": 2.0,
        "onoise_total_r.xdut.xarray.x1.x0.rbody_thermal": 2.0,
        "onoise_total_r.xdut.xarray.x1.x0.rbody_1overf": 0.0,
        "onoise_total_rsup": 0.5,
        "onoise_total_rsup_thermal": 0.5,
        "inoise_total": 99.0,
    }
    table.update(extra)
    return table


def test_shares_sum_the_leaves():
    total, negative, poly = noise_shares(totals())
    assert total == 10.0
    assert negative == pytest.approx(-0.06)
    # the bench's own supply resistor is not a poly resistor of the block
    assert poly == pytest.approx(0.2)


def test_shares_fail_when_the_leaves_miss_the_total():
    with pytest.raises(MeasureError, match="add up to"):
        noise_shares(totals(onoise_total=12.0))


def test_shares_fail_without_devices_or_total():
    with pytest.raises(MeasureError, match="no device's share"):
        noise_shares({"onoise_total": 1.0})
    with pytest.raises(MeasureError, match="has no onoise_total"):
        noise_shares({"inoise_total": 1.0})
    with pytest.raises(MeasureError, match="is nan"):
        noise_shares(totals(**{"onoise_total_rsup_thermal": math.nan}))


# ---------------------------------------------------------------------------
# Noise post
# ---------------------------------------------------------------------------

OPERATING = "op_vref op_dvbe op_celsius op_lower_steps\n {vref} 0.10842387799 27.0 {steps}\n"


def write_run(folder, scale_1000=0.9, solver="SPARSE 1.3"):
    frequency = grid()
    for code, scale, steps, vref in (("1111", 1.0, 7.0, 1.2877), ("1000", scale_1000, 0.06, 1.2316)):
        power = scale * (1e-16 + 1e-13 / frequency)
        (folder / f"noise_{code}.data").write_text("".join(f" {f:.12e} {p:.12e}\n" for f, p in zip(frequency, power)))
        whole = band_power(frequency, power, frequency[0], frequency[-1])
        names = ["onoise_total", "onoise_total_q.xdut.x1_1overf", "onoise_total_r.xdut.xarray.x1.x0.rbody_thermal"]
        values = [whole, 0.9 * whole, 0.1 * whole]
        (folder / f"totals_{code}.data").write_text(" ".join(names) + "\n " + " ".join(f"{v:.12e}" for v in values) + "\n")
        (folder / f"operating_{code}.data").write_text(OPERATING.format(vref=vref, steps=steps))
    (folder / "run.log").write_text(f"Using {solver} as Direct Linear Solver\n")


def post_figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post.noise()
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_noise_post_prints_both_codes(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    figures = post_figures(tmp_path, monkeypatch, capsys)
    # 1e-13/f at 10 Hz is 1e-14, plus 1e-16
    assert figures["density_10hz_nv"] == pytest.approx(math.sqrt(1.01e-14) * 1e9, rel=1e-5)
    assert figures["code1000_density_10hz_nv"] == pytest.approx(math.sqrt(0.9 * 1.01e-14) * 1e9, rel=1e-5)
    assert figures["rms_0p1_10hz_uv"] == pytest.approx(math.sqrt(1e-13 * math.log(100) + 1e-16 * 9.9) * 1e6, rel=1e-4)
    assert figures["poly_share_pct"] == pytest.approx(10.0)
    assert figures["lower_steps"] == 7.0


def test_noise_post_fails_when_code_1111_is_no_bound(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, scale_1000=1.1)
    with pytest.raises(MeasureError, match="bounds nothing"):
        post_figures(tmp_path, monkeypatch, capsys)


def test_noise_post_fails_when_code_1111_carries_negative_noise(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    record = tmp_path / "totals_1111.data"
    names, values = (line.split() for line in record.read_text().splitlines())
    total = float(values[0])
    names.append("onoise_total.m.xdut.xtrim.xni0.msky130_fd_pr__nfet_g5v0d10v5.id")
    values[1] = f"{0.9 * total + 0.002 * total:.12e}"
    values.append(f"{-0.002 * total:.12e}")
    record.write_text(" ".join(names) + "\n " + " ".join(values) + "\n")
    with pytest.raises(MeasureError, match="0.200% of the total is negative noise"):
        post_figures(tmp_path, monkeypatch, capsys)


def test_noise_post_fails_under_klu_or_without_its_records(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, solver="KLU")
    with pytest.raises(MeasureError, match="Sparse solver was not used"):
        post_figures(tmp_path, monkeypatch, capsys)
    write_run(tmp_path)
    (tmp_path / "totals_1000.data").unlink()
    with pytest.raises(MeasureError, match="no such record"):
        post_figures(tmp_path, monkeypatch, capsys)


def test_noise_post_fails_when_the_core_is_not_in_its_wanted_state(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / "operating_1000.data").write_text((CASES / "operating_dead.data").read_text().replace(
        "op_celsius", "op_celsius op_lower_steps").rstrip() + " 0.06\n")
    with pytest.raises(MeasureError, match="not the wanted state"):
        post_figures(tmp_path, monkeypatch, capsys)


def test_block_shares_group_the_devices():
    shares = block_shares(totals())
    # the array's PNP 8 of 10, its resistor 2, the trim switch -0.5, the bench's supply resistor 0.5
    assert shares["array_pnp"] == pytest.approx(0.8)
    assert shares["array_resistors"] == pytest.approx(0.2)
    assert shares["trim"] == pytest.approx(-0.05)
    assert shares["bench"] == pytest.approx(0.05)
    assert sum(shares.values()) == pytest.approx(1.0)
