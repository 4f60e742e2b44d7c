import numpy as np
import pandas as pd
import pytest
from scipy.stats import norm

from kavth.device import sweep
from kavth.device.extract import (
    ExtractError, applies, extract_sweep, peak, vth_cc, vth_dgm_peak, vth_gm_ext, vth_sqrt_sat, write_vth,
)

VGS = np.arange(1801) / 1000
K = 2e-4            # A/V^2
VT = 0.45
WIDTH = 0.010       # Gaussian that rounds the kink
BEND = 0.1          # 1/V^2
OVERDRIVE = 0.2     # where the slope peaks

# A square law alone has a flat slope above VT and so no peak. Here the overdrive u is the kink
# max(Vgs - V0, 0) convolved with a Gaussian, bent by -BEND (u - OVERDRIVE)^3: the slope then
# peaks at u = OVERDRIVE, where u is Vgs - V0 to double precision, and the tangent there is the
# square-law line itself. The bend leaves a floor of BEND OVERDRIVE^3 below the tail.


def overdrive(v0):
    x = (VGS - v0) / WIDTH
    u = (VGS - v0) * norm.cdf(x) + WIDTH * norm.pdf(x)
    return u - BEND * (u - OVERDRIVE) ** 3


def saturated():
    return K * overdrive(VT) ** 2


def linear(vds):
    """K ((Vgs - VT) Vds - Vds^2 / 2), whose line reaches zero at VT + Vds / 2."""
    return K * vds * overdrive(VT + vds / 2)


def subthreshold(i0=1e-9, v1=0.3, swing=0.085):
    """I0 10^((Vgs - V1) / swing), in A."""
    return i0 * 10 ** ((VGS - v1) / swing)


# the four definitions

def test_sqrt_sat_on_square_law():
    assert vth_sqrt_sat(VGS, saturated(), 1.8) == pytest.approx(VT, abs=1e-3)


@pytest.mark.parametrize("vds", [0.01, 0.05, 0.1])
def test_gm_ext_on_linear_region(vds):
    assert vth_gm_ext(VGS, linear(vds), vds) == pytest.approx(VT, abs=1e-3)


@pytest.mark.parametrize("vds", [0.01, 0.05, 0.1])
def test_dgm_peak_at_the_kink(vds):
    # The kink lies where the line reaches zero, VT + vds/2: dgm_peak takes no vds/2 off.
    # By symmetry the rounded kink peaks there; the bend tilts it by about 0.02 mV.
    assert vth_dgm_peak(VGS, linear(vds), vds) == pytest.approx(VT + vds / 2, abs=0.5e-3)


def test_cc_on_exponential():
    w_um, l_um, i0, v1, swing = 2.0, 0.5, 1e-9, 0.3, 0.085
    expected = v1 + swing * np.log10(0.1e-6 * w_um / l_um / i0)
    # linear interpolation of an exponential errs by at most h^2 / (8 swing / ln 10), 3.4 uV here
    assert vth_cc(VGS, subthreshold(i0, v1, swing), w_um, l_um) == pytest.approx(expected, abs=1e-5)


def test_cc_never_reached():
    current = 5e-8 * (1 - np.exp(-VGS / 0.1))
    with pytest.raises(ExtractError, match=r"never reaches the cc current 1e-07 A.*largest current is 5e-08 A"):
        vth_cc(VGS, current, 1.0, 1.0)


def test_out_of_range_vds_raises():
    with pytest.raises(ExtractError, match="sqrt_sat does not apply at vds 0.05 V"):
        vth_sqrt_sat(VGS, linear(0.05), 0.05)
    with pytest.raises(ExtractError, match="gm_ext does not apply at vds 1.8 V"):
        vth_gm_ext(VGS, saturated(), 1.8)


@pytest.mark.parametrize("definition, vds, expected", [
    ("gm_ext", 0.1, True), ("gm_ext", 0.1001, False), ("gm_ext", -0.1, True),
    ("dgm_peak", 0.1 + 1e-12, True), ("dgm_peak", 0.1001, False),
    ("sqrt_sat", 0.9, True), ("sqrt_sat", 0.8999, False), ("sqrt_sat", -1.8, True),
    ("cc", 0.05, True), ("cc", 1.8, True),
])
def test_applies(definition, vds, expected):
    assert applies(definition, vds) is expected


# peak

X = np.arange(101) / 1000


@pytest.mark.parametrize("centre", [0.0503, 0.0497], ids=["right shoulder", "left shoulder"])
def test_peak_between_samples(centre):
    x_peak, y_peak = peak(X, 2.0 - 1e3 * (X - centre) ** 2)
    assert x_peak == pytest.approx(centre, abs=1e-9)
    assert y_peak == pytest.approx(2.0, abs=1e-9)
    assert (x_peak > 0.050) == (centre > 0.050)


def test_peak_opening_upward():
    # a spike on a valley floor is the highest sample, but the valley wins the fit
    valley = np.where(np.abs(X - 0.05) <= 0.015, 1e4 * (X - 0.05) ** 2, 0.0)
    valley[50] = 3.0
    with pytest.raises(ExtractError, match="opens upward"):
        peak(X, valley)


@pytest.mark.parametrize("centre", [0.004, 0.096, 0.2], ids=["start", "end", "beyond the end"])
def test_peak_at_an_end(centre):
    with pytest.raises(ExtractError, match="end of the curve"):
        peak(X, -(X - centre) ** 2)


def test_peak_ignores_a_spike():
    broad = np.exp(-((VGS - 0.9) / 0.05) ** 2 / 2)
    broad[903] += 0.005
    assert abs(peak(VGS, broad)[0] - 0.9) < 1e-3
    # three samples lock onto the spike
    assert abs(peak(VGS, broad, half_width=0.001)[0] - 0.9) > 2e-3


# tables

def swept(currents, vds, vbs=None, split=None, l_um=0.15, w_um=1.0):
    """A sweep as kavth.device.sweep writes it, one row of currents a device."""
    count = len(currents)
    return {"vgs": VGS, "id": np.vstack(currents), "l_um": np.full(count, l_um), "w_um": np.full(count, w_um),
            "vds": np.asarray(vds, dtype=float), "vbs": np.asarray(vbs or [0.0] * count, dtype=float),
            "split": np.array(split or ["train"] * count), "model": np.array("sky130_fd_pr__nfet_01v8")}


def test_extract_applicable_definitions(tmp_path):
    vth, failures = extract_sweep(swept([linear(0.05), saturated()], [0.05, 1.8], split=["train", "selection"]),
                                  "nfet_01v8")
    assert failures.empty
    assert list(vth.columns) == ["flavour", "device", "l_um", "w_um", "vds", "vbs", "split",
                                 "definition", "vth"]
    found = vth.groupby("device")["definition"].apply(set).to_dict()
    assert found == {0: {"cc", "gm_ext", "dgm_peak"}, 1: {"cc", "sqrt_sat"}}
    assert list(vth.groupby("device")["split"].first()) == ["train", "selection"]
    square_law = vth.set_index("definition").loc[["gm_ext", "sqrt_sat"], "vth"]
    assert square_law.to_numpy() == pytest.approx(VT, abs=1e-3)

    path = tmp_path / "extract" / "vth.csv"
    write_vth(vth, path)
    assert list(pd.read_csv(path)["definition"]) == ["cc", "cc", "dgm_peak", "gm_ext", "sqrt_sat"]


def test_extract_sweep_records_a_point_without_value():
    # the second device never reaches the cc current, so it has a failure row and no cc value,
    # while its sqrt_sat, which does not depend on the current's scale, stands
    vth, failures = extract_sweep(swept([saturated(), saturated() * 1e-6], [1.8, 1.8], vbs=[0.0, -0.4],
                                        split=["train", "selection"]), "nfet_01v8")
    found = vth.groupby("device")["definition"].apply(set).to_dict()
    assert found == {0: {"cc", "sqrt_sat"}, 1: {"sqrt_sat"}}
    assert list(failures["device"]) == [1]
    assert list(failures["definition"]) == ["cc"]
    assert "never reaches" in failures["reason"].iloc[0]


def test_extract_from_a_written_sweep(tmp_path):
    # the path the extract stage takes: a file as sweep() saves it, read back by load_curves
    path = tmp_path / "nfet_01v8.npz"
    np.savez_compressed(path, **swept([linear(0.05), saturated()], [0.05, 1.8], split=["train", "selection"]))
    vth, failures = extract_sweep(sweep.load_curves(path), "nfet_01v8")
    assert failures.empty
    assert len(vth) == 5 and set(vth["split"]) == {"train", "selection"}


@pytest.mark.parametrize("key", ["vgs", "id", "l_um", "w_um", "vds", "vbs", "split"])
def test_extract_sweep_without_a_column(key):
    curves = swept([saturated()], [1.8])
    del curves[key]
    with pytest.raises(KeyError):
        extract_sweep(curves, "nfet_01v8")


def test_extract_sweep_of_a_curve_that_is_not_a_number():
    # a NaN is a broken sweep, not a point where a definition does not apply
    current = saturated()
    current[900] = np.nan
    with pytest.raises(ExtractError):
        extract_sweep(swept([current], [1.8]), "nfet_01v8")


@pytest.mark.parametrize("definition, vds", [("gm_ext", 0.05), ("sqrt_sat", 1.8)])
def test_flat_curve_has_no_extrapolated_threshold(definition, vds):
    # a tiny step on a large current peaks mid-sweep, with its tangent's zero far outside the sweep
    current = 1e-3 + 1e-12 * np.tanh((VGS - 0.9) / 0.05)
    function = {"gm_ext": vth_gm_ext, "sqrt_sat": vth_sqrt_sat}[definition]
    with pytest.raises(ExtractError, match="outside the sweep"):
        function(VGS, current, vds)
