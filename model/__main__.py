"""Command line of the loop model"""

import argparse
import sys

from model import noise
from model.integrator import feedback_factor, leaky_integrator, time_constant
from model.measure import DEFAULT_TONE_BIN, ones_density, sndr_db
from model.parameters import ParameterError, load

SAMPLES = 2 ** 16
LEVEL_DBFS = -6
DENSITY_LEVEL = 0.5


def describe(parameters):
    """Print the loop's derived coefficients and the input noise estimate."""
    int1, int2 = parameters.int1, parameters.int2
    print(f"model: clock {parameters.clock_hz / 1e3:g} kHz, band {parameters.band_hz:g} Hz, OSR {parameters.osr:g}, "
          f"integration time {parameters.settling_s * 1e6:.3f} us", flush=True)

    # Print each integrator's leak and settling
    for name, sampling, integrating, parasitic, amplifier in (
            ("int1", [int1.cs], int1.ci, int1.cp, parameters.ota1),
            ("int2", [int2.cs_a, int2.cs_b], int2.ci, int2.cp, parameters.ota2)):
        pole, scale = leaky_integrator(sampling, integrating, parasitic, amplifier.dc_gain)
        beta = feedback_factor(sampling, integrating, parasitic)
        tau = time_constant(beta, amplifier.gbw_hz)
        gains = ", ".join(f"{capacitor * scale:.4f}" for capacitor in sampling)
        print(f"model: {name} gains {gains}, pole 1 - {1 - pole:.3g}, beta {beta:.3f}, tau {tau * 1e9:.3g} ns, "
              f"slew {amplifier.slew_v_per_s / 1e6:.3g} V/us", flush=True)

    # Print the noise that reaches the input unshaped
    figures = noise.input_noise(parameters)
    print(f"model: in-band input noise at {parameters.temperature_c:g} C: kT/C {figures['ktc'] * 1e6:.2f} uV; "
          f"ota1 thermal {figures['ota_thermal'] * 1e6:.2f} uV and flicker {figures['ota_flicker'] * 1e6:.2f} uV, "
          f"an estimate from .noise (ngspice has no periodic noise analysis and its devices are silent in "
          f"transient); total {figures['total'] * 1e6:.2f} uV", flush=True)
    print(f"model: ota2 thermal {parameters.ota2.thermal_v * 1e6:.2f} uV and flicker "
          f"{parameters.ota2.flicker_v * 1e6:.2f} uV at v1, an estimate from .noise, shaped by the loop", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Run the loop model on a parameter file.")
    parser.add_argument("parameters", help="JSON parameter file")
    parser.add_argument("--seed", type=int, default=1, help="seed of every noise draw (default 1)")
    options = parser.parse_args(arguments)

    # Read the parameters
    print(f"model: reading {options.parameters}", flush=True)
    try:
        parameters = load(options.parameters)
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr, flush=True)
        return 2
    describe(parameters)

    # Measure SNDR on a coherent sine
    tone_hz = DEFAULT_TONE_BIN * parameters.clock_hz / SAMPLES
    print(f"model: sine at {LEVEL_DBFS} dBFS, bin {DEFAULT_TONE_BIN} ({tone_hz:.2f} Hz), {SAMPLES} samples, "
          f"seed {options.seed}; SNDR includes the noise estimate above", flush=True)
    print(f"sndr_db = {sndr_db(parameters, options.seed, SAMPLES, LEVEL_DBFS, DEFAULT_TONE_BIN):.2f}", flush=True)

    # Count ones at +0.5 FS
    level = DENSITY_LEVEL * parameters.full_scale_diff
    print(f"model: DC {level:+g} V differential, ones over cycles 20 to 219, seed {options.seed}", flush=True)
    print(f"ones_density = {ones_density(parameters, level, options.seed):.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
