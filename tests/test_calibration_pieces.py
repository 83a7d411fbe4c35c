import numpy as np
import pytest

from rfmeas import bench, holdsnm, rail, spice, waveform

VOLTS = np.linspace(0, 1.2, 241)


def test_settled_rail_where_cells_meet_the_added_units():
    grid = np.linspace(0.2, 1.1, 19)
    cells = 1e-9 * np.exp(-(grid - 0.4) / 0.1)  # falls a decade every 0.23 V
    foot_off = (VOLTS, 0 * VOLTS)
    foot_code = (VOLTS, 1e-9 * np.exp(-(0.4 - VOLTS) / 0.1) * (VOLTS > 0))
    level = bench.settled_rail(grid, cells, foot_code, foot_off)
    assert level == pytest.approx(0.4, abs=0.01)


def test_stronger_code_settles_lower():
    grid = np.linspace(0.2, 1.1, 19)
    cells = 1e-9 * np.exp(-(grid - 0.2) / 0.1)
    foot_off = (VOLTS, 0 * VOLTS)
    weak = (VOLTS, 1e-12 * np.exp(VOLTS / 0.1))
    strong = (VOLTS, 4e-12 * np.exp(VOLTS / 0.1))
    assert bench.settled_rail(grid, cells, strong, foot_off) < bench.settled_rail(grid, cells, weak, foot_off)


def test_deselected_units_are_not_counted_twice():
    grid = np.linspace(0.2, 1.1, 19)
    cells = 1e-9 * np.exp(-(grid - 0.2) / 0.1)
    off = (VOLTS, 1e-10 * VOLTS)
    code = (VOLTS, 1e-12 * np.exp(VOLTS / 0.1) + 1e-10 * VOLTS)
    assert bench.settled_rail(grid, cells, code, off) == pytest.approx(
        bench.settled_rail(grid, cells, (VOLTS, 1e-12 * np.exp(VOLTS / 0.1)), (VOLTS, 0 * VOLTS)), abs=1e-6)


def test_cells_that_push_nothing_cannot_settle():
    grid = np.linspace(0.2, 1.1, 19)
    with pytest.raises(ValueError):
        bench.settled_rail(grid, -1e-9 * np.ones_like(grid), (VOLTS, 0 * VOLTS), (VOLTS, 0 * VOLTS))


def test_settled_rail_of_a_plain_crossing():
    assert rail.settled_rail(VOLTS, 0.5 - VOLTS) == pytest.approx(0.5, abs=1e-9)


def test_settled_rail_refuses_a_swapped_sign():
    with pytest.raises(ValueError):
        rail.settled_rail(VOLTS, VOLTS - 0.5)


CELL = """.subckt rf_bitcell RBL WBL WBLB WWL RWL VDD VVSS VSS
XPU_Q Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; pull-up
XPD_Q Q QB VVSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPU_B QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPD_B QB Q VVSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPG_Q WBL WWL Q VSS sg13_lv_nmos w=0.20u l=0.13u
XPG_B WBLB WWL QB VSS sg13_lv_nmos w=0.20u l=0.13u
XRD RMID QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XRA RBL RWL RMID VSS sg13_lv_nmos w=0.30u l=0.13u
.ends rf_bitcell"""


def test_opened_cell_takes_each_gate_to_its_own_pin():
    text = holdsnm.opened_halves(CELL)
    assert "XPU_Q Q IN_QB VDD VDD" in text and "XPD_B QB IN_Q VVSS VSS" in text
    assert "XRD" not in text and "XPG_Q WBL WWL Q VSS" in text
    assert "w=0.30u" in text.split("XPD_Q")[1].split("\n")[0]


def test_opened_cell_refuses_a_cell_it_cannot_read():
    with pytest.raises(spice.SimulationError):
        holdsnm.opened_halves(CELL.replace("XPD_B QB Q VVSS", "XPD_B QB RWL VVSS"))


@pytest.mark.parametrize("level, value", [(1.0, 1), (0.1, 0), (0.6, None), (0.85, 1), (0.4, None)])
def test_logic_value(level, value):
    assert waveform.logic_value(level, 1.2) == value


def test_logic_value_refuses_nan():
    with pytest.raises(ValueError):
        waveform.logic_value(float("nan"), 1.2)


# FOOTER SUMMED FROM ITS BITS

def footer_units_of(per_bit, off):
    """Units whose bit b adds per_bit[b] amperes per volt over code 0's current."""
    units = {0: (VOLTS, off * VOLTS)}
    for bit, slope in enumerate(per_bit):
        units[1 << bit] = (VOLTS, (off + slope) * VOLTS)
    return units


def test_footer_sum_adds_each_set_bit_once():
    units = footer_units_of([1e-9 * 2 ** bit for bit in range(8)], 3e-11)
    volts, sunk = bench.footer_sum(units, 0b101)
    assert sunk[-1] == pytest.approx((3e-11 + 1e-9 + 4e-9) * 1.2, rel=1e-9)
    assert bench.footer_sum(units, 0)[1][-1] == pytest.approx(3e-11 * 1.2, rel=1e-9)


def test_footer_sum_knows_which_bit_is_which():
    units = footer_units_of([1e-9, 7e-9] + [0.0] * 6, 0.0)
    assert bench.footer_sum(units, 0b01)[1][-1] == pytest.approx(1.2e-9, rel=1e-9)
    assert bench.footer_sum(units, 0b10)[1][-1] == pytest.approx(8.4e-9, rel=1e-9)


def test_footer_sum_of_every_bit_matches_the_strongest_code():
    per_bit = [1e-9 * 2 ** bit for bit in range(8)]
    units = footer_units_of(per_bit, 5e-11)
    assert bench.footer_sum(units, 255)[1][-1] == pytest.approx((5e-11 + sum(per_bit)) * 1.2, rel=1e-9)


def test_footer_sum_without_a_bit_fails():
    units = footer_units_of([1e-9] * 8, 0.0)
    del units[1 << 6]
    with pytest.raises(KeyError):
        bench.footer_sum(units, 0b1000000)


# FOOTER UNITS FROM THE SLICES

def slice_sweeps(add_a, add_b, add_c, off=1e-12):
    """Per-slice currents of the four settings, where each slice's A, B and C groups add the given amperes."""
    points = len(VOLTS)
    base = np.full((points, 16), off)
    return {"off": base, "groups_a": base + np.array(add_a), "groups_b": base + np.array(add_b),
            "groups_bc": base + np.array(add_b) + np.array(add_c)}


def test_bit_units_follow_the_wiring():
    add_a = [8e-9] * 16
    add_b = [4e-9 + 1e-11 * column for column in range(16)]
    add_c = [1e-9 * (column + 1) for column in range(16)]
    units = bench.bit_units(VOLTS, slice_sweeps(add_a, add_b, add_c))
    off = 16e-12
    assert units[0][1][0] == pytest.approx(off)
    assert units[128][1][0] == pytest.approx(off + 16 * 8e-9)
    assert units[64][1][0] == pytest.approx(off + sum(add_b[0:8]))      # G6 on the B groups of columns 0 to 7
    assert units[16][1][0] == pytest.approx(off + sum(add_b[12:14]))    # G4 on columns 12 and 13
    assert units[8][1][0] == pytest.approx(off + sum(add_c[0:8]))       # G3 on the C groups of columns 0 to 7
    assert units[1][1][0] == pytest.approx(off + add_c[14])             # G0 on column 14 alone


def test_bit_units_keep_b_and_c_apart():
    # B groups that add more than C groups in the same columns, and the other way round
    heavy_b = bench.bit_units(VOLTS, slice_sweeps([0.0] * 16, [5e-9] * 16, [1e-9] * 16))
    heavy_c = bench.bit_units(VOLTS, slice_sweeps([0.0] * 16, [1e-9] * 16, [5e-9] * 16))
    assert heavy_b[64][1][0] - heavy_b[0][1][0] == pytest.approx(8 * 5e-9)
    assert heavy_b[8][1][0] - heavy_b[0][1][0] == pytest.approx(8 * 1e-9)
    assert heavy_c[64][1][0] - heavy_c[0][1][0] == pytest.approx(8 * 1e-9)
    assert heavy_c[8][1][0] - heavy_c[0][1][0] == pytest.approx(8 * 5e-9)


def test_bit_units_need_every_setting():
    sweeps = slice_sweeps([0.0] * 16, [0.0] * 16, [0.0] * 16)
    del sweeps["groups_bc"]
    with pytest.raises(KeyError):
        bench.bit_units(VOLTS, sweeps)
