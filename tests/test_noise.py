"""Tests of the OTA noise, pole and zero measurement"""

import math

import numpy as np
import pytest

from noise import (FLICKER_BAND, OSR, between, capacitors, mim_model, noise_parts, pole_zero, read_columns,
                   read_values, unity_gain_frequency)
from waves import WaveError

NETLIST = """* two MIMs a side
.subckt other a b
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends other
.subckt block s o t
xci1 s o sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ unit
xci2 o s sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcs1 t s sky130_fd_pr__cap_mim_m3_1 w=5 l=10
.ends block
"""


def test_mim_model_recovers_area_and_offset():
    print("MIM model from two squares", flush=True)
    area, offset = 2e-15, 0.15
    small, large = area * (10 + offset) ** 2, area * (20 + offset) ** 2
    assert mim_model(small, large) == pytest.approx((area, offset), rel=1e-9)


def test_mim_model_rejects_swapped_references():
    with pytest.raises(WaveError):
        mim_model(8e-13, 2e-13)


def test_capacitors_sum_both_orientations_in_one_subcircuit():
    print("MIMs between two nets", flush=True)
    found = capacitors(NETLIST, "block")
    assert len(found) == 3
    model = (2e-15, 0.0)
    assert between(found, "s", "o", model) == pytest.approx(2 * 2e-15 * 225)
    assert between(found, "o", "s", model) == pytest.approx(2 * 2e-15 * 225)
    assert between(found, "t", "s", model) == pytest.approx(2e-15 * 50)


def test_capacitors_count_a_merged_group_by_its_m():
    print("three merged units against three single ones", flush=True)
    unit = "sky130_fd_pr__cap_mim_m3_1 w=5 l=10"
    single = NETLIST.replace(".ends block", f"xcs2 t s {unit}\nxcs3 t s {unit}\n.ends block")
    merged = NETLIST.replace("w=5 l=10", "w=5 l=10 m=3 mf=3")
    model = (2e-15, 0.15)
    assert between(capacitors(merged, "block"), "t", "s", model) == pytest.approx(
        between(capacitors(single, "block"), "t", "s", model))
    assert between(capacitors(merged, "block"), "t", "s", model) == pytest.approx(3 * 2e-15 * 5.15 * 10.15)
    assert between(capacitors(merged, "block"), "s", "o", model) == pytest.approx(2 * 2e-15 * 15.15 ** 2)


def test_capacitors_fail_on_a_garbled_count():
    for count in ("m=x", "m=0", "m=2.5"):
        with pytest.raises(WaveError):
            capacitors(NETLIST.replace("w=5 l=10", f"w=5 l=10 {count}"), "block")


def test_capacitors_fail_on_missing_subcircuit_net_or_size():
    with pytest.raises(WaveError):
        capacitors(NETLIST, "absent")
    with pytest.raises(WaveError):
        between(capacitors(NETLIST, "block"), "s", "t2", (2e-15, 0.0))
    with pytest.raises(WaveError):
        capacitors(".subckt block a b\nxc a b sky130_fd_pr__cap_mim_m3_1 w=4\n.ends\n", "block")


def test_unity_gain_frequency_of_one_pole():
    print("unity gain of A0 / (1 + jf/fp)", flush=True)
    frequency = np.geomspace(10, 1e9, 400)
    gain = 1000 / (1 + 1j * frequency / 3e3)
    assert unity_gain_frequency(frequency, gain) == pytest.approx(3e6, rel=0.01)


def test_unity_gain_frequency_fails_without_a_crossing():
    frequency = np.geomspace(10, 1e6, 50)
    with pytest.raises(WaveError):
        unity_gain_frequency(frequency, 100 * np.ones(50))
    with pytest.raises(WaveError):
        unity_gain_frequency(frequency, 0.5 * np.ones(50))


def test_noise_parts_of_flicker_over_floor():
    print("flicker and folded thermal of a/f + b", flush=True)
    frequency = np.geomspace(2, 2e6, 2000)
    coefficient, floor = 3e-11, (50e-9) ** 2
    density = np.sqrt(coefficient / frequency + floor)
    flicker, thermal, floor_density = noise_parts(frequency, density, 3e6, 0.75, 1.1)
    expected_flicker = math.sqrt(coefficient * math.log(FLICKER_BAND[1] / FLICKER_BAND[0])) * 1.1
    expected_thermal = math.sqrt(floor * math.pi / 2 * 0.75 * 3e6 / OSR) * 1.1
    assert floor_density == pytest.approx(50e-9, rel=0.01)
    assert flicker == pytest.approx(expected_flicker, rel=0.02)
    assert thermal == pytest.approx(expected_thermal, rel=0.01)


def test_noise_parts_scale_with_noise_gain_and_bandwidth():
    frequency = np.geomspace(2, 2e6, 2000)
    density = np.sqrt(3e-11 / frequency + (50e-9) ** 2)
    base = noise_parts(frequency, density, 3e6, 0.75, 1.0)
    doubled = noise_parts(frequency, density, 6e6, 0.75, 2.0)
    assert doubled[0] == pytest.approx(2 * base[0], rel=1e-6)
    assert doubled[1] == pytest.approx(2 * math.sqrt(2) * base[1], rel=1e-6)


def test_noise_parts_fail_on_a_short_sweep():
    frequency = np.geomspace(10, 1e5, 100)
    with pytest.raises(WaveError):
        noise_parts(frequency, np.full(100, 1e-7), 3e6, 0.75, 1.0)


def test_pole_and_zero_cancel_at_the_design_rz():
    print("zero on the pole when Rz = (Cc + CL)/(gm6 Cc)", flush=True)
    gm6, cc, load = 30e-6, 1.5e-12, 1.0e-12
    rz = (cc + load) / (gm6 * cc)
    pole, zero = pole_zero(gm6, 1 / rz, cc, load)
    assert pole == pytest.approx(gm6 / (2 * math.pi * load))
    assert zero / pole == pytest.approx(1.0)
    pole, zero_low = pole_zero(gm6, 1 / (1.5 * rz), cc, load)
    assert zero_low / pole < 0.8


def test_zero_goes_negative_in_the_right_half_plane():
    pole, zero = pole_zero(30e-6, 60e-6, 1.5e-12, 1.0e-12)
    assert zero < 0


def test_read_values_and_columns(tmp_path):
    print("reading echoed values and wrdata columns", flush=True)
    log = tmp_path / "run.log"
    log.write_text("Doing analysis\nota1_gm6 = 2.5E-05\nota1_cc = 1.5e-12\n")
    assert read_values(log, ["ota1_gm6", "ota1_cc"]) == {"ota1_gm6": 2.5e-5, "ota1_cc": 1.5e-12}
    with pytest.raises(WaveError):
        read_values(log, ["ota1_gm6", "ota2_gm6"])
    log.write_text("ota1_gm6 = nan-ish\n")
    with pytest.raises(WaveError):
        read_values(log, ["ota1_gm6"])
    table = tmp_path / "noise.txt"
    table.write_text("frequency density\n" + "".join(f"{10 ** (k / 4):.6e} 1e-7\n" for k in range(12)))
    frequency, (density,) = read_columns(table, 1)
    assert frequency.size == 12 and density[0] == 1e-7
    with pytest.raises(WaveError):
        read_columns(table, 2)
    table.write_text("frequency density\n1 x\n")
    with pytest.raises(WaveError):
        read_columns(table, 1)
    with pytest.raises(WaveError):
        read_columns(tmp_path / "absent.txt", 1)
