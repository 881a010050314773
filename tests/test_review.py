import math

import pytest

from review.runner import (Check, ReviewError, judge, ngspice_failures, parse_figures, threshold_shifts,
                           widen_input_switches)

SLICE_LINES = """xsinp ap sin INP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsinn an sin INN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsrefp ap sref RP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
"""


# parse_figures

def test_figures_read_with_sign_and_exponent():
    log = "figure gain = 2.71828\nnoise line = 3\nfigure tau_ns = -3.5e-01\n"
    assert parse_figures(log) == {"gain": 2.71828, "tau_ns": -0.35}


def test_empty_figure_fails_by_name():
    with pytest.raises(ReviewError, match="gain has no number"):
        parse_figures("figure gain = \n")


def test_garbled_figure_fails():
    with pytest.raises(ReviewError, match="no number"):
        parse_figures("figure gain = 2.7x\n")
    with pytest.raises(ReviewError, match="unreadable"):
        parse_figures("figure gain 2.7\n")


def test_nan_figure_fails():
    with pytest.raises(ReviewError, match="not finite"):
        parse_figures("figure gain = nan\n")


def test_repeated_figure_fails():
    with pytest.raises(ReviewError, match="twice"):
        parse_figures("figure gain = 2.7\nfigure gain = 2.8\n")


# ngspice_failures

def test_failures_found_in_stderr_text():
    log = "figure gain = 2.7\nError: measure  x1  find(AT) : out of interval\n meas tran x1 find v(a) at=5n failed!\n"
    assert len(ngspice_failures(log)) == 2


def test_gmin_notes_are_not_failures():
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert ngspice_failures(log) == []


# threshold_shifts

def test_shift_is_wide_minus_product_in_mv_and_lsb():
    product = {"slice1_threshold_mv": -174.0, "slice15_threshold_mv": 175.5}
    wide = {"slice1_threshold_mv": -173.5, "slice15_threshold_mv": 176.5}
    shifts = threshold_shifts(product, wide)
    assert shifts["slice1_shift_mv"] == pytest.approx(0.5)
    assert shifts["slice15_shift_mv"] == pytest.approx(1.0)
    assert shifts["slice15_shift_lsb"] == pytest.approx(0.04)


def test_swapped_runs_reverse_the_shift():
    product = {"slice1_threshold_mv": -174.0, "slice15_threshold_mv": 175.5}
    wide = {"slice1_threshold_mv": -173.5, "slice15_threshold_mv": 176.5}
    assert threshold_shifts(wide, product)["slice1_shift_mv"] == pytest.approx(-0.5)


def test_missing_threshold_fails():
    with pytest.raises(ReviewError, match="wide-switch run: missing figures slice15_threshold_mv"):
        threshold_shifts({"slice1_threshold_mv": 1.0, "slice15_threshold_mv": 2.0}, {"slice1_threshold_mv": 1.0})


# judge

LIMIT = Check("slice1_shift_mv", -1.25, 1.25)


def test_shift_inside_limit_passes():
    lines, failed = judge({"typical": {"slice1_shift_mv": 1.2}}, [LIMIT])
    assert failed == 0 and lines[0].startswith("pass")


@pytest.mark.parametrize("value", [1.3, -1.3])
def test_shift_either_sign_beyond_limit_fails(value):
    _, failed = judge({"typical": {"slice1_shift_mv": value}}, [LIMIT])
    assert failed == 1


@pytest.mark.parametrize("order", [("slow_cold", "slow_hot"), ("slow_hot", "slow_cold")])
def test_one_bad_corner_fails_in_either_order(order):
    margins = {"slow_cold": {"mt_vds_minus_vdsat_mv": 80.0}, "slow_hot": {"mt_vds_minus_vdsat_mv": 25.0}}
    results = {corner: margins[corner] for corner in order}
    lines, failed = judge(results, [Check("mt_vds_minus_vdsat_mv", low=50)])
    assert failed == 1
    assert [line for line in lines if line.startswith("FAIL")][0].startswith("FAIL slow_hot.")


def test_check_skips_corners_outside_its_list():
    check = Check("s1_overdrive_min_v", low=0.13, corners=("slow_cold",))
    lines, failed = judge({"typical": {"s1_overdrive_min_v": 0.05}, "slow_cold": {"s1_overdrive_min_v": 0.137}},
                          [check])
    assert failed == 0 and len(lines) == 1


def test_missing_figure_fails_the_check():
    lines, failed = judge({"typical": {}}, [Check("gain", 2.3, 3.3)])
    assert failed == 1 and "missing" in lines[0]


def test_no_applicable_check_is_an_error():
    with pytest.raises(ReviewError, match="no check"):
        judge({"typical": {"gain": 2.7}}, [Check("gain", 2.3, 3.3, corners=("slow_cold",))])


def test_limit_edges_are_inclusive():
    assert Check("gain", 2.3, 3.3).passes(3.3)
    assert not Check("gain", 2.3, 3.3).passes(math.nextafter(3.3, 4))


# widen_input_switches

def test_wide_copy_doubles_width_and_areas_of_both_input_switches_only():
    wide = widen_input_switches(SLICE_LINES).splitlines()
    assert wide[0] == "xsinp ap sin INP VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u"
    assert wide[1].startswith("xsinn an sin INN VSS sg13_lv_nmos w=8u")
    assert wide[2] == SLICE_LINES.splitlines()[2]


def test_wide_copy_fails_when_a_switch_line_changed():
    with pytest.raises(ReviewError, match="found 1"):
        widen_input_switches(SLICE_LINES.replace("xsinn an sin INN VSS sg13_lv_nmos w=4u", "xsinn an sin INN VSS sg13_lv_nmos w=5u"))
