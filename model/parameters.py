"""Parameters of the loop model"""

import dataclasses
import json
import math
from pathlib import Path

ZERO_CELSIUS_K = 273.15


class ParameterError(ValueError):
    """A parameter file is missing, garbled, incomplete or holds a wrong value."""


@dataclasses.dataclass(frozen=True)
class FirstIntegrator:
    """int1's capacitors per side, in farads."""

    cs: float
    ci: float
    cp: float


@dataclasses.dataclass(frozen=True)
class SecondIntegrator:
    """int2's capacitors per side, in farads."""

    cs_a: float
    cs_b: float
    ci: float
    cp: float


@dataclasses.dataclass(frozen=True)
class Amplifier:
    """One OTA as the bench measured it inside its integrator."""

    dc_gain: float
    gbw_hz: float
    slew_v_per_s: float
    thermal_v: float
    flicker_v: float


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Everything the loop model needs, in SI units; voltages are differential."""

    clock_hz: float
    band_hz: float
    vref_diff: float
    full_scale_diff: float
    temperature_c: float
    nonoverlap_s: float
    int1: FirstIntegrator
    int2: SecondIntegrator
    ota1: Amplifier
    ota2: Amplifier

    @property
    def osr(self):
        return self.clock_hz / (2 * self.band_hz)

    @property
    def temperature_k(self):
        return self.temperature_c + ZERO_CELSIUS_K

    @property
    def settling_s(self):
        """Integration time: half a period less the non-overlap."""
        return 0.5 / self.clock_hz - self.nonoverlap_s


# Rules per key: "positive", or "not_negative"
TOP_RULES = {
    "clock_hz": "positive",
    "band_hz": "positive",
    "vref_diff": "positive",
    "full_scale_diff": "positive",
    "temperature_c": "kelvin",
    "nonoverlap_s": "not_negative",
}
SECTIONS = {
    "int1": (FirstIntegrator, {"cs": "positive", "ci": "positive", "cp": "not_negative"}),
    "int2": (SecondIntegrator, {"cs_a": "positive", "cs_b": "positive", "ci": "positive", "cp": "not_negative"}),
    "ota1": (Amplifier, {"dc_gain": "positive", "gbw_hz": "positive", "slew_v_per_s": "positive",
                         "thermal_v": "not_negative", "flicker_v": "not_negative"}),
    "ota2": (Amplifier, {"dc_gain": "positive", "gbw_hz": "positive", "slew_v_per_s": "positive",
                         "thermal_v": "not_negative", "flicker_v": "not_negative"}),
}


def _number(name, value, rule):
    # Reject booleans, which JSON readers hand back as ints
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name}: not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name}: not finite: {value!r}")
    if rule == "positive" and value <= 0:
        raise ParameterError(f"{name}: must be positive, got {value!r}")
    if rule == "not_negative" and value < 0:
        raise ParameterError(f"{name}: must not be negative, got {value!r}")
    # 0 K is allowed: it silences kT/C, as in ideal()
    if rule == "kelvin" and value < -ZERO_CELSIUS_K:
        raise ParameterError(f"{name}: below absolute zero, got {value!r}")
    return value


def _check_keys(prefix, data, expected):
    if not isinstance(data, dict):
        raise ParameterError(f"{prefix or 'parameters'}: must be a JSON object")
    for key in expected:
        if key not in data:
            raise ParameterError(f"{prefix}{key}: missing key")
    for key in data:
        if key not in expected:
            raise ParameterError(f"{prefix}{key}: unknown key")


def from_dict(data):
    """Build and check Parameters from a dict shaped like the JSON file."""
    _check_keys("", data, list(TOP_RULES) + list(SECTIONS))
    values = {key: _number(key, data[key], rule) for key, rule in TOP_RULES.items()}
    for section, (kind, rules) in SECTIONS.items():
        _check_keys(f"{section}.", data[section], rules)
        values[section] = kind(**{key: _number(f"{section}.{key}", data[section][key], rule)
                                  for key, rule in rules.items()})
    parameters = Parameters(**values)

    # Check the relations between keys
    if parameters.band_hz >= parameters.clock_hz / 2:
        raise ParameterError("band_hz: must be below half of clock_hz")
    if parameters.settling_s <= 0:
        raise ParameterError("nonoverlap_s: must be shorter than half a clock period")
    return parameters


def to_dict(parameters):
    """The JSON shape of Parameters, for a bench that writes the file."""
    return dataclasses.asdict(parameters)


def load(path):
    """Read and check a JSON parameter file."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not JSON: {error}") from None
    try:
        return from_dict(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def save(parameters, path):
    """Write Parameters as a JSON file that load() reads back."""
    Path(path).write_text(json.dumps(to_dict(parameters), indent=2) + "\n")


def ideal(clock_hz=256e3, band_hz=1e3, vref_diff=0.8, full_scale_diff=0.8, nonoverlap_s=20e-9):
    """The design's capacitor ratios with huge gain, GBW and slew and no noise.

    Noise is off because the temperature is 0 K (no kT/C) and both OTAs have zero noise figures.
    """
    amplifier = Amplifier(dc_gain=1e12, gbw_hz=1e15, slew_v_per_s=1e18, thermal_v=0.0, flicker_v=0.0)
    return from_dict(to_dict(Parameters(
        clock_hz=clock_hz, band_hz=band_hz, vref_diff=vref_diff, full_scale_diff=full_scale_diff,
        temperature_c=-ZERO_CELSIUS_K, nonoverlap_s=nonoverlap_s,
        int1=FirstIntegrator(cs=1e-12, ci=4e-12, cp=0.0),
        int2=SecondIntegrator(cs_a=0.5e-12, cs_b=0.25e-12, ci=1e-12, cp=0.0),
        ota1=amplifier, ota2=amplifier)))
