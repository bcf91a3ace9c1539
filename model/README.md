# Loop model

You use this model to carry SNDR over 2^16 samples to every corner, which a transistor record can't reach in CI time. It is Iglarn's Boser-Wooley loop, cycle by cycle in Python, with the errors and noise that the transistors set: finite OTA gain, GBW and slewing, kT/C noise of the drawn capacitors, and the OTAs' noise from .noise. The model bench measures the parameters at each corner and calls it.

## Design

All voltages are differential. Cycle n, from both integrators at zero at release (cycle 0 is the transistors' release cycle):

| Phase | What happens |
|---|---|
| ph1 | The comparator decides bit n = [v2[n] ≥ 0]; Cs1 samples u[n]; Cs2a samples v1[n] |
| ph2 | The DAC gives d = +vref for bit 1 and -vref for bit 0; both integrators integrate |

    v1[n+1] = v1[n] + settled(p1 v1[n] + g1 (u[n] + e1[n] - d) - v1[n])
    v2[n+1] = v2[n] + settled(p2 v2[n] + g2a (v1[n] + e2[n]) - g2b d - v2[n])

Ideally p = 1 and g1 = Cs1/Ci1 = 0.25, g2a = Cs2a/Ci2 = 0.5, g2b = Cs2b/Ci2 = 0.25, as in design/int1.spice and design/int2.spice: Cs1 is two 0.5 pF units a side and Ci1 eight, Cs2a 0.5 pF, Cs2b 0.25 pF, Ci2 1 pF. Both integrators are non-inverting from their sampled plates, and the DAC reuses Cs1, so input and reference gains of int1 are equal. At +0.4 V (+0.5 FS) the ideal loop gives exactly 0.75 ones.

| Error | Function | Equation |
|---|---|---|
| Finite gain A | `integrator.leaky_integrator` | D = Ci + (Ci + Cp + ΣCs)/A, p = (Ci + (Ci + Cp)/A)/D, g_k = Cs_k/D; derived from charge at the summing node with vx = -vout/A |
| GBW | `integrator.time_constant` | τ = 1/(2π β GBW), β = Ci/(Ci + Cs + Cp); int2 uses Cs2a + Cs2b |
| Slewing and settling | `integrator.settled_step` | T = 1/(2 fclk) - non-overlap; \|Vs\| ≤ SR τ: Vs (1 - e^(-T/τ)); else t0 = \|Vs\|/SR - τ and \|Vs\| - SR τ e^(-(T - t0)/τ), or SR T if t0 ≥ T |
| kT/C of int1 | `noise.ktc_variance_first` | 4kT/Cs1 a sample at the input (two charges of kT·C a side) |
| kT/C of int2 | `noise.ktc_variance_second` | 4kT(Cs2a + Cs2b)/Cs2a² a sample at v1 |
| OTA thermal | `noise.white_sequence` | white, per-sample variance thermal² × OSR |
| OTA flicker | `noise.flicker_sequence` | 1/f by spectral synthesis, scaled so that its rms in 4 Hz to the band edge is the flicker figure |

The settling model is that of Malcovati et al., "Behavioral modeling of switched-capacitor sigma-delta modulators", IEEE Transactions on Circuits and Systems I, 2003, section on slew rate and GBW. ota1's noise figures come from the bench already referred to the input with the noise gain (Cs1 + Cp)/Cs1 (design review, finding 10) and enter at int1's input; ota2's are referred to v1 and enter at int2's input. Every draw comes from `numpy.random.default_rng(seed)` in a fixed order, so a seed gives the same bits, and noise scales exactly with its figures.

The OTA noise is an estimate from .noise: ngspice has no periodic noise analysis and its devices are silent in transient. The command prints it so.

The model leaves out: the ph2 kick of int1's output (design review, finding 9), settling that goes on in ph1, int1's settling onto Cs2a in ph1, output swing limits, gain that falls with swing, comparator offset and hysteresis, reference and switch settling, charge injection, p/n mismatch and clock jitter.

## Ports

| Call | Inputs | Returns |
|---|---|---|
| `parameters.load(path)` | JSON parameter file | frozen `Parameters`; `ParameterError` (a ValueError) naming the file and key |
| `parameters.from_dict(data)`, `to_dict`, `save` | dict shaped like the file | `Parameters`, dict, file |
| `parameters.ideal(clock_hz=256e3, ...)` | | design ratios, gain 1e12, GBW 1e15 Hz, slew 1e18 V/s, 0 K, no OTA noise |
| `loop.simulate(parameters, inputs, seed)` | differential input volts, one a cycle | `Run(bits, first_integrator, second_integrator)`, which unpacks as bits, v1, v2 |
| `measure.sndr_db(parameters, seed, samples=2**16, level_dbfs=-6, tone_bin=61)` | | SNDR in dB of the ±1 bitstream by `sqdr_db` of benches/post/spectrum.py, after 20 discarded cycles |
| `measure.ones_density(parameters, vin_diff, seed, discard=20, count=200)` | DC input | ones over cycles discard to discard + count - 1 |
| `python3 -m model PARAMETERS.json [--seed N]` | | progress, then `sndr_db = X` and `ones_density = Y` at +0.5 FS; exit 2 on a bad file |

The tone sits at tone_bin × fclk/samples, so the record holds whole periods; a bin that shares a factor with the sample count or lies outside the band is refused. The amplitude is full scale × 10^(dBFS/20).

## Parameter file

Every key is required, in SI units; an unknown key fails.

| Key | Meaning | Rule |
|---|---|---|
| clock_hz, band_hz | clock and band; OSR = clock/(2 band) | positive, band below clock/2 |
| vref_diff, full_scale_diff | refp - refn, and differential full scale | positive |
| temperature_c | temperature of the kT/C noise | at least -273.15 (0 K silences kT/C) |
| nonoverlap_s | non-overlap taken off the integration half period | not negative, below half a period |
| int1: cs, ci, cp | Cs1, Ci1, summing-node parasitic, per side (F) | cs, ci positive; cp not negative |
| int2: cs_a, cs_b, ci, cp | Cs2a, Cs2b, Ci2, parasitic, per side (F) | as int1 |
| ota1, ota2: dc_gain, gbw_hz, slew_v_per_s | DC gain, GBW, differential output slew (V/s) | positive |
| ota1, ota2: thermal_v, flicker_v | in-band rms of folded thermal and of flicker in 4 Hz to 1 kHz (V) | not negative |

tests/cases/model_ideal.json is `ideal()`. tests/cases/model_budget.json holds the architecture's budgets: ota1 at its targets (60 dB, 2 MHz, 1 V/µs taken as differential) with thermal 10.5 µV and flicker 13 µV, ota2 at its targets (50 dB, 1 MHz, 0.5 V/µs) with no noise, Cp 60 fF in both integrators (the first cut's int1 figure, taken for int2 too), 27 C. These are test inputs, not measurements.

## Results

Run with `python3 -m model` and `python3 -m pytest -q -s tests/test_model.py` on this machine, on the test inputs below. The figures on each corner's measured parameters, and the comparison with the transistors, come from the model bench (benches/model_bench.py) and are in the datasheet.

| Case | sndr_db | ones_density | Notes |
|---|---|---|---|
| ideal | 84.42 dB at bin 61 (83.7 to 85.9 over 17 prime bins from 29 to 127) | 0.75; 0.25 at -0.4 V | any seed |
| budget | 80.04 to 81.09 dB over seeds 0 to 3, mean 80.37 | 0.75 at seeds 1 and 3 | the architecture's arithmetic gives 80.4 dB |

2^16 cycles take about 0.15 s. The tests check each function against a known answer:

| Test | What it shows |
|---|---|
| ideal loop | 84.42 dB in 85 ± 3; the first cycles at +0.4 V give v1 0, -0.1, 0.2, 0.5 and v2 0, -0.2, -0.05, 0.25 |
| density | exactly 0.75 at +0.4 V, 0.25 at -0.4 V |
| gain of 100 | noise in 62 to 250 Hz rises 6.72 dB against 6.82 dB from the leaky NTF (1.5 dB window); 0.8 dB over the whole band |
| slewing | the step is SR·T when slewing, Vs (1 - e^(-T/τ)) when not; both parts join at t0; int1's first step in the loop is SR·T at 0.01 V/µs |
| kT/C | int1's draw has variance 4kT/Cs1 within 2% (0.14% over 2^18 samples); 11.38 µV in band at 27 C |
| noise | doubling every noise power costs 3.02 dB; same seed same bits, another seed 1394 of 4096 bits differ |
| parameter files | missing, garbled, incomplete and wrong-typed files fail with ParameterError naming the problem |
