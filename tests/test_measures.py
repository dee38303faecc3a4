"""Bench measurements against stimuli with known answers"""
import math

import pytest


def close(value, expected, tolerance=0.01):
    return abs(value - expected) <= tolerance * max(abs(expected), 1e-30)


def clean(run):
    assert not run.errors, run.errors
    assert not run.failed, run.failed
    return run


# spike-time error against 1 nA

def test_spike_error_known(sim):
    run = clean(sim("spike_stimulus.sp", "spike"))
    assert close(run.figures["error_100n_pct"], 3.0)
    assert close(run.figures["error_300n_pct"], 5.0)
    assert close(run.figures["t_spike_1n_us"], 100.0)


def test_spike_error_early_is_positive(sim):
    run = clean(sim("spike_stimulus.sp", "spike", request_100n="2.93u"))
    assert close(run.figures["error_100n_pct"], 7.0)


def test_spike_error_adds_dark_current(sim):
    run = clean(sim("spike_stimulus.sp", "spike", leak="10p"))
    expected = 100 * ((100e-9 + 10e-12) * 1.03e-6 / ((1e-9 + 10e-12) * 100e-6) - 1)
    assert close(run.figures["error_100n_pct"], expected)
    assert close(run.figures["i_dark_pa"], 10.0)


def test_spike_error_missing_request_fails(sim):
    run = sim("spike_stimulus.sp", "spike", request_100n="1")
    # ngspice keeps a stale value after a failed measure, so the failure itself must show
    assert "request_100n" in run.failed


def test_dark_error_both_signs(sim):
    late = clean(sim("dark_stimulus.sp", "dark", request_100p="1.082m"))
    assert close(late.figures["error_100p_pct"], 8.0)


def test_dark_error_early(sim):
    early = clean(sim("dark_stimulus.sp", "dark", request_100p="0.852m"))
    assert close(early.figures["error_100p_pct"], 15.0)


# enable to valid output

def test_wakeup_later_below(sim):
    run = clean(sim("wakeup_stimulus.sp", "wakeup", above_end="0.8u", below_end="1.1u"))
    assert close(run.figures["t_valid_us"], 0.6, 0.02)


def test_wakeup_later_above(sim):
    run = clean(sim("wakeup_stimulus.sp", "wakeup", above_end="1.3u", below_end="0.7u"))
    assert close(run.figures["t_valid_us"], 0.8, 0.02)


def test_wakeup_wrong_rail(sim):
    run = sim("wakeup_stimulus.sp", "wakeup", below_final=0)
    assert "settled_below" in run.failed or run.figures["t_valid_us"] > 100


def test_wakeup_never_settles_late(sim):
    run = sim("wakeup_stimulus.sp", "wakeup", above_end="2.995u")
    assert run.figures["t_valid_us"] > 100 or "t_valid_us" in run.failed


# power-down current

def test_standby_set_worse(sim):
    run = clean(sim("standby_stimulus.sp", "standby", clear="20n", set="35n"))
    assert close(run.figures["i_pd_na"], 35.0)


def test_standby_clear_worse(sim):
    run = clean(sim("standby_stimulus.sp", "standby", clear="42n", set="7n"))
    assert close(run.figures["i_pd_na"], 42.0)


def test_standby_latch_not_set_fails(sim):
    run = sim("standby_stimulus.sp", "standby", set_spike=0)
    value = run.figures.get("i_pd_na")
    assert value is None or not value < 1e6


# pixel with en low beside a running bias

def test_pixel_off_served_worse(sim):
    run = clean(sim("pixel_off_stimulus.sp", "pixel_off", outside="9n", served="21n"))
    assert close(run.figures["i_off_na"], 21.0)
    assert close(run.figures["node_held_v"], 0.9)
    assert close(run.figures["pd_parked_v"], -0.08)


def test_pixel_off_outside_worse(sim):
    run = clean(sim("pixel_off_stimulus.sp", "pixel_off", outside="33n", served="4n"))
    assert close(run.figures["i_off_na"], 33.0)


def test_pixel_off_without_spike_fails(sim):
    run = sim("pixel_off_stimulus.sp", "pixel_off", spiked=0)
    value = run.figures.get("i_off_na")
    assert value is None or not value < 1e6


# whole channel

def test_channel_in_order(sim):
    run = clean(sim("channel_stimulus.sp", "channel"))
    assert close(run.figures["t_spike_us"], 10.05)
    assert run.figures["frame_done"] == 1
    assert close(run.figures["node_floor_v"], 0.38)
    assert close(run.figures["pd_floor_v"], -0.08)


def test_channel_floors_below_zero(sim):
    run = clean(sim("channel_stimulus.sp", "channel", node_floor=-0.1, pd_floor=-0.3))
    assert close(run.figures["node_floor_v"], -0.1)
    assert close(run.figures["pd_floor_v"], -0.3)


def test_channel_request_without_req(sim):
    run = sim("channel_stimulus.sp", "channel", req_rise="1")
    assert "req_rise" in run.failed


def test_channel_early_power_down(sim):
    run = sim("channel_stimulus.sp", "channel", en_fall="12.5u")
    assert run.figures["t_spike_us"] == 0
    assert run.figures["frame_done"] == 0


def test_channel_not_idle(sim):
    run = sim("channel_stimulus.sp", "channel", busy_end=1.8)
    assert run.figures["t_spike_us"] == 0


# active power

def test_power_known(sim):
    run = clean(sim("power_stimulus.sp", "power", channel="15u", reference="1u"))
    assert close(run.figures["p_active_uw"], 28.8)


def test_power_spike_during_window_fails(sim):
    run = sim("power_stimulus.sp", "power", spike_level=1.8)
    value = run.figures.get("p_active_uw")
    assert value is None or not value < 1e6


# worst ripple phase

def test_ripple_peak_between_steps(sim):
    run = clean(sim("ripple_stimulus.sp", "ripple"))
    assert close(run.figures["shift_pct"], 0.99, 0.005)


def test_ripple_early_is_positive(sim):
    run = clean(sim("ripple_stimulus.sp", "ripple", sign=-1))
    assert close(run.figures["shift_pct"], 0.99, 0.005)


def test_ripple_small_peak(sim):
    run = clean(sim("ripple_stimulus.sp", "ripple", peak="30n"))
    assert close(run.figures["shift_pct"], 0.297, 0.01)


# request after parking

def test_park_clean(sim):
    run = clean(sim("park_stimulus.sp", "park"))
    assert run.figures["late_request"] == 0


def test_park_request_counts(sim):
    run = clean(sim("park_stimulus.sp", "park", dip=0.1))
    assert run.figures["late_request"] == 1


def test_park_not_exercised_counts(sim):
    run = clean(sim("park_stimulus.sp", "park", decision=-0.3))
    assert run.figures["late_request"] == 1


def test_park_node_below_old_threshold_counts(sim):
    run = clean(sim("park_stimulus.sp", "park", node=0.39))
    assert run.figures["late_request"] == 1


# CMFB loop gain by double injection

def two_pole_margin(gain, pole1, pole2):
    """Phase margin in degrees and crossover in Hz of gain/((1+jf/p1)(1+jf/p2))."""
    low, high = 1.0, 1e11
    for _ in range(200):
        middle = (low * high) ** 0.5
        size = gain / abs((1 + 1j * middle / pole1) * (1 + 1j * middle / pole2))
        low, high = (middle, high) if size > 1 else (low, middle)
    phase = -math.degrees(math.atan(low / pole1) + math.atan(low / pole2))
    return 180 + phase, low


def test_cmfb_known_loop_steered_worse(sim):
    run = clean(sim("cmfb_stimulus.sp", "cmfb"))
    balance, unity = two_pole_margin(100, 100e3, 10e6)
    steered, _ = two_pole_margin(100 * 0.9 / 0.4, 100e3, 10e6)
    assert close(run.figures["pm_balance_deg"], balance, 0.02)
    assert close(run.figures["pm_steered_deg"], steered, 0.02)
    assert close(run.figures["phase_margin_deg"], steered, 0.02)
    assert close(run.figures["unity_balance_mhz"], unity / 1e6, 0.03)
    assert close(run.figures["dc_gain_balance_db"], 40.0, 0.01)


def test_cmfb_known_loop_balance_worse(sim):
    run = clean(sim("cmfb_stimulus.sp", "cmfb", vreset=0.2))
    balance, _ = two_pole_margin(100, 100e3, 10e6)
    assert close(run.figures["phase_margin_deg"], balance, 0.02)
    assert run.figures["pm_steered_deg"] > balance + 5


def test_cmfb_unstable_loop_reads_low(sim):
    run = clean(sim("cmfb_stimulus.sp", "cmfb", gain=10000, pole2="1meg"))
    expected, _ = two_pole_margin(10000, 100e3, 1e6)
    assert close(run.figures["pm_balance_deg"], expected, 0.05)
    assert run.figures["phase_margin_deg"] < 10


def test_cmfb_no_crossover_fails(sim):
    run = sim("cmfb_stimulus.sp", "cmfb", gain=0.5)
    assert run.failed or run.errors


# supply while a request waits

def test_hold_extra_current(sim):
    run = clean(sim("hold_stimulus.sp", "hold"))
    assert close(run.figures["i_wait_extra_ua"], 1.0)
    assert close(run.figures["node_past_mv"], -10.0)


def test_hold_lower_current_is_negative(sim):
    run = clean(sim("hold_stimulus.sp", "hold", integrating="15u", waiting="13u", node=0.395))
    assert close(run.figures["i_wait_extra_ua"], -2.0)
    assert close(run.figures["node_past_mv"], 5.0)


def test_hold_early_request_voids_figure(sim):
    run = sim("hold_stimulus.sp", "hold", request="3u")
    assert "i_wait_extra_ua" not in run.figures or not math.isfinite(run.figures["i_wait_extra_ua"])


def test_hold_missing_request_fails(sim):
    run = sim("hold_stimulus.sp", "hold", request="20u")
    assert "request" in run.failed
