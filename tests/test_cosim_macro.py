import numpy as np
import pytest

from rfmeas import bench, cosim, macro, spice, stimulus


def events(pins, name):
    return pins.events[name]


def test_sleep_request_falls_one_cycle_ahead_of_the_wake():
    pins, reads, _ = macro.sleep_then_access(5, 30)
    wake = macro.rise(30) - bench.PERIOD / 2
    assert events(pins, "SLEEP_REQ") == [(0.0, 1), (pytest.approx(wake - bench.PERIOD), 0)]
    assert reads[0] == (0, macro.rise(30) + macro.SAMPLE_AFTER)


def test_clock_starts_with_the_edge_that_samples_the_request():
    pins, _, _ = macro.sleep_then_access(5, 30)
    rises = [time for time, level in events(pins, "CLK") if level == 1]
    request = events(pins, "SLEEP_REQ")[1][0]
    assert rises[0] == pytest.approx(macro.rise(29))
    assert rises[0] - request == pytest.approx(bench.PERIOD / 2)


def test_sleeping_benches_drive_no_core_pin_that_rf_cal_drives():
    pins, _, _ = macro.sleep_then_access(5, 30)
    assert not set(pins.events) & set(cosim.TO_CORE)
    assert events(pins, "RST_N") == [(0.0, 0), (cosim.RELEASE, 1)]
    assert [events(pins, f"CODE_OVR{bit}")[0][1] for bit in range(8)] == [1, 0, 1, 0, 0, 0, 0, 0]


def test_unbuffered_pins_get_a_source_alone():
    pins = stimulus.Pins(["CLK", "SLEEP_REQ"])
    lines = pins.lines(1.2, buffered=lambda name: name, unbuffered=["SLEEP_REQ"])
    assert any(line.startswith("Vsrc_SLEEP_REQ src_SLEEP_REQ 0 PWL(") for line in lines)
    assert not any(line.startswith("Xbuf_SLEEP_REQ") for line in lines)
    assert "Xbuf_CLK CLK src_CLK VBENCH VSS sg13g2_buf_4" in lines


def test_unknown_unbuffered_pin_fails():
    with pytest.raises(KeyError):
        stimulus.Pins(["CLK"]).lines(1.2, buffered=lambda name: name, unbuffered=["SLEEP_REQ"])


def timing(ws, cycles, after, glitches):
    return {"ws": ws, "cycles": cycles, "after_edge": after, "glitches": glitches, "fell": 0.0}


@pytest.mark.parametrize("order", [1, -1])
def test_timing_figures_take_the_worst_run_in_either_order(order):
    runs = [timing(9.7e-9, 1, 0.3e-9, 0), timing(9.5e-9, 2, 0.2e-9, 1)][::order]
    found = macro.timing_figures(runs)
    assert found["t_ws_ns"] == pytest.approx(9.5)
    assert found["sleep_req_cycles"] == 2
    assert found["t_clk_sleep_ps"] == pytest.approx(300)
    assert found["sleep_glitches"] == 1


def core_waves(code, seen):
    time = np.linspace(0, 40e-9, 4001)
    clock = np.where((time % 10e-9 >= 5e-9) & (time % 10e-9 < 10e-9), 1.2, 0.0)
    signals = {"v(clk)": clock, "v(src_sleep_req)": np.where(time < 12e-9, 1.2, 0.0),
               "v(sleep)": np.where(time < 15.3e-9, 1.2, 0.0)}
    signals |= {f"v(code{bit})": np.full_like(time, 1.2 * (seen >> bit & 1)) for bit in range(8)}
    return time, signals


def test_sleep_timing_gives_the_time_to_the_first_access():
    time, signals = core_waves(7, 7)
    found = macro.sleep_timing(time, signals, 7, 1.2, 25e-9)
    assert found["ws"] == pytest.approx(9.7e-9, abs=20e-12) and found["cycles"] == 1


def test_code_at_the_core_other_than_the_override_fails():
    time, signals = core_waves(7, 6)
    with pytest.raises(spice.SimulationError):
        macro.sleep_timing(time, signals, 7, 1.2, 25e-9)


def test_transient_keeps_trtol_with_the_bridges_in():
    pins, _, stop = macro.sleep_then_access(5, 3)
    lines = macro.transient(pins, stop, ["vvss"], unbuffered=cosim.PINS)
    control = lines[lines.index(".control"):]
    assert "set xtrtol=7" in control
    assert control.index("set xtrtol=7") < next(index for index, line in enumerate(control) if line.startswith("tran "))


def test_core_starts_asleep_with_the_periphery_supply_off():
    text = " ".join(macro.asleep(0x25, 1.2))
    assert "v(xcore.vddp)=0 " in text and "v(xcore.pgood)=0 " in text and "v(xcore.xctrl.awake)=0" in text
    assert "v(xcore.wl_hold)=1.2 " in text and "v(xcore.xpsup.hdr_off)=1.2 " in text


def test_switched_latch_of_a_high_pin_starts_with_its_input_node_high():
    text = " ".join(macro.asleep(0, 1.08, {"RE"}))
    assert "v(xcore.xctrl.xlatch_re.store)=1.08 " in text and "v(xcore.xctrl.xlatch_ra0.store)=0 " in text
    assert "v(xcore.xctrl.xlatch_re.store_n)=0 " in text and "v(xcore.xctrl.xlatch_we.store_n)=1.08 " in text


def test_latch_on_vdd_of_a_high_pin_passes_it():
    text = " ".join(macro.asleep(0, 1.2, {"WA2"}))
    assert "v(xcore.xctrl.xlatch_wa2.store)=1.2 " in text and "v(xcore.xctrl.xlatch_wa2.store_n)=0 " in text
    assert "v(xcore.wa_l2)=1.2" in text and "v(xcore.wa_l1)=0" in text
    assert "v(xcore.xctrl.re_l)=0 " in text and "v(xcore.ra_l3)=0" in text


def test_unknown_high_pin_fails():
    with pytest.raises(ValueError, match="RX"):
        macro.asleep(0, 1.2, {"RX"})
