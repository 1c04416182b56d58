import pytest

from model import registers
from model.registers import RegisterError, read_defaults

PACKED = """\
package pll_pkg;
  localparam int RATIO_CODES = 5;
  // loop codes for each ratio, ratio code 4 leftmost
  localparam logic [ALPHA_WIDTH*RATIO_CODES-1:0] ALPHA_DEFAULT = {2'd2, 2'd1, 2'd1, 2'd0, 2'd3};
  localparam logic [ICODE_WIDTH*RATIO_CODES-1:0] ICODE_DEFAULT = {3'd7, 3'd4, 3'd3, 3'd2, 3'd1};
endpackage
"""


def write(tmp_path, text):
    path = tmp_path / "pll_pkg.sv"
    path.write_text(text)
    return path


def test_packed_arrays_have_ratio_code_zero_rightmost(tmp_path):
    defaults = read_defaults(write(tmp_path, PACKED))
    assert defaults == {8: (3, 1), 10: (0, 2), 12: (1, 3), 14: (1, 4), 16: (2, 7)}


@pytest.mark.parametrize("declaration, order", [
    ("[0:4] = '{2'd3, 2'd0, 2'd1, 2'd1, 2'd2}", "ascending"),
    ("[4:0] = '{2'd2, 2'd1, 2'd1, 2'd0, 2'd3}", "descending"),
])
def test_unpacked_arrays_follow_their_range(tmp_path, declaration, order):
    text = PACKED.replace("[ALPHA_WIDTH*RATIO_CODES-1:0] ALPHA_DEFAULT = {2'd2, 2'd1, 2'd1, 2'd0, 2'd3}",
                          "[1:0] ALPHA_DEFAULT " + declaration)
    assert [alpha for alpha, _ in read_defaults(write(tmp_path, text)).values()] == [3, 0, 1, 1, 2], order


@pytest.mark.parametrize("change", [
    ("ALPHA_DEFAULT", "ALPHA_DEFAULTS"),
    ("2'd2, 2'd1, 2'd1, 2'd0, 2'd3", "2'd1, 2'd1, 2'd0, 2'd3"),
    ("3'd7", "3'd9"),
    ("2'd3}", "2'dx}"),
    ("{3'd7", "3'd7"),
    ("endpackage", "localparam logic [14:0] ICODE_DEFAULT = {3'd3, 3'd3, 3'd3, 3'd3, 3'd3};\nendpackage"),
])
def test_garbled_package_fails(tmp_path, change):
    with pytest.raises(RegisterError):
        read_defaults(write(tmp_path, PACKED.replace(*change)))


def test_a_missing_package_fails(tmp_path):
    with pytest.raises(RegisterError):
        read_defaults(tmp_path / "pll_pkg.sv")


def test_lock_cycles_read_from_the_package(tmp_path):
    text = PACKED.replace("endpackage", "  localparam int LOCK_CYCLES = 128;\nendpackage")
    assert registers.lock_cycles(write(tmp_path, text)) == 128
    assert registers.lock_cycles() == 128


@pytest.mark.parametrize("text", [
    PACKED,
    PACKED.replace("endpackage", "  localparam int LOCK_CYCLES = 64;\n  localparam int LOCK_CYCLES = 128;\nendpackage"),
    PACKED.replace("endpackage", "  localparam int LOCK_CYCLES = 8'd128;\nendpackage"),
])
def test_garbled_lock_cycles_fail(tmp_path, text):
    with pytest.raises(RegisterError):
        registers.lock_cycles(write(tmp_path, text))


def test_lock_cycles_of_a_missing_package_fail(tmp_path):
    with pytest.raises(RegisterError):
        registers.lock_cycles(tmp_path / "pll_pkg.sv")


def test_choice_meets_every_bound(make_parameters, make_band):
    linear = make_parameters()
    bent = make_parameters(bands=[make_band(centre, offset_a=0.08e-3) for centre in (260e6, 330e6, 470e6, 640e6)])
    chosen = registers.choose([linear, bent])
    assert set(chosen) == {8, 10, 12, 14, 16}
    for ratio, choice in chosen.items():
        assert 1e6 <= choice["bandwidth_min_hz"] <= choice["bandwidth_max_hz"] <= 2.8e6
        assert choice["phase_margin_min_deg"] >= 58
        low, high, margin = registers.margins([linear, bent], ratio, choice["alpha_code"], choice["icode"])
        assert (low, high, margin) == (choice["bandwidth_min_hz"], choice["bandwidth_max_hz"],
                                       choice["phase_margin_min_deg"])


def test_alpha_above_four_sixteenths_needs_the_linearity(make_parameters, make_band):
    linear = make_parameters()
    assert registers.alpha_allowed([linear], 16, 1)
    # 5/16 with Kinc/Kavg = 1 is 0.3125, over the 0.30 rule
    assert not registers.alpha_allowed([linear], 16, 2)
    bent = make_parameters(bands=[make_band(centre, offset_a=0.1e-3) for centre in (260e6, 330e6, 470e6, 640e6)])
    assert registers.alpha_allowed([bent], 16, 2)
    assert not registers.alpha_allowed([bent, linear], 16, 2)
    assert not registers.alpha_allowed([linear, bent], 16, 2)


def meets_bounds(parameters, ratio, alpha_code, icode):
    try:
        low, high, margin = registers.margins([parameters], ratio, alpha_code, icode)
        settle = registers.settle_cycles(parameters, ratio, alpha_code, icode)
    except registers.ModelError:
        return False
    return low >= 1e6 and high <= 2.8e6 and margin >= 58 and settle <= registers.lock_cycles()


def test_alpha_is_the_widest_that_the_bounds_leave(make_parameters, make_band):
    bent = make_parameters(bands=[make_band(centre, offset_a=0.1e-3) for centre in (260e6, 330e6, 470e6, 640e6)])
    chosen = registers.choose([bent])
    for ratio, choice in chosen.items():
        wider = [alpha_code for alpha_code in range(choice["alpha_code"] + 1, 4)
                 if registers.alpha_allowed([bent], ratio, alpha_code)
                 and any(meets_bounds(bent, ratio, alpha_code, icode) for icode in range(8))]
        assert not wider, (ratio, wider)
    assert chosen[16]["alpha_code"] == 2
    assert all(choice["alpha_code"] == 1 for choice in registers.choose([make_parameters()]).values())
