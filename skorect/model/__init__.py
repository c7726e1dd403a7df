"""Behavioural model of the Skorect front end"""

from .params import Params, ParamsError, load_params
from .startup import T_REG_NEVER_S, Startup, bridge_table, startup
from .steady import ConvergenceError, SteadyState, steady_state

__all__ = [
    "ConvergenceError",
    "Params",
    "ParamsError",
    "Startup",
    "SteadyState",
    "T_REG_NEVER_S",
    "bridge_table",
    "load_params",
    "startup",
    "steady_state",
]
