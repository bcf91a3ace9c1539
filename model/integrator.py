"""Integrator non-idealities"""

import math


def leaky_integrator(sampling, integrating, parasitic, dc_gain):
    """Pole and charge scale of a delaying SC integrator with an OTA of finite DC gain A.

    Per side, the summing node sits at vx = -vout/A (virtual-ground error) with Ci from it to the
    output and Cp from it to ground. Each sampling capacitor Cs_k has its node-side plate at 0 in
    ph1 while its other plate is at a_k, and joins the node in ph2 while its other plate is at b_k;
    x_k = a_k - b_k (int1: u - d; int2: v1 for Cs2a, -d for Cs2b). Charge conservation at the
    node from the end of ph1 (vout = v[n]) to the end of ph2 (vout = v[n+1]) gives

        -Ci v[n+1] (1 + 1/A) - (Cp + sum Cs_k) v[n+1] / A - sum Cs_k b_k
            = -Ci v[n] (1 + 1/A) - Cp v[n] / A - sum Cs_k a_k

    so that

        v[n+1] = p v[n] + sum(Cs_k x_k) / D
        D = Ci + (Ci + Cp + sum Cs_k) / A
        p = (Ci + (Ci + Cp) / A) / D

    The pole p moves inside the unit circle, 1 - p = sum(Cs_k) / (A D), and each gain Cs_k / D
    drops from Cs_k / Ci by 1 / (1 + 1/(A beta)), beta = Ci / (Ci + Cp + sum Cs_k). In ph1 the node
    holds Ci and Cp only and its charge does not change, so v stays at v[n+1].

    sampling is the list of Cs_k. Returns p and 1 / D.
    """
    total = sum(sampling)
    denominator = integrating + (integrating + parasitic + total) / dc_gain
    pole = (integrating + (integrating + parasitic) / dc_gain) / denominator
    return pole, 1.0 / denominator


def feedback_factor(sampling, integrating, parasitic):
    """beta = Ci / (Ci + Cp + sum Cs_k) of the integration phase."""
    return integrating / (integrating + parasitic + sum(sampling))


def time_constant(beta, gbw_hz):
    """Closed-loop time constant tau = 1 / (2 pi beta GBW) of a one-pole OTA."""
    return 1.0 / (2 * math.pi * beta * gbw_hz)


def settled_step(step, time, tau, slew):
    """Output change after time of a phase whose ideal change is step: slew, then settle linearly.

    |Vs| <= SR tau:  Vs (1 - exp(-T/tau))                          (linear from the start)
    otherwise:       t0 = |Vs|/SR - tau
                     T > t0:  sgn(Vs) (|Vs| - SR tau exp(-(T - t0)/tau))  (slews for t0, then linear)
                     T <= t0: sgn(Vs) SR T                                  (slews throughout)

    At t0 the slewing output SR t0 = |Vs| - SR tau has the linear slope SR, so the two parts join
    smoothly. This is the model of Malcovati et al., "Behavioral modeling of switched-capacitor
    sigma-delta modulators", IEEE Transactions on Circuits and Systems I, 2003, section on slew
    rate and GBW.
    """
    magnitude = abs(step)
    if magnitude <= slew * tau:
        return step * (1.0 - math.exp(-time / tau))
    slewing = magnitude / slew - tau
    if slewing >= time:
        return math.copysign(slew * time, step)
    return math.copysign(magnitude - slew * tau * math.exp(-(time - slewing) / tau), step)
