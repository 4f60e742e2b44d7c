import pytest

from kavth import pending
from kavth.pending import PendingError, Row

CONFIGURATIONS = {"kavth", "kavth-shift"}


def rows(*pairs):
    return [Row(key, reason, number) for number, (key, reason) in enumerate(pairs, start=1)]


@pytest.mark.parametrize("key", [
    "stage:timed-chain", "cell:sky130_fd_sc_hd__dfrtp_1", "extract:sqrt_sat/pfet_01v8",
    "kavth-shift:liberty:sky130_fd_sc_hd__sdfxtp_4/tt_dvth_p30/present", "kavth:arcs",
])
def test_known_keys_pass(key):
    pending.check_keys(rows((key, "reason")), CONFIGURATIONS)


@pytest.mark.parametrize("key", ["gate:unseen-points", "check:timed-chain", "stages:fit", "stage:", "nokit:arcs"])
def test_gate_check_and_unknown_classes_fail(key):
    with pytest.raises(PendingError, match=key.split(":")[0]):
        pending.check_keys(rows(("stage:fit", "reason"), (key, "reason")), CONFIGURATIONS)


def test_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# header\nstage:fit   not built yet\nstage:ring\n")
    with pytest.raises(PendingError, match="stage:ring"):
        pending.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PendingError, match="no such file"):
        pending.read(tmp_path / "pending")


def test_read_keeps_reasons(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# header\n\nstage:fit   not built yet: the fit\n")
    assert pending.read(path) == [Row("stage:fit", "not built yet: the fit", 3)]


LISTED = rows(("extract:sqrt_sat/pfet_01v8", "plan full: 12 of 1239 points have no value"),
              ("extract:sqrt_sat/pfet_01v8_hvt", "plan full: 10 of 1239 points have no value"),
              ("extract:cc/nfet_01v8", "plan reduced: 1 of 60 points have no value"),
              ("stage:fit", "not built yet"))


def test_misses_of_one_plan():
    assert pending.misses(LISTED, "extract", "full") == {"sqrt_sat/pfet_01v8": (12, 1239),
                                                          "sqrt_sat/pfet_01v8_hvt": (10, 1239)}


def test_matching_misses_pass():
    pending.compare_misses(LISTED, "extract", "full", {"sqrt_sat/pfet_01v8": (12, 1239),
                                                       "sqrt_sat/pfet_01v8_hvt": (10, 1239)})


@pytest.mark.parametrize("measured, says", [
    ({"sqrt_sat/pfet_01v8": (13, 1239), "sqrt_sat/pfet_01v8_hvt": (10, 1239)}, "the run found 13 of 1239"),
    ({"sqrt_sat/pfet_01v8": (12, 1240), "sqrt_sat/pfet_01v8_hvt": (10, 1239)}, "the run found 12 of 1240"),
    ({"sqrt_sat/pfet_01v8": (12, 1239)}, "pfet_01v8_hvt is listed for plan full but the run found no miss"),
    ({"sqrt_sat/pfet_01v8": (12, 1239), "sqrt_sat/pfet_01v8_hvt": (10, 1239), "cc/nfet_01v8": (1, 2000)},
     "cc/nfet_01v8 misses 1 of 2000 on plan full and has no pending row"),
], ids=["count", "total", "listed but not found", "found but not listed"])
def test_disagreeing_misses_fail(measured, says):
    with pytest.raises(PendingError, match=says):
        pending.compare_misses(LISTED, "extract", "full", measured)


def test_another_plan_is_left_alone():
    # the reduced plan's run compares only the reduced row
    pending.compare_misses(LISTED, "extract", "reduced", {"cc/nfet_01v8": (1, 60)})


def test_miss_row_without_plan_fails():
    with pytest.raises(PendingError, match="plan NAME: N of M"):
        pending.misses(rows(("extract:sqrt_sat/pfet_01v8", "22 points have no value")), "extract", "full")


def test_project_pending_file_passes():
    # the committed list itself, as CI checks it
    found = pending.read()
    pending.check_keys(found, pending.configurations())


def test_extraction_misses_count_every_applicable_point():
    import pandas as pd

    from kavth.cli import extraction_misses

    values = pd.DataFrame({"flavour": ["pfet_01v8"] * 3 + ["nfet_01v8"] * 2,
                           "definition": ["sqrt_sat", "sqrt_sat", "cc", "sqrt_sat", "cc"]})
    failures = pd.DataFrame({"flavour": ["pfet_01v8", "pfet_01v8", "nfet_01v8"],
                             "definition": ["sqrt_sat", "sqrt_sat", "cc"]})
    assert extraction_misses(values, failures) == {"sqrt_sat/pfet_01v8": (2, 4), "cc/nfet_01v8": (1, 2)}


FIT_ROWS = rows(("definition:cc/nfet_01v8", "plan full: worst gate error 17.5 mV at scope D (selection 9.5 mV)"),
                ("definition:gm_ext/pfet_01v8", "plan full: worst gate error 12.1 mV at scope B"),
                ("definition:cc/special_nfet_01v8", "plan ci: worst selection error 11.0 mV at scope F"))


def test_errors_of_one_plan():
    assert pending.errors(FIT_ROWS, "definition", "full") == {"cc/nfet_01v8": ("gate", 17.5),
                                                              "gm_ext/pfet_01v8": ("gate", 12.1)}


def test_matching_errors_pass():
    pending.compare_errors(FIT_ROWS, "definition", "full", {"cc/nfet_01v8": ("gate", 17.5469),
                                                            "gm_ext/pfet_01v8": ("gate", 12.0501)})


@pytest.mark.parametrize("measured, says", [
    ({"cc/nfet_01v8": ("gate", 17.56), "gm_ext/pfet_01v8": ("gate", 12.1)}, "the run found gate error 17.6 mV"),
    ({"cc/nfet_01v8": ("selection", 17.5), "gm_ext/pfet_01v8": ("gate", 12.1)}, "found selection error 17.5"),
    ({"cc/nfet_01v8": ("gate", 17.5)}, "gm_ext/pfet_01v8 is listed for plan full but the run found no miss"),
    ({"cc/nfet_01v8": ("gate", 17.5), "gm_ext/pfet_01v8": ("gate", 12.1), "cc/pfet_01v8": ("gate", 10.04)},
     "cc/pfet_01v8 misses with worst gate error 10.0 mV on plan full and has no pending row"),
], ids=["value", "set", "listed but not found", "found but not listed"])
def test_disagreeing_errors_fail(measured, says):
    with pytest.raises(PendingError, match=says):
        pending.compare_errors(FIT_ROWS, "definition", "full", measured)


def test_error_row_without_its_figure_fails():
    with pytest.raises(PendingError, match="worst gate error N.N mV"):
        pending.errors(rows(("definition:cc/nfet_01v8", "plan full: misses the gate")), "definition", "full")
