"""Model parameters"""

import copy
import json
import math
from pathlib import Path
from types import SimpleNamespace

# Sign rules: "positive" (> 0), "non-negative" (>= 0), "any" (finite), "count" (integer >= 1),
# "code" (integer >= 0), "text"
SCHEMA = {
    "corner": {
        "name": "text",
        "temp_c": "any",
        "vdd": "positive",
        "vin": "positive",
    },
    "netlist": "text",
    "link": {
        "freq": "positive",
        "l_coil": "positive",
        "q_coil": "positive",
        "c_tune": "positive",
        "k": "positive",
        "r_source": "positive",
        "c_rect": "positive",
        "c_reg": "positive",
        "esr": "positive",
        "esl": "non-negative",
    },
    "straps": {
        "r_ac": "positive",
        "r_vrect": "positive",
        "r_vss": "positive",
    },
    "bridge": {
        "r_mn": "positive",
        "r_mp": "positive",
        "diode_is": "positive",
        "diode_n": "positive",
        "diode_rs": "positive",
        "q_gate": "non-negative",
        "v_gate": "positive",
    },
    "comparator": {
        "t_on": "non-negative",
        "t_off": "non-negative",
        "vth_reset": "any",
        "vth_cal": "any",
        "lsb": "positive",
        "dnl_msb_lsb": "any",
    },
    "quiescent": {
        "i_static": "non-negative",
    },
    "ldo": {
        "v_reg": "positive",
        "r_load": "positive",
        "line": "any",
        "v_line_ref": "positive",
        "r_drop": "positive",
        "i_max": "positive",
        "i_q": "non-negative",
    },
    "bias": {
        "v_bias_min": "positive",
        "t_bias": "non-negative",
        "v_rdy_on": "positive",
        "v_rdy_off": "positive",
        "v_hi_on": "positive",
        "v_hi_off": "positive",
    },
    "logic": {
        "sync_clocks": "count",
        "hi_clocks": "count",
        "timeout_clocks": "count",
        "bits": "count",
        "bit_clocks": "count",
        "handover_clocks": "count",
        "reset_code": "code",
    },
}

BOLTZMANN_OVER_Q = 8.617333262e-5


class ParamsError(ValueError):
    """A parameter file that the model can't use."""


def _check_value(name, rule, value):
    if rule == "text":
        if not isinstance(value, str) or not value.strip():
            raise ParamsError(f"{name}: expected text, got {value!r}")
        return value

    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{name}: expected a number, got {value!r}")
    if not math.isfinite(value):
        raise ParamsError(f"{name}: expected a finite number, got {value!r}")

    if rule in ("count", "code"):
        if float(value) != int(value):
            raise ParamsError(f"{name}: expected an integer, got {value!r}")
        value = int(value)
        if value < (1 if rule == "count" else 0):
            raise ParamsError(f"{name}: {value} is out of range")
        return value

    value = float(value)
    if rule == "positive" and not value > 0:
        raise ParamsError(f"{name}: must be positive, got {value!r}")
    if rule == "non-negative" and value < 0:
        raise ParamsError(f"{name}: must not be negative, got {value!r}")
    return value


class Params:
    """Block parameters at one corner, in SI units, grouped as in the parameter file.

    Every group is a namespace (params.bridge.r_mn). The quiescent draw i_static excludes the
    LDO's own i_q, which the model adds while the LDO is enabled, and the gate drive, which it
    works out from q_gate.
    """

    def __init__(self, data, source=None):
        if not isinstance(data, dict):
            raise ParamsError("parameter file: expected a JSON object")
        self.source = source
        self.data = {}
        for group, rules in SCHEMA.items():
            if group not in data:
                raise ParamsError(f"{group}: missing")
            if isinstance(rules, str):
                self.data[group] = _check_value(group, rules, data[group])
                setattr(self, group, self.data[group])
                continue
            if not isinstance(data[group], dict):
                raise ParamsError(f"{group}: expected a group of values")
            values = {}
            for key, rule in rules.items():
                name = f"{group}.{key}"
                if key not in data[group]:
                    raise ParamsError(f"{name}: missing")
                values[key] = _check_value(name, rule, data[group][key])
            self.data[group] = values
            setattr(self, group, SimpleNamespace(**values))
        self._check_relations()

    def _check_relations(self):
        if self.link.k >= 1:
            raise ParamsError(f"link.k: must be below 1, got {self.link.k}")
        if self.bias.v_rdy_off >= self.bias.v_rdy_on:
            raise ParamsError("bias.v_rdy_off: must lie below bias.v_rdy_on")
        if self.bias.v_hi_off >= self.bias.v_hi_on:
            raise ParamsError("bias.v_hi_off: must lie below bias.v_hi_on")
        if self.logic.reset_code >= 2 ** self.logic.bits:
            raise ParamsError("logic.reset_code: must fit in logic.bits")

    def replace(self, **groups):
        """A copy with some values changed, as replace(bridge={"r_mn": 3.0})."""
        data = copy.deepcopy(self.data)
        for group, changes in groups.items():
            if isinstance(changes, dict):
                data[group].update(changes)
            else:
                data[group] = changes
        return Params(data, self.source)

    # derived quantities
    @property
    def omega(self):
        return 2 * math.pi * self.link.freq

    @property
    def period(self):
        return 1.0 / self.link.freq

    @property
    def r_coil(self):
        """Series resistance of each coil, 2 pi f L / Q."""
        return self.omega * self.link.l_coil / self.link.q_coil

    @property
    def thermal_voltage(self):
        return BOLTZMANN_OVER_Q * (self.corner.temp_c + 273.15)

    def gate_current(self, vrect):
        """Gate drive drawn from VRECT by the two switches, one closing each a cycle."""
        return 2 * self.link.freq * self.bridge.q_gate * vrect / self.bridge.v_gate

    def __repr__(self):
        return f"Params({self.corner.name}, {self.source})"


def load_params(path):
    """Read and check a parameter file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamsError(f"parameter file {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParamsError(f"parameter file {path}: not JSON ({error})") from None
    return Params(data, source=str(path))
