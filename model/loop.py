"""Boser-Wooley loop of Iglarn"""

import dataclasses
import numbers
from typing import NamedTuple

import numpy as np

from model import noise
from model.integrator import feedback_factor, leaky_integrator, settled_step, time_constant


class Run(NamedTuple):
    """Bits (0/1) and both integrator outputs (V differential) at each cycle's decision.

    first_integrator[n] and second_integrator[n] are v1 and v2 as held in ph1 of cycle n, from
    which bit n is decided; index 0 is the state at release, both zero. It unpacks as
    bits, v1, v2 = simulate(...).
    """

    bits: np.ndarray
    first_integrator: np.ndarray
    second_integrator: np.ndarray


@dataclasses.dataclass(frozen=True)
class Stage:
    """One integrator's update v[n+1] = v[n] + settled(p v[n] + sum(g_k x_k) - v[n]), g_k = Cs_k / D."""

    pole: float
    scales: tuple
    tau: float
    slew: float
    time: float

    def update(self, value, *inputs):
        target = self.pole * value + sum(scale * x for scale, x in zip(self.scales, inputs))
        return value + settled_step(target - value, self.time, self.tau, self.slew)


def stages(parameters):
    """int1 and int2 as Stage objects from the capacitors and OTA figures."""
    int1, int2 = parameters.int1, parameters.int2
    time = parameters.settling_s

    # Make int1: Cs1 takes the input in ph1 and the DAC in ph2
    pole, scale = leaky_integrator([int1.cs], int1.ci, int1.cp, parameters.ota1.dc_gain)
    beta = feedback_factor([int1.cs], int1.ci, int1.cp)
    first = Stage(pole, (int1.cs * scale,), time_constant(beta, parameters.ota1.gbw_hz),
                  parameters.ota1.slew_v_per_s, time)

    # Make int2: Cs2a takes v1, Cs2b the DAC
    sampling = [int2.cs_a, int2.cs_b]
    pole, scale = leaky_integrator(sampling, int2.ci, int2.cp, parameters.ota2.dc_gain)
    beta = feedback_factor(sampling, int2.ci, int2.cp)
    second = Stage(pole, (int2.cs_a * scale, int2.cs_b * scale), time_constant(beta, parameters.ota2.gbw_hz),
                   parameters.ota2.slew_v_per_s, time)
    return first, second


def simulate(parameters, inputs, seed):
    """Run the loop on one differential input (V) a cycle, from both integrators at zero.

    Cycle n: the comparator decides bit n = [v2[n] >= 0] in ph1, while Cs1 samples u[n] and
    Cs2a samples v1[n]; in ph2 the DAC gives d = +vref for bit 1 and -vref for bit 0, and

        v1[n+1] = v1[n] + settled(p1 v1[n] + g1 (u[n] + e1[n] - d) - v1[n])
        v2[n+1] = v2[n] + settled(p2 v2[n] + g2a (v1[n] + e2[n]) - g2b d - v2[n])

    with e1 and e2 the noise at int1's and int2's inputs. Ideally p = 1, g1 = Cs1/Ci1 = 0.25,
    g2a = Cs2a/Ci2 = 0.5, g2b = Cs2b/Ci2 = 0.25. Cycle 0 is the transistors' release cycle.
    """
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral):
        raise ValueError(f"seed must be an integer, got {seed!r}")
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size == 0:
        raise ValueError("inputs must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("inputs must be finite")
    count = inputs.size
    first, second = stages(parameters)
    draws = noise.draw(parameters, count, np.random.default_rng(seed))
    reference = parameters.vref_diff

    # Add the noise to each integrator's input
    first_inputs = (inputs + draws.first).tolist()
    second_noise = draws.second.tolist()

    bits = np.empty(count, dtype=int)
    first_outputs = np.empty(count)
    second_outputs = np.empty(count)
    v1 = v2 = 0.0
    for n in range(count):
        # Decide on v2 held from the last ph2
        bit = 1 if v2 >= 0.0 else 0
        dac = reference if bit else -reference
        bits[n] = bit
        first_outputs[n] = v1
        second_outputs[n] = v2

        # Integrate both in ph2 from the values held in ph1
        v1, v2 = (first.update(v1, first_inputs[n] - dac),
                  second.update(v2, v1 + second_noise[n], -dac))
    return Run(bits, first_outputs, second_outputs)
