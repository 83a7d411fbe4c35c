import math

import numpy as np
import pytest

from rfmeas import cal_retention, holdcheck


def test_every_kept_bit_flips_between_the_two_words():
    for group, (first, second) in cal_retention.patterns().items():
        width = cal_retention.GROUPS[group]
        assert first ^ second == (1 << width) - 1


def test_deck_drives_each_bit_with_its_reset_and_store_level():
    lines = cal_retention.deck_lines(1.2, {"code": (0b10, 0b01), "status": (0b100, 0b011)})
    assert "Vcode_rd1 code_rd1 0 1.2" in lines and "Vcode_d1 code_d1 0 0.0" in lines
    assert "Vcode_rd0 code_rd0 0 0.0" in lines and "Vcode_d0 code_d0 0 1.2" in lines
    assert "Vstatus_rd2 status_rd2 0 1.2" in lines and "Vstatus_d2 status_d2 0 0.0" in lines
    assert sum(1 for line in lines if line.endswith("rf_cal_keepbit")) == 12
    assert any(line.startswith("Xheader VSEQ SEQ_ON VDDH VSS rf_cal_header") for line in lines)


# BITS
EXPECTED = {("code", "reset"): 0b1010_0110, ("code", "store"): 0b0101_1001, ("status", "store"): 0b001}


def test_bits_all_right():
    assert cal_retention.bits_ok(EXPECTED, dict(EXPECTED)) == 19


@pytest.mark.parametrize("order", [1, -1])
def test_one_wrong_bit_in_either_group_order(order):
    seen = dict(list(EXPECTED.items())[::order])
    seen[("code", "store")] ^= 0b1000_0000
    assert cal_retention.bits_ok(EXPECTED, seen) == 18


def test_unresolved_or_missing_phase_counts_no_bit():
    seen = dict(EXPECTED)
    seen[("code", "reset")] = None
    del seen[("status", "store")]
    assert cal_retention.bits_ok(EXPECTED, seen) == 8


# POWER-UP
def supply(tau, level=1.2, final=1.17):
    time = np.linspace(0, 60e-9, 6001)
    volts = np.where(time < cal_retention.SEQ_ON_START, 0.0, final * (1 - np.exp(-(time - cal_retention.SEQ_ON_START) / tau)))
    volts = np.where(time > cal_retention.SEQ_ON_END + 1e-9, 0.0, volts)
    return time, volts


def test_power_up_time_and_drop_of_an_exponential():
    rise, drop = cal_retention.power_up(*supply(2e-9), 1.2)
    assert rise == pytest.approx(2e-9 * math.log(10), rel=0.01)
    assert drop == pytest.approx(0.03, abs=1e-4)


def test_slower_supply_takes_longer():
    fast, _ = cal_retention.power_up(*supply(1e-9), 1.2)
    slow, _ = cal_retention.power_up(*supply(3e-9), 1.2)
    assert slow == pytest.approx(3 * fast, rel=0.02)


def test_supply_that_stays_low_fails():
    time, volts = supply(2e-9, final=0.3)
    with pytest.raises(cal_retention.RetentionError):
        cal_retention.power_up(time, volts, 1.2)


def test_falling_supply_has_no_power_up():
    time, volts = supply(2e-9)
    with pytest.raises(ValueError):
        cal_retention.power_up(time, 1.2 - volts + 0.6, 1.2)


# CURRENTS
def test_current_delivered_is_positive():
    assert cal_retention.current_at_end([0, 1, 2], [-1e-9, -2e-10, -1.9e-10], "a supply") == pytest.approx(1.9e-10)


@pytest.mark.parametrize("amps", [[-1e-9, 0, 1e-12], [-1e-9, np.nan, -1e-10], [-1e-9, -1e-10]])
def test_current_taken_back_garbled_or_short_fails(amps):
    with pytest.raises(cal_retention.RetentionError):
        cal_retention.current_at_end([0, 1, 2], amps, "a supply")


# FIGURES
def record(words, level=1.2):
    time, vseq = supply(2e-9)
    signals = {"vseq": vseq, "i(vhead)": np.full_like(time, -2e-10), "i(vkeep)": np.full_like(time, -1.5e-10)}
    for group, width in cal_retention.GROUPS.items():
        first, second = words[group]
        for bit in range(width):
            before = level * (first >> bit & 1)
            after = level * (second >> bit & 1)
            signals[f"{group}_q{bit}"] = np.where(time < cal_retention.STORE_START + 1e-9, before, after)
    time = np.linspace(0, 100e-9, 10001)
    signals = {name: np.interp(time, np.linspace(0, 60e-9, 6001), values) for name, values in signals.items()}
    first, second = cal_retention.FLAG_WORDS
    for bit in range(cal_retention.FLAGS - 1):
        reset = level * (cal_retention.FLAGS_AFTER_RESET >> bit & 1)
        signals[f"flags_q{bit}"] = np.select([time < cal_retention.EDGES[0], time < cal_retention.EDGES[1]],
                                             [reset, level * (first >> bit & 1)], level * (second >> bit & 1))
    signals[f"flags_q{cal_retention.FLAGS - 1}"] = np.full_like(time, level)
    return time, signals


def test_figures_of_a_clean_record():
    words = cal_retention.patterns()
    found = cal_retention.figures(*record(words), 1.2, words)
    assert found["keep_bits_ok"] == 53
    assert found["header_off_na"] == pytest.approx(0.2) and found["keep_leakage_na"] == pytest.approx(0.15)


def test_figures_count_a_store_that_did_not_take():
    words = cal_retention.patterns()
    time, signals = record(words)
    signals["code_q0"] = np.full_like(time, 1.2 * (words["code"][0] & 1))
    assert cal_retention.figures(time, signals, 1.2, words)["keep_bits_ok"] == 51


def test_figures_count_a_flag_that_missed_its_edge():
    words = cal_retention.patterns()
    time, signals = record(words)
    signals["flags_q1"] = np.zeros_like(time)
    assert cal_retention.figures(time, signals, 1.2, words)["keep_bits_ok"] == 51


def test_flag_deck_sets_start_pending_and_clears_the_rest():
    lines = cal_retention.flag_lines(1.2)
    assert sum(1 for line in lines if line.endswith(" rf_cal_keepflop")) == 3
    assert sum(1 for line in lines if line.endswith(" rf_cal_keepflop_set")) == 1
    assert cal_retention.FLAGS_AFTER_RESET == 0b11000


def test_figures_without_a_record_fail():
    words = cal_retention.patterns()
    time, signals = record(words)
    del signals["i(vkeep)"]
    with pytest.raises(KeyError):
        cal_retention.figures(time, signals, 1.2, words)


# WHOLE HOLD ASLEEP
PINS = holdcheck.hold_pins()


def source(lines, name):
    return next(line for line in lines if line.startswith(f"Vin_{name} "))


def test_hold_sources_drive_every_input_once():
    lines = cal_retention.hold_sources(PINS, 1.2)
    driven = sorted(line.split()[0][len("Vin_"):] for line in lines)
    outputs = {pin for name, value in cal_retention.HOLD_KEPT.items() for pin in cal_retention.bits(name, value)}
    assert driven == sorted(pin for pin in PINS if pin not in outputs | {"VDD", "VSS"})


def test_hold_sources_release_the_reset_and_store_the_code():
    lines = cal_retention.hold_sources(PINS, 1.2)
    assert source(lines, "RST_N") == "Vin_RST_N in_RST_N 0 PWL(0 0.0 1.995e-08 0.0 2e-08 1.2)"
    # code 7 keeps bits 0 to 2 high through the trials, and bit 3 falls at the result's trial
    assert source(lines, "SEQ_TRIAL0").startswith("Vin_SEQ_TRIAL0 in_SEQ_TRIAL0 0 PWL(0 1.2 1.4995e-07 1.2 1.5e-07 0.0)")
    assert "4.545e-08 1.2 4.55e-08 0.0" in source(lines, "SEQ_TRIAL3")
    assert source(lines, "CODE_OVR1").endswith("PWL(0 1.2)") and source(lines, "CODE_OVR0").endswith("PWL(0 0.0)")


def test_hold_clock_rises_ten_times_and_ends_low():
    clock = source(cal_retention.hold_sources(PINS, 1.2), "CLK")
    points = clock[clock.index("(") + 1:-1].split()
    levels = [float(value) for value in points[1::2]]
    rises = sum(1 for before, after in zip(levels, levels[1:]) if before == 0 and after == 1.2)
    assert rises == cal_retention.HOLD_EDGES == 10 and levels[-1] == 0
    assert "9.5e-08 0 9.505e-08 1.2" in clock


def test_hold_sources_refuse_a_missing_or_unknown_pin():
    with pytest.raises(cal_retention.RetentionError):
        cal_retention.hold_sources([pin for pin in PINS if pin != "SEQ_FLOOR"] + ["SEQ_SPARE"], 1.2)
    with pytest.raises(cal_retention.RetentionError):
        cal_retention.hold_sources([pin for pin in PINS if pin != "CAL_START"], 1.2)


def hold_record(level=1.2, stop=10e-3):
    """The hold's outputs as HOLD_CHECKS expects them, each check's level held from its time to the next."""
    time = np.append(np.arange(2000) * 0.1e-9, stop)
    signals = {}
    for (at, expected), start in zip(cal_retention.HOLD_CHECKS, (25e-9, 35e-9, 65e-9, 85e-9, 95e-9)):
        for name, value in expected.items():
            for pin, bit in cal_retention.bits(name, value).items():
                signals.setdefault(pin, np.zeros_like(time))
                signals[pin][time >= start] = level * bit
    return time, signals


def test_hold_reaching_its_kept_state_has_no_error():
    time, signals = hold_record()
    assert cal_retention.hold_state_errors(time, signals, 1.2, time[-1]) == []


@pytest.mark.parametrize("pin, at", [("CODE_OUT2", None), ("SEQ_READY", 30.0), ("SLEEP", None)])
def test_a_wrong_hold_output_is_found_where_it_is(pin, at):
    time, signals = hold_record()
    signals[pin] = 1.2 - signals[pin]
    errors = cal_retention.hold_state_errors(time, signals, 1.2, time[-1])
    assert errors and all(error.startswith(f"{pin} is ") for error in errors)
    where = f"{(time[-1] * 1e9 if at is None else at):.6g} ns"
    assert any(where in error for error in errors)


def test_a_hold_output_between_the_rails_is_wrong():
    time, signals = hold_record()
    signals["CAL_DONE"] = np.full_like(time, 0.6)
    errors = cal_retention.hold_state_errors(time, signals, 1.2, time[-1])
    assert len(errors) == 4 and all("CAL_DONE is None" in error for error in errors)


def test_bus_bits_low_first():
    assert cal_retention.bits("CODE", 0b110) == {f"CODE{bit}": int(bit in (1, 2)) for bit in range(8)}
    assert cal_retention.bits("SLEEP", 1) == {"SLEEP": 1}


def test_rf_cal_asleep_adds_the_hold_and_the_header():
    assert cal_retention.rf_cal_asleep({"hold_leakage_na": 0.69, "header_off_na": 0.19}) == pytest.approx(0.88)


@pytest.mark.parametrize("found", [{"hold_leakage_na": 0.69}, {"hold_leakage_na": -0.69, "header_off_na": 0.19},
                                   {"hold_leakage_na": 0.69, "header_off_na": float("nan")}])
def test_rf_cal_asleep_without_both_parts_fails(found):
    with pytest.raises((KeyError, cal_retention.RetentionError)):
        cal_retention.rf_cal_asleep(found)
