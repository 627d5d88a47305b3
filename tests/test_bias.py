import pytest

from ascstack import DesignError
from ascstack.design import bias as sizing
from ascstack.design.bias import UM, Bias, Mos, rppd_ohms, solve_legs

MODES = {"low": {4, 1}, "mid": {4, 2}, "full": {4, 2, 1}}


def design(**values):
    return Bias(modes=dict(MODES), **values)


# Reference resistor, w = 2 um, l = 13.4 um, body 12 nm wider than drawn:
#   260 ohm/sq x 13.4 / (2 + 0.012) + 2 x 35e-6 / 2e-6 = 1731.61 + 35 = 1766.61 ohm
def test_rppd_by_hand():
    assert rppd_ohms(2 * UM, 13.4 * UM) == pytest.approx(1766.61, abs=0.01)


# Square law of the constant-gm loop (study/startup, Hand calculation):
#   I = 2 / (k' (W/L) R^2) (1 - 1/sqrt(K))^2, k' = 111.5 uA/V2, W/L = 12, K = 4
#   R = 1766.61 ohm: 2 / (111.5e-6 x 12 x 1766.61^2) x 0.25 = 119.7 uA
#   R = 1999 ohm, the study's first resistor: 93.5 uA, which the study gives as 93 uA
def test_reference_current_by_hand():
    assert design().reference_square_law == pytest.approx(119.7e-6, rel=2e-3)
    assert sizing.square_law_reference(111.5e-6, 12, 4, 1999) == pytest.approx(93.5e-6, rel=2e-3)


def test_reference_design_current_is_under_the_square_law():
    # the study's op run gave 94.9 uA, and the tile is sized on that
    assert sizing.I_REF == pytest.approx(94.9e-6)
    assert sizing.I_REF < design().reference_square_law


# Legs for low = 101, mid = 110, full = 111 at shares 0.84, 0.88, 1:
#   EN4 is on in every mode, so it has no leg
#   EN1 = full - mid = 0.12, EN2 = full - low = 0.16, base = 1 - 0.28 = 0.72
def test_legs_by_hand():
    base, legs = solve_legs(MODES, sizing.MODE_SHARE)
    assert base == pytest.approx(0.72)
    assert legs == {1: pytest.approx(0.12), 2: pytest.approx(0.16)}


def test_legs_refuse_a_negative_leg():
    with pytest.raises(DesignError, match="negative mirror leg"):
        solve_legs(MODES, {"full": 1.0, "mid": 1.1, "low": 0.7})
    with pytest.raises(DesignError, match="negative mirror leg"):
        solve_legs(MODES, {"full": 1.0, "mid": 0.88, "low": 1.05})


def test_legs_refuse_codes_that_leave_them_open():
    modes = {"low": {1}, "mid": {2}, "full": {4}}
    with pytest.raises(DesignError, match="not determined"):
        solve_legs(modes, sizing.MODE_SHARE)


def test_mode_currents_follow_the_shares():
    tile = design()
    full = tile.mode_current("full")
    assert full == pytest.approx(22e-3, rel=2e-3)
    assert tile.mode_current("mid") / full == pytest.approx(0.88, rel=2e-3)
    assert tile.mode_current("low") / full == pytest.approx(0.84, rel=2e-3)


def test_bias_diode_is_one_cs_finger_and_sets_the_ratio():
    tile = design()
    assert tile.bias_diode.w == pytest.approx(10 * UM)
    assert tile.cs_ratio == pytest.approx(56)
    assert tile.replica_cg.w == pytest.approx(14 * UM)


# Enable divider: 15 kohm over 35 kohm of rppd 0.5 um wide
#   divided enable at 3.6 V: 0.70 x 3.6 = 2.52 V, under the 3.3 V rating
#   divided enable at 3.0 V: 0.70 x 3.0 = 2.10 V, well over the hv NMOS threshold
def test_divider_by_hand():
    tile = design()
    top, bottom = tile.divider
    assert top.ohms == pytest.approx(15e3, abs=5)
    assert bottom.ohms == pytest.approx(35e3, abs=5)
    assert tile.drawn_divider_ratio == pytest.approx(0.70, abs=1e-3)
    assert 3.6 * tile.drawn_divider_ratio < 2.6
    assert 3.0 * tile.drawn_divider_ratio > 2.0


# Level ladder at park ratio 0.32 and low step 0.16 of 140 kohm, 0.5 um wide:
#   segments 0.16, 0.52, 0.16, 0.16 of 140 kohm = 22.4, 72.8, 22.4, 22.4 kohm
#   22.4 kohm: l = (22400 - 2 x 35e-6 / 0.5e-6) x 0.512 / 260 = 43.835 um
def test_ladder_by_hand():
    tile = design(park_ratio=0.32, low_step=0.16, on_step=0)
    assert tile.ladder_fractions == pytest.approx([0.16, 0.52, 0.16, 0.16])
    assert [segment.ohms for segment in tile.ladder] == pytest.approx([22.4e3, 72.8e3, 22.4e3, 22.4e3], rel=1e-4)
    assert tile.ladder[0].l == pytest.approx(43.835 * UM, abs=1e-9)
    assert all(segment.w == 0.5 * UM for segment in tile.ladder)


@pytest.mark.parametrize("values, words", [
    (dict(low_step=0), "low step 0 must lie above 0"),
    (dict(low_step=-0.05), "low step -0.05 must lie above 0"),
    (dict(low_step=0.32), "low step 0.32 must lie above 0 and under the park ratio 0.32"),
    (dict(park_ratio=0.6, low_step=0.4), "puts low mode's on level under the park level"),
    (dict(park_ratio=1.0), "park ratio 1.0 must lie between 0 and 1"),
    (dict(park_ratio=0), "park ratio 0 must lie between 0 and 1"),
])
def test_ladder_refuses_taps_out_of_order(values, words):
    with pytest.raises(DesignError, match=words):
        design(**values).ladder


# On step 0.06 splits the top segment at 0.06 and 0.10 of the ladder: 8.4 and 14.0 kohm
def test_on_step_splits_the_top_segment():
    tile = design(park_ratio=0.32, low_step=0.16, on_step=0.06)
    assert tile.ladder_fractions == pytest.approx([0.06, 0.10, 0.52, 0.16, 0.16])
    assert [segment.ohms for segment in tile.ladder][:2] == pytest.approx([8.4e3, 14.0e3], rel=1e-4)
    assert tile.ladder_taps[:2] == [("vrep", "von_rest"), ("von_rest", "von_low")]
    assert tile.on_rest == "von_rest"
    assert design(on_step=0).on_rest == "vrep" and len(design(on_step=0).ladder) == 4


@pytest.mark.parametrize("on_step, words", [(-0.001, "on step -0.001 must lie from 0"),
                                            (0.16, "on step 0.16 must lie from 0 up to under the low step 0.16")])
def test_on_step_refused_past_its_bounds(on_step, words):
    with pytest.raises(DesignError, match=words):
        design(low_step=0.16, on_step=on_step).ladder


def test_on_step_taken_just_inside_its_bounds():
    assert design(low_step=0.16, on_step=0.1599).ladder_fractions[1] == pytest.approx(0.0001)


def test_ladder_takes_a_step_just_under_its_bounds():
    assert design(low_step=0.3199, on_step=0).ladder_fractions[3] == pytest.approx(0.0001)
    assert design(park_ratio=0.6, low_step=0.3999, on_step=0).ladder_fractions[1] == pytest.approx(0.0001)


@pytest.mark.parametrize("modes, selected", [
    ({"low": {4, 1}, "mid": {4, 2}, "full": {4, 2, 1}}, (2, False)),
    ({"low": {2, 1}, "mid": {4, 2}, "full": {4, 2, 1}}, (4, False)),
    ({"low": {4, 2}, "mid": {4, 1}, "full": {4, 2, 1}}, (1, False)),
    ({"low": {4, 2, 1}, "mid": {2}, "full": {1}}, (4, True)),
])
def test_low_mode_is_selected_by_its_own_enable(modes, selected):
    assert Bias(modes=modes).low_select == selected


def test_codes_without_an_enable_of_low_mode_alone_are_refused():
    with pytest.raises(DesignError, match="no enable is on or off in low mode alone"):
        Bias(modes={"low": {4}, "mid": {4, 2}, "full": {4, 1}}).low_select


def test_gate_resistor_by_hand():
    assert design().gate_resistor.ohms == pytest.approx(1e3, abs=1)


def test_every_sized_device_is_at_its_rated_length():
    tile = design()
    devices = [value for value in vars(tile).values() if isinstance(value, Mos)]
    devices += [tile.bias_diode, tile.replica_cg, *tile.legs[1].values(), tile.legs[0]]
    assert len(devices) > 15
    for device in devices:
        rated = 0.6 if device.kind == "sg13_hv_nmos" else 0.5
        assert device.l >= rated * UM - 1e-12


@pytest.mark.parametrize("kind, length", [("sg13_hv_nmos", 0.595), ("sg13_hv_pmos", 0.495)])
def test_device_under_rated_length_is_refused(kind, length):
    with pytest.raises(DesignError, match="rated"):
        Mos(1 * UM, length * UM, 1, kind)
    Mos(1 * UM, (length + 0.005) * UM, 1, kind)


def test_unknown_or_missing_mode_is_refused():
    with pytest.raises(DesignError, match="unknown mode turbo"):
        Bias(modes={**MODES, "turbo": {4}})
    with pytest.raises(DesignError, match="no code for mode low"):
        Bias(modes={"mid": {4, 2}, "full": {4, 2, 1}})
