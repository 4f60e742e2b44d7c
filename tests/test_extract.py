import numpy as np
import pandas as pd
import pytest
from scipy.stats import norm

from kavth.device.extract import (
    CurveError, ExtractError, applies, extract, extract_sweep, mirror, peak, read_curves, vth_cc, vth_dgm_peak,
    vth_gm_ext, vth_sqrt_sat, write_vth,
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


def curve_frame(device, current, vds, vbs=0.0, l_um=0.15, w_um=1.0, split="train"):
    return pd.DataFrame({"flavour": "nfet_01v8", "device": device, "l_um": l_um, "w_um": w_um,
                         "vds": vds, "vbs": vbs, "split": split, "vgs": VGS, "id": current})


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

def test_mirror_twice_is_identity():
    frame = curve_frame(7, linear(0.05), 0.05, vbs=-0.4)
    pd.testing.assert_frame_equal(mirror(mirror(frame)), frame, check_exact=True)
    assert (mirror(frame)["id"] == -frame["id"]).all()
    assert mirror(frame)["l_um"].equals(frame["l_um"])


def test_pmos_mirrored_into_nmos_frame():
    pmos = curve_frame(1, -subthreshold(), -1.8, vbs=0.2)
    pmos["vgs"] = -VGS
    nmos = mirror(pmos)
    assert (nmos["vbs"] == -0.2).all() and (nmos["vds"] == 1.8).all()
    assert vth_cc(nmos["vgs"], nmos["id"], 1.0, 0.15) == pytest.approx(vth_cc(VGS, subthreshold(), 1.0, 0.15))


def short_sweep():
    frame = pd.concat([curve_frame(device, linear(0.05), 0.05) for device in (1, 2)], ignore_index=True)
    return frame[frame["vgs"] < 0.06].reset_index(drop=True)


def put(frame, column, row, value):
    frame[column] = frame[column].astype(object)
    frame.loc[row, column] = value
    return frame


def test_read_back(tmp_path):
    path = tmp_path / "nfet_01v8.csv.gz"
    short_sweep().to_csv(path, index=False)
    curves = read_curves(path)
    assert len(curves) == 120 and curves["device"].dtype == np.int64 and curves["id"].dtype == float


@pytest.mark.parametrize("garble, message", [
    (lambda frame: frame.drop(columns="vbs"), "missing column vbs"),
    (lambda frame: put(frame, "id", 5, "abc"), "'abc' in data row 6 is not a number"),
    (lambda frame: put(frame, "vgs", 70, 0.005), "vgs of nfet_01v8 device 2 is not strictly increasing"),
    (lambda frame: put(frame, "id", 3, "inf"), "id is empty, NaN or inf in data row 4"),
    (lambda frame: put(frame, "vds", 3, 0.1), "vds is not constant over nfet_01v8 device 1"),
    (lambda frame: put(frame, "split", 3, "test"), "split 'test' is neither"),
    (lambda frame: frame[frame["vgs"] < 0.045], "device 1 has 45 samples, fewer than 50"),
], ids=["column", "abc", "order", "inf", "vds", "split", "short"])
def test_garbled_file(tmp_path, garble, message):
    path = tmp_path / "nfet_01v8.csv.gz"
    garble(short_sweep()).to_csv(path, index=False)
    with pytest.raises(CurveError, match=rf"nfet_01v8\.csv\.gz: .*{message}"):
        read_curves(path)


def test_extract_applicable_definitions(tmp_path):
    curves = pd.concat([curve_frame(1, linear(0.05), 0.05),
                        curve_frame(2, saturated(), 1.8, split="unseen")])
    vth = extract(curves)
    assert list(vth.columns) == ["flavour", "device", "l_um", "w_um", "vds", "vbs", "split",
                                 "definition", "vth"]
    found = vth.groupby("device")["definition"].apply(set).to_dict()
    assert found == {1: {"cc", "gm_ext", "dgm_peak"}, 2: {"cc", "sqrt_sat"}}
    square_law = vth.set_index("definition").loc[["gm_ext", "sqrt_sat"], "vth"]
    assert square_law.to_numpy() == pytest.approx(VT, abs=1e-3)

    path = tmp_path / "extract" / "vth.csv"
    write_vth(vth, path)
    assert list(pd.read_csv(path)["definition"]) == ["cc", "cc", "dgm_peak", "gm_ext", "sqrt_sat"]


def test_extract_names_the_device():
    curves = curve_frame(4, saturated() * 1e-6, 1.8, vbs=-0.2)
    named = r"nfet_01v8 l 0.15 um, w 1 um, vds 1.8 V, vbs -0.2 V \(device 4\): cc: .*never reaches"
    with pytest.raises(ExtractError, match=named):
        extract(curves)


def test_extract_sweep_records_a_point_without_value():
    # the second device never reaches the cc current, so it has a failure row and no cc value,
    # while its sqrt_sat, which does not depend on the current's scale, stands
    sweep = {"vgs": VGS, "id": np.vstack([saturated(), saturated() * 1e-6]),
             "l_um": np.array([0.15, 0.15]), "w_um": np.array([1.0, 1.0]), "vds": np.array([1.8, 1.8]),
             "vbs": np.array([0.0, -0.4]), "split": np.array(["train", "unseen"])}
    vth, failures = extract_sweep(sweep, "nfet_01v8")
    found = vth.groupby("device")["definition"].apply(set).to_dict()
    assert found == {0: {"cc", "sqrt_sat"}, 1: {"sqrt_sat"}}
    assert list(failures["device"]) == [1]
    assert list(failures["definition"]) == ["cc"]
    assert "never reaches" in failures["reason"].iloc[0]
