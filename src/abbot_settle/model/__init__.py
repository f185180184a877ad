from .circuit import final_level, swing
from .closed import (energy, settling_access_resistance, settling_bias_lambda, settling_gamma_series,
                     settling_square_law)
from .kcl import Transient, integrate, settling_kcl
from .readout import ModelError, Readout

__all__ = [
    "ModelError",
    "Readout",
    "Transient",
    "energy",
    "final_level",
    "integrate",
    "settling_access_resistance",
    "settling_bias_lambda",
    "settling_gamma_series",
    "settling_kcl",
    "settling_square_law",
    "swing",
]
