"""Reading the kit's binned cards: files of the corner, size ranges and card expressions."""

import pytest

from kavth.device import cards

NFET = "sky130_fd_pr__nfet_01v8"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"
RANGE = {"lmin": "1.5e-07", "lmax": "1.8e-07", "wmin": "4.2e-07", "wmax": "5.5e-07"}

MADE_UP = """\
* made-up library
.param shrink = {1e-9 + 0*agauss(0, 1, 1)}
.subckt made_up d g s b mult=1
.param l = 1 w = 1 local = {2*w}
mmade_up d g s b made_up_model l = {l} w = {w}
.model made_up_model.1 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 4.2e-07
+ wmax = 5.5e-07 vth0 = {0.5+local*0.001}
+ lint = {1e-8-shrink} lvth0 = 1e-9
.model made_up_model.2 nmos lmin = 1.8e-07 lmax = 2.5e-07 wmin = 4.2e-07 wmax = 5.5e-07 vth0 = 0.52
.ends
.model stray.1 nmos lmin = 1 lmax = 2 wmin = 1 wmax = 2
"""


# the kit

def test_special_nfet_is_read_from_its_own_tt_file():
    assert cards.subcircuit(SPECIAL).path.endswith("sky130_fd_pr__special_nfet_01v8__tt.pm3.spice")
    ranges = [(round(item["lmin"], 6), round(item["lmax"], 6), round(item["wmin"], 6), round(item["wmax"], 6))
              for item in cards.bins(SPECIAL)]
    assert ranges == [(0.15, 0.18, 0.36, 0.39), (0.15, 0.18, 0.39, 0.42)]


def test_the_five_flavours_come_from_the_continuous_models():
    for model in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"):
        item = cards.subcircuit(f"sky130_fd_pr__{model}")
        assert item.path.endswith("continuous/models_fet.spice")
    assert len(cards.bins(NFET)) == 48


def test_card_expressions_take_the_corner_parameters():
    # lint = {1.1932E-8-sw_polycd} with sw_polycd = 0 at tt; vth0 carries a mismatch term switched off
    nfet = cards.model_cards(NFET)["nshort_model.48"]
    assert cards.card_values(NFET, "nshort_model.48", nfet, ["lint"], cards.scope(NFET, 0.15, 0.5))["lint"] \
        == pytest.approx(1.1932e-8, rel=1e-12)
    special = cards.model_cards(SPECIAL)[f"{SPECIAL}__model.0"]
    assert "{" in special["vth0"]
    found = cards.card_values(SPECIAL, "model.0", special, ["vth0", "binunit"], cards.scope(SPECIAL, 0.15, 0.4))
    assert found == {"vth0": pytest.approx(-1.552765479, abs=1e-12), "binunit": 2.0}


def test_unknown_model_is_named():
    with pytest.raises(cards.CardError, match="no transistor subcircuit sky130_fd_pr__nfet_99v9"):
        cards.bins("sky130_fd_pr__nfet_99v9")


def test_a_subcircuit_defined_twice_fails(monkeypatch):
    twice = [cards.Subcircuit("x", "f", "a.spice"), cards.Subcircuit("x", "f", "b.spice")]
    monkeypatch.setattr(cards, "_kit", lambda name, corner: ({"x": twice}, {}))
    with pytest.raises(cards.CardError, match="x is defined in more than one file.*a.spice, b.spice"):
        cards.subcircuit("x")


# a made-up file

def test_made_up_subcircuit_and_its_scope():
    subcircuits, globals_ = cards.read_subcircuits(MADE_UP)
    item = subcircuits["made_up"]
    assert item.family == "made_up_model"
    assert sorted(item.cards) == ["made_up_model.1", "made_up_model.2"]
    assert item.parameters["mult"] == "1"
    where = cards.Scope(item.parameters, cards.Scope(globals_), {"l": 0.15, "w": 0.5})
    found = cards.card_values("made_up", "made_up_model.1", item.cards["made_up_model.1"],
                              ["vth0", "lint", "lvth0"], where)
    assert found == {"vth0": pytest.approx(0.501), "lint": pytest.approx(9e-9), "lvth0": 1e-9}


def test_made_up_size_ranges():
    subcircuits, _ = cards.read_subcircuits(MADE_UP)
    ranges = cards.size_ranges("made_up", subcircuits["made_up"].cards)
    assert [item["card"] for item in ranges] == ["made_up_model.1", "made_up_model.2"]
    assert ranges[1]["lmin"] == pytest.approx(0.18) and ranges[1]["lmax"] == pytest.approx(0.25)


# size ranges

@pytest.mark.parametrize("field", cards.SIZE_FIELDS)
def test_card_without_a_size_field_is_named(field):
    values = {key: value for key, value in RANGE.items() if key != field}
    with pytest.raises(cards.CardError, match=f"made_up card odd.3 has no {field}$"):
        cards.size_ranges("made_up", {"odd.3": values})


@pytest.mark.parametrize("field", cards.SIZE_FIELDS)
@pytest.mark.parametrize("text", ["1.5e-07x", "{1.5e-07+}", "{unknown_parameter}", "abc"])
def test_card_with_a_garbled_size_is_named(field, text):
    values = dict(RANGE, **{field: text})
    with pytest.raises(cards.CardError, match=f"made_up card odd.3: {field} = .* is not usable"):
        cards.size_ranges("made_up", {"fine.1": RANGE, "odd.3": values})


def test_size_range_just_past_empty_fails():
    # lmax equal to lmin is no range; a hair above it is one
    with pytest.raises(cards.CardError, match="made_up card odd.3: L from 0.15 to 0.15 um"):
        cards.size_ranges("made_up", {"odd.3": dict(RANGE, lmax="1.5e-07")})
    assert cards.size_ranges("made_up", {"odd.3": dict(RANGE, lmax="1.5000001e-07")})


def test_size_range_the_wrong_way_round_fails():
    with pytest.raises(cards.CardError, match="odd.3: L from .* W from 0.55 to 0.42 um is no size range"):
        cards.size_ranges("made_up", {"odd.3": dict(RANGE, wmin="5.5e-07", wmax="4.2e-07")})


# expressions

def _lookup(values):
    def get(name):
        if name not in values:
            raise cards.ExpressionError(f"no parameter {name}")
        return values[name]
    return get


@pytest.mark.parametrize("text, value", [
    ("1.5e-07", 1.5e-07),
    (".00e-9", 0.0),
    ("{1.1932E-8-sw_polycd}", 1.1932e-8 - 2e-9),
    ("'2*sw_polycd'", 4e-9),
    ("{0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)", 0.0),
    ("{sqrt(4)*2^3}", 16.0),
    ("{-x/2}", -1.5),
])
def test_expressions(text, value):
    names = {"sw_polycd": 2e-9, "corner_factor": 1.0, "process_mc_factor": 1.0, "mc_pr_switch": 0.0, "x": 3.0}
    assert cards.evaluate(text, _lookup(names)) == pytest.approx(value, rel=1e-12, abs=1e-30)


@pytest.mark.parametrize("text, says", [
    ("{1/0}", "does not evaluate"),
    ("{nobody}", "no parameter nobody"),
    ("{launch(1)}", "not a number, a parameter or a known function"),
    ("{1 if 1 else 2}", "not a number, a parameter or a known function"),
    ("{1e400}", "is inf"),
    ("1..5", "neither a number nor an expression"),
    ("", "neither a number nor an expression"),
])
def test_bad_expressions_fail(text, says):
    with pytest.raises(cards.ExpressionError, match=says):
        cards.evaluate(text, _lookup({}))


def test_a_parameter_that_refers_to_itself_fails():
    where = cards.Scope({"a": "{b+1}", "b": "{a*2}"})
    with pytest.raises(cards.ExpressionError, match="depends on itself"):
        where.get("a")


def test_inner_scope_shadows_the_outer():
    outer = cards.Scope({"w": "5", "k": "{w*2}"})
    inner = cards.Scope({"k": "{w*3}"}, outer, {"w": 0.5})
    assert inner.get("k") == pytest.approx(1.5)
    assert outer.get("k") == pytest.approx(10.0)


def test_missing_field_takes_its_default_and_missing_default_fails():
    found = cards.card_values("m", "c.1", {"vth0": "0.5"}, ["vth0", "pvth0"], cards.Scope({}), {"pvth0": 0.0})
    assert found == {"vth0": 0.5, "pvth0": 0.0}
    with pytest.raises(cards.CardError, match="m card c.1 has no pvth0"):
        cards.card_values("m", "c.1", {"vth0": "0.5"}, ["vth0", "pvth0"], cards.Scope({}))


@pytest.mark.parametrize("l_um, w_um, card", [(0.15, 1.0, "phighvt_model.32"), (20.2, 1010.0, None)])
def test_card_for_an_edge_size(l_um, w_um, card):
    found = cards.card_for("sky130_fd_pr__pfet_01v8_hvt", l_um, w_um)
    if card:
        assert found["card"] == card
    else:
        # the top edges are closed
        assert (found["lmax"], found["wmax"]) == pytest.approx((20.2, 1010.0))


def test_card_for_a_size_without_a_model():
    with pytest.raises(cards.CardError, match="no model for L = 0.15 um"):
        cards.card_for("sky130_fd_pr__pfet_01v8_lvt", 0.15, 1.0)
