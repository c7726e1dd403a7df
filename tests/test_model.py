"""Tests of the behavioural model.

tests/cases/model/params_tt.json is a test input with values chosen to look typical. It is
not a result of the block simulations.
"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from skorect.model import ParamsError, Params, load_params, steady_state, startup
from skorect.model.bridge import Bridge, lambert_w
from skorect.model.cycle import ACTIVE, PASSIVE, Cycle
from skorect.model.ldo import Ldo
from skorect.model.startup import Sequencer, _regulated_since
from skorect import records

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
PARAMS = CASES / "params_tt.json"


@pytest.fixture(scope="module")
def params():
    return load_params(PARAMS)


@pytest.fixture(scope="module")
def nominal(params):
    print("steady state at 10 mA")
    return steady_state(params, 10e-3)


def ideal(params, resistance=0.5):
    """Switches of equal resistance with no delay, no offset and no diode."""
    return params.replace(
        bridge={"r_mn": resistance, "r_mp": resistance, "diode_is": 1e-30},
        comparator={"t_on": 0.0, "t_off": 0.0, "vth_cal": 0.0, "vth_reset": 0.0})


def source_cycle(params, vin, vrect, mode=ACTIVE, vth=0.0, steps=4096):
    """One cycle of the bridge fed by vin sin(omega t) at the pads into a fixed VRECT."""
    omega = params.omega

    def source(time):
        return vin * math.sin(omega * time)

    cycle = Cycle(params, mode=mode, vth=vth, steps=steps, source=source)
    return cycle.run(np.zeros(4), 0.0, 0.0, vrect, wave=True)


def opening_time(wave, switch):
    """Time at which a switch opens in the first half cycle where it was closed."""
    closed = wave[switch]
    index = np.nonzero(closed[:-1] & ~closed[1:])[0]
    return wave["t"][index[0] + 1]


# closed-form checks

def test_lambert_w_inverts():
    print("Lambert W against w exp(w)")
    for log_z in (-40.0, -3.0, 0.0, 0.7, 5.0, 80.0):
        w = lambert_w(log_z)
        assert math.log(w) + w == pytest.approx(log_z, abs=1e-12)


def test_ideal_bridge_matches_resistive_rectifier(params):
    print("ideal switches against the closed form of a rectifier with series resistance")
    model = ideal(params)
    vin, vrect = 2.55, 2.0
    bridge = Bridge(model)
    resistance = 2 * bridge.r_ac + bridge.r_p + bridge.r_n
    angle = math.asin(vrect / vin)
    current = (2 * vin * math.cos(angle) - vrect * (math.pi - 2 * angle)) / (math.pi * resistance)
    power = (vin ** 2 * ((math.pi - 2 * angle) / 2 + math.sin(2 * angle) / 2)
             - 2 * vin * vrect * math.cos(angle)) / (math.pi * resistance)

    result = source_cycle(model, vin, vrect)
    assert result.i_bridge == pytest.approx(current, rel=2e-3)
    assert result.p_in == pytest.approx(power, rel=2e-3)
    assert result.q_reverse < 1e-3 * current * model.period


def test_ideal_switches_on_the_link_reach_the_peak(params):
    print("near-ideal switches on the link: VRECT near the peak, PCE near 100 %")
    model = ideal(params, 0.05).replace(straps={"r_ac": 1e-3, "r_vrect": 1e-3, "r_vss": 1e-3},
                                        quiescent={"i_static": 0.0}, bridge={"q_gate": 0.0})
    result = steady_state(model, 1e-3, steps=2048)
    assert 2.50 < result.vrect_v < 2.55
    assert result.pce_pct > 99.5


def test_passive_bridge_at_light_load(params):
    print("passive bridge at light load: VRECT is the peak less the diode drop at its current")
    result = steady_state(params, 0.2e-3, mode=PASSIVE)
    periodic = result.periodic
    cycle = Cycle(params, mode=PASSIVE)
    wave = cycle.run(periodic.state, periodic.phase, periodic.drive,
                     periodic.vrect - params.link.esr * result.i_draw_a, wave=True).wave
    peak_current = np.max(np.abs(wave["i_ac"]))
    bridge = Bridge(params)
    vt = bridge.diode_vt
    drop = (vt * math.log(peak_current / bridge.diode_is) + peak_current * bridge.diode_rs
            + peak_current * (bridge.r_p + 2 * bridge.r_ac))
    print(f"  VRECT {result.vrect_v:.4f} V, peak current {peak_current * 1e3:.2f} mA, "
          f"drop {drop:.4f} V")
    assert 0.4 < drop < 1.0
    assert result.vrect_v == pytest.approx(params.corner.vin - drop, abs=0.01)
    assert result.losses_w["body_diode"] > 0.5 * (result.p_in_w - result.p_out_w)


def test_power_balance(nominal):
    print("input power is output power plus the losses")
    total = nominal.p_out_w + sum(nominal.losses_w.values())
    assert total == pytest.approx(nominal.p_in_w, rel=1e-9)
    assert nominal.vin_pk_v == pytest.approx(2.55, rel=1e-5)
    assert nominal.i_draw_a == pytest.approx(10e-3 + 250e-6 + 70e-6 + nominal.i_gate_a)


def test_gate_drive(params):
    print("gate drive is 2 q_gate f VRECT / v_gate")
    assert params.gate_current(2.2) == pytest.approx(2 * 13.56e6 * 2.5e-12)


# losses against their causes

def test_conduction_loss_doubles_with_resistance(params):
    print("conduction loss with r_mn and r_mp doubled, fed by a near current source")
    # 40 ohm coil straps make the feed close to a current source
    feed = ideal(params, 1.0).replace(straps={"r_ac": 20.0})
    doubled = feed.replace(bridge={"r_mn": 2.0, "r_mp": 2.0})
    first = source_cycle(feed, 10.0, 2.2)
    second = source_cycle(doubled, 10.0, 2.2)
    ratio = second.conduction / first.conduction
    per_square = (second.conduction / second.i_square) / (first.conduction / first.i_square)
    print(f"  ratio {ratio:.3f}, per mean square current {per_square:.4f}")
    assert per_square == pytest.approx(2.0, rel=1e-3)
    assert 1.8 < ratio < 2.0
    assert first.conduction / first.i_square == pytest.approx(2.0, rel=1e-3)


def test_resistance_costs_efficiency(params, nominal):
    print("doubled switch resistance at 10 mA: more conduction loss, lower PCE and VRECT")
    doubled = steady_state(params.replace(bridge={"r_mn": 3.0, "r_mp": 1.6}), 10e-3)
    ratio = doubled.losses_w["conduction"] / nominal.losses_w["conduction"]
    print(f"  ratio {ratio:.3f}")
    assert 1.3 < ratio < 2.0
    assert doubled.pce_pct < nominal.pce_pct - 1.0
    assert doubled.vrect_v < nominal.vrect_v


def test_offset_moves_turn_off(params):
    print("positive threshold opens earlier with less reverse charge, negative later")
    openings = {}
    charges = {}
    for vth in (-5e-3, 0.0, 5e-3):
        result = source_cycle(params, 2.55, 2.2, vth=vth, steps=2048)
        openings[vth] = opening_time(result.wave, "s2")
        charges[vth] = result.q_reverse
    assert openings[5e-3] < openings[0.0] < openings[-5e-3]
    assert charges[5e-3] < charges[0.0] < charges[-5e-3]


def test_offset_on_the_link(params, nominal):
    print("positive threshold on the link: less reverse charge than the calibrated one")
    later = steady_state(params, 10e-3, vth=8e-3)
    earlier = steady_state(params, 10e-3, vth=-8e-3)
    assert later.q_reverse_c < nominal.q_reverse_c < earlier.q_reverse_c


def test_longer_turn_off_delay_costs_more(params):
    print("a longer t_off gives more reverse conduction")
    short = source_cycle(params.replace(comparator={"t_off": 1e-9}), 2.55, 2.2, steps=2048)
    long = source_cycle(params.replace(comparator={"t_off": 3e-9}), 2.55, 2.2, steps=2048)
    assert long.reverse > 2 * short.reverse
    assert long.q_reverse > 2 * short.q_reverse
    assert long.i_bridge < short.i_bridge


def test_turn_on_delay_feeds_the_body_diode(params):
    print("a longer t_on puts more charge through the body diode")
    # 4 ohm of coil straps keep the closed switch's drop below the diode's knee
    feed = params.replace(bridge={"r_mn": 0.5, "r_mp": 0.5}, straps={"r_ac": 2.0})
    short = source_cycle(feed.replace(comparator={"t_on": 0.5e-9}), 2.55, 1.0, steps=2048)
    long = source_cycle(feed.replace(comparator={"t_on": 4e-9}), 2.55, 1.0, steps=2048)
    print(f"  body diode {short.body_diode * 1e3:.4f} and {long.body_diode * 1e3:.4f} mW")
    assert long.q_diode > 100 * short.q_diode
    assert long.body_diode > 1e-4


def test_passive_mode_keeps_switches_open(params):
    print("passive bridge: only the body diodes return the current")
    result = source_cycle(params, 2.55, 1.6, mode=PASSIVE, steps=1024)
    assert not result.wave["s1"].any() and not result.wave["s2"].any()
    assert result.q_switch == 0.0
    assert result.q_diode > 0.0


# regulator and sequence

def test_ldo_regulates_and_drops_out(params):
    print("LDO: regulated output, dropout below, nothing when disabled")
    ldo = Ldo(params)
    assert ldo.output(2.2, 10e-3) == pytest.approx(1.8 - 0.5 * 10e-3)
    assert ldo.output(1.85, 10e-3) == pytest.approx(1.85 - 15 * 10e-3)
    assert ldo.output(2.2, 40e-3) is None
    assert ldo.pass_current(2.2, 1.0, enabled=False)[0] == 0.0
    assert ldo.pass_current(2.2, 0.0)[0] == pytest.approx(30e-3)


def test_sequencer_counts(params):
    print("sequencer: ACT three clocks after RDY, CAL after HI, DONE after the search")
    sequencer = Sequencer(params.logic)
    history = []
    for edge in range(120):
        sequencer.edge(rdy=True, hi=edge >= 20)
        history.append((sequencer.act, sequencer.cal, sequencer.done))
    act = next(index for index, item in enumerate(history) if item[0])
    cal = next(index for index, item in enumerate(history) if item[1])
    done = next(index for index, item in enumerate(history) if item[2])
    assert act == 2
    # HI seen at edge 20, synchronised by two flip-flops, then eight clocks high
    assert cal == 20 + 2 + 8 - 1
    assert done == cal + 5 * 8 + 2
    assert not history[cal][0] and history[done][0]


def test_regulated_since():
    print("t_reg: the last entry into the band, None when outside at the end")
    times = np.arange(6) * 1.0
    assert _regulated_since(times, np.array([0, 1.0, 1.79, 1.9, 1.8, 1.8])) == pytest.approx(3.5, abs=0.1)
    assert _regulated_since(times, np.array([0, 1.0, 1.79, 1.8, 1.8, 1.7])) is None


def test_startup_at_one_milliamp(params):
    print("start-up at 1 mA")
    result = startup(params, 1e-3, t_end=60e-6)
    print(result.summary())
    assert result.t_rdy_s < result.t_act_s < result.t_cal_s < result.t_done_s
    assert result.t_done_s - result.t_cal_s == pytest.approx(42 * params.period, rel=0.05)
    assert result.t_reg_s is not None and result.t_reg_s < 60e-6
    assert abs(result.vreg_end_v - 1.8) < 0.03 * 1.8


# records

def test_calibration_yield_known_cases(params):
    print("calibration yield: no mismatch trims to within half an LSB, huge mismatch fails")
    quiet = records.calibration_yield(params, sigma_pre=1e-9, noise=0.0, draws=50)
    assert quiet["yield_pct"] == 100.0
    assert quiet["residual_max_v"] <= 0.5 * params.comparator.lsb * (1 + params.comparator.dnl_msb_lsb)
    wild = records.calibration_yield(params, sigma_pre=0.2, noise=0.0, draws=200)
    assert wild["yield_pct"] < 30.0
    assert wild["out_of_reach"] > 100
    assert wild["range_low_v"] < 0 < wild["range_high_v"]


# parameter file

def garbled(tmp_path, group, key, value):
    data = json.loads(PARAMS.read_text())
    if value is KeyError:
        del data[group][key]
    else:
        data[group][key] = value
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data).replace('"__nan__"', "NaN"))
    return path


@pytest.mark.parametrize("group, key, value", [
    ("bridge", "r_mn", KeyError),
    ("comparator", "t_off", KeyError),
    ("ldo", "r_drop", "15 ohm"),
    ("bridge", "diode_is", "__nan__"),
    ("straps", "r_vss", -0.08),
    ("bridge", "r_mp", -0.8),
    ("logic", "bits", 4.5),
    ("link", "esr", True),
])
def test_bad_parameter_names_its_key(tmp_path, group, key, value):
    print(f"parameter file with {group}.{key} = {value!r}")
    path = garbled(tmp_path, group, key, value)
    with pytest.raises(ParamsError, match=rf"\b{group}\.{key}\b"):
        load_params(path)


def test_missing_group_and_bad_file(tmp_path):
    print("parameter file without a group, and not JSON")
    data = json.loads(PARAMS.read_text())
    del data["quiescent"]
    with pytest.raises(ParamsError, match="quiescent"):
        Params(data)
    path = tmp_path / "broken.json"
    path.write_text("{")
    with pytest.raises(ParamsError, match="not JSON"):
        load_params(path)
