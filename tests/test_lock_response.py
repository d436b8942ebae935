"""Edge model against the linear loop at the lock points"""

import dataclasses
import math

import numpy as np
import pytest
from scipy.integrate import quad

import model
from model import LoopParameters, loop_response

REFERENCE = 50e6
VMID = 0.75
ICP = 16e-6
STEP_S = 50e-12
CYCLES = 60
# the two lock points of the row's ends: band 7 for 500 MHz, band 3 for 800 MHz
LOCKS = [(10, 7), (16, 3)]


def lock_parameters():
    """Values like the typical corner's: a 1.2 near-lock charge gain, a 6 ns lag with 0.6 at once, a measured window."""
    vctl = np.array([0.42, VMID, 1.25])
    bands = []
    for code in range(8):
        centre = 800e6 * 1.12 ** (3 - code)
        bands.append((vctl, centre * (1 - 1.13e9 / 800e6 * (vctl - VMID) - 0.3 * (vctl - VMID) ** 2)))
    offsets = np.array([-1e-9, -30e-12, 30e-12, 1e-9])
    charges = ICP * offsets * np.array([1.0, 1.2, 1.2, 1.0])
    return LoopParameters(icp=ICP, r=5.5e3, c1=64e-12, c2=3e-12, bands=bands, charge=(offsets, charges), vmid=VMID,
                          reset_s=150e-12, pfd_delay_s=160e-12, divider_delay_s=530e-12, lag_s=6e-9,
                          direct_share=0.6, bottom=0.42, top=1.25)


def linear_step(response, error_s, times):
    """Phase error of the linear loop at each time after the feedback edge starts error_s late.

    The error follows 1 / (1 + G), which falls to zero in a type-II loop, so its step
    response is the cosine transform of Im(1 / (1 + G)) / omega.
    """
    def integrand(omega):
        error = 1 / (1 + response.open_loop(omega / (2 * math.pi)))
        return float(np.imag(error)) / omega

    values = []
    for time in times:
        value, _ = quad(integrand, 0, np.inf, weight="cos", wvar=time, limit=400)
        values.append(error_s * 2 / math.pi * value)
    return np.array(values)


def difference(parameters, divide, band, charge_gain=1.0):
    """Largest difference of the edge model's errors after a 50 ps step from the linear loop's, over the step."""
    errors = model.phase_step(parameters, band, divide, REFERENCE, STEP_S, CYCLES)
    response = model.response_at_lock(parameters, band, divide, REFERENCE)
    response = dataclasses.replace(response, charge_gain=charge_gain * response.charge_gain)

    # the linear loop stands for the sampling by half a reference period of delay, so
    # the error at each edge is compared with the linear error half a period later
    times = (np.arange(CYCLES) + 0.5) / REFERENCE
    return float(np.max(np.abs(errors - linear_step(response, STEP_S, times)))) / STEP_S


def test_linear_step_matches_the_second_order_loop():
    response = loop_response(ICP, 5.5e3, 64e-12, 0.0, -1.13e9, 16, 1e15)
    gain = ICP * 1.13e9 / (16 * 64e-12)
    natural = math.sqrt(gain)
    damping = gain * 5.5e3 * 64e-12 / (2 * natural)
    ringing = natural * math.sqrt(1 - damping ** 2)
    times = np.linspace(20e-9, 2e-6, 12)
    expected = STEP_S * np.exp(-damping * natural * times) * (
        np.cos(ringing * times) - damping * natural / ringing * np.sin(ringing * times))
    assert linear_step(response, STEP_S, times) == pytest.approx(expected, abs=1e-3 * STEP_S)


@pytest.mark.parametrize("divide, band", LOCKS)
def test_edge_model_follows_the_linear_loop_after_a_50_ps_step(divide, band):
    parameters = lock_parameters()
    print(f"N = {divide}, band {band}: comparing 60 edges after a 50 ps step")
    assert difference(parameters, divide, band) < 0.06


@pytest.mark.parametrize("divide, band", LOCKS)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_loop_gain_off_by_two_misses_the_edge_model(divide, band, factor):
    assert difference(lock_parameters(), divide, band, factor) > 0.2


def test_the_lock_points_lie_in_the_bands_of_the_comparison():
    parameters = lock_parameters()
    for divide, band in LOCKS:
        vctl = model.lock_vctl(parameters, band, divide, REFERENCE)
        assert parameters.low < vctl < parameters.high
        assert abs(parameters.curves[band].gain(vctl)) > 0.5e9
