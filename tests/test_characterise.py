"""Tests of the parsing and fitting of the block simulations."""

from pathlib import Path

import pytest

from skorect import characterise
from skorect.characterise import CharacteriseError

CASES = Path(__file__).resolve().parent / "cases" / "characterise"
LDO_FIGURES = ("v_reg", "r_load", "line", "v_line_ref", "r_drop", "i_max", "i_q")


def figures_of(name):
    return characterise.parse_figures((CASES / name).read_text())


def test_diode_fit_returns_known_parameters():
    print("fitting a diode of Is 2e-9 A, n 1.8, Rs 3 ohm")
    figures = figures_of("diode_known.log")
    current = [characterise.take(figures, f"diode_i_{k}", "case") for k in range(21)]
    voltage = [characterise.take(figures, f"diode_v_{k}", "case") for k in range(21)]
    saturation, ideality, series = characterise.fit_diode(current, voltage, 27)
    assert saturation == pytest.approx(2e-9, rel=0.03)
    assert ideality == pytest.approx(1.8, rel=0.01)
    assert series == pytest.approx(3.0, rel=0.01)


def test_diode_fit_refuses_a_zero_current():
    with pytest.raises(CharacteriseError):
        characterise.fit_diode([0, 1e-3, 1e-2], [0.3, 0.6, 0.7], 27)


def test_resistance_from_two_points_in_both_orders():
    print("resistance of 1.5 ohm from 20 and 60 mA")
    assert characterise.resistance(0.03, 0.02, 0.09, 0.06) == pytest.approx(1.5)
    assert characterise.resistance(0.09, 0.06, 0.03, 0.02) == pytest.approx(1.5)
    assert characterise.resistance(-0.03, -0.02, -0.09, -0.06) == pytest.approx(1.5)


def test_resistance_refuses_one_current():
    with pytest.raises(CharacteriseError):
        characterise.resistance(0.03, 0.02, 0.09, 0.02)


def test_log_with_every_figure_parses():
    figures = figures_of("ldo_missing.log")
    assert characterise.take(figures, "v_reg", "case") == pytest.approx(1.80321)
    assert characterise.take(figures, "i_q", "case") == pytest.approx(7.05227e-5)


@pytest.mark.parametrize("case, message", [
    ("ldo_missing.log", "i_max is missing"),
    ("ldo_garbled.log", "i_max is garbled"),
])
def test_bad_figure_fails_naming_it(case, message):
    print(f"a log with i_max missing or garbled: {case}")
    figures = figures_of(case)
    with pytest.raises(CharacteriseError, match=message):
        for name in LDO_FIGURES:
            characterise.take(figures, name, case)


def test_figure_that_is_not_finite_fails():
    figures = figures_of("ldo_nan.log")
    with pytest.raises(CharacteriseError, match="v_reg is not finite"):
        characterise.take(figures, "v_reg", "ldo_nan.log")


def test_failed_run_fails_on_its_error_line():
    text = (CASES / "ran_badly.log").read_text()
    with pytest.raises(CharacteriseError, match="timestep too small"):
        characterise.check_log(text, 0, "ran_badly.log")
    with pytest.raises(CharacteriseError, match="exited with 1"):
        characterise.check_log("i_static = 1e-4\n", 1, "case")


def test_last_figure_of_a_name_wins():
    figures = characterise.parse_figures("vth = 1.0e-3 from= 0\nvth = 2.0e-3\n")
    assert characterise.take(figures, "vth", "case") == pytest.approx(2e-3)


def test_search_rounds_to_the_nearest_code():
    print("search on a line of 2 mV an LSB with the reset code 7.3 mV high")
    lsb = 2e-3

    def threshold(code):
        return 7.3e-3 + (code - 16) * lsb

    code = characterise.sar_code(threshold, lsb)
    assert code == 12
    assert abs(threshold(code)) <= lsb / 2


def test_search_with_the_offset_of_the_other_sign():
    lsb = 2e-3

    def threshold(code):
        return -11.1e-3 + (code - 16) * lsb

    code = characterise.sar_code(threshold, lsb)
    assert code == 22
    assert abs(threshold(code)) <= lsb / 2


def test_search_saturates_at_the_ends():
    lsb = 2e-3
    assert characterise.sar_code(lambda code: 0.2 + code * lsb, lsb) == 0
    assert characterise.sar_code(lambda code: -0.2 + code * lsb, lsb) == 31


def test_superposed_threshold_adds_the_bit_weights():
    measured = {0: -20e-3, 1: -18e-3, 2: -16.1e-3, 4: -12e-3, 8: -4.2e-3, 16: 11e-3, 15: 7.5e-3, 31: 42e-3}
    threshold = characterise.superposed_threshold(measured)
    assert threshold(3) == pytest.approx(-20e-3 + 2e-3 + 3.9e-3)
    assert threshold(16) == pytest.approx(11e-3)


def test_spice_numbers():
    assert characterise.spice_number("289p") == pytest.approx(289e-12)
    assert characterise.spice_number("1meg") == pytest.approx(1e6)
    assert characterise.spice_number("9m") == pytest.approx(9e-3)
    with pytest.raises(CharacteriseError):
        characterise.spice_number("x9")


def test_fixed_parameters_from_the_project_files():
    print("link, straps and logic from benches/link.inc, ip/skorect.sp and the RTL")
    link = characterise.link_parameters()
    assert link["freq"] == pytest.approx(13.56e6)
    assert link["l_coil"] == pytest.approx(476e-9)
    assert link["q_coil"] == 60
    assert link["k"] == pytest.approx(0.25)
    assert link["esr"] == pytest.approx(0.01)
    assert link["esl"] == pytest.approx(1e-9)
    straps = characterise.strap_parameters()
    assert straps == pytest.approx({"r_ac": 0.0620, "r_vrect": 0.0072, "r_vss": 0.0883})
    logic = characterise.logic_parameters()
    assert logic == {"sync_clocks": 2, "hi_clocks": 8, "timeout_clocks": 512, "bits": 5, "bit_clocks": 8,
                     "handover_clocks": 2, "reset_code": 16}


def test_noise_figure_parses():
    print("the integrated noise of a cmp_noise log")
    figures = figures_of("cmp_noise.log")
    noise = characterise.noise_figure(figures, "cmp_noise.log")
    assert noise["cmp_noise_v"] == pytest.approx(102.724e-6)
    assert noise["f_pole"] == pytest.approx(115.129e6)


@pytest.mark.parametrize("line, message", [
    ("", "cmp_noise_v is missing"),
    ("cmp_noise_v = 1.0e-4V", "cmp_noise_v is garbled"),
    ("cmp_noise_v = nan", "cmp_noise_v is not finite"),
    ("cmp_noise_v = 0", "cmp_noise_v is not positive"),
])
def test_bad_noise_figure_fails(line, message):
    print(f"a cmp_noise log that fails with {message!r}")
    text = (CASES / "cmp_noise.log").read_text().replace("cmp_noise_v = 0.000102724", line)
    with pytest.raises(CharacteriseError, match=message):
        characterise.noise_figure(characterise.parse_figures(text), "case")
