import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import loop  # noqa: E402

FREQ = np.logspace(1, 10, 181)


def two_node(gain_b=5e-5, pole_x=200e6):
    """Impedance matrix of X and VBP: VBP is loaded by 1 pF and 1 Mohm, X by 30 kohm and a pole."""
    s = 2j * np.pi * FREQ
    g1 = 1 / 30e3
    c1 = g1 / (2 * np.pi * pole_x)
    g2, c2 = 1e-6, 1e-12
    gmh = 5e-4
    y = np.empty((len(FREQ), 2, 2), complex)
    y[:, 0, 0] = g1 + s * c1
    y[:, 0, 1] = gmh
    y[:, 1, 0] = -gain_b
    y[:, 1, 1] = g2 + s * c2
    expected = gmh * gain_b / ((g1 + s * c1) * (g2 + s * c2))
    return np.linalg.inv(y), expected


def analytic_margin(expected):
    fine = np.interp(np.log(np.logspace(1, 10, 200001)), np.log(FREQ), np.log(np.abs(expected)))
    phase = np.interp(np.log(np.logspace(1, 10, 200001)), np.log(FREQ), np.unwrap(np.angle(expected)))
    k = np.argmax(fine < 0)
    return 180 + np.degrees(phase[k])


def write(path, column):
    names = ["frequency", "v(xring.xstarve.x)", "v(xring.xstarve.x)", "v(xring.vbp)", "v(xring.vbp)"]
    data = np.column_stack([FREQ, column[:, 0].real, column[:, 0].imag, column[:, 1].real, column[:, 1].imag])
    np.savetxt(path, data, fmt="%.10e", header=" ".join(names), comments="")


def bench_folder(folder, cases, offsets=(6.0, 5.0), vbp=None):
    with open(folder / "run.log", "w") as f:
        for (code, _), offset in zip(cases, offsets):
            level = vbp if vbp is not None else (1081 if code == 0 else 927)
            f.write(f"loop op code {code}: x {900 + offset} vref 900 vbp {level}\n")
    for code, z in cases:
        write(folder / f"loop_x_{code}.txt", z[:, :, 0])
        write(folder / f"loop_b_{code}.txt", z[:, :, 1])


def test_known_two_pole_loop(tmp_path):
    z, expected = two_node()
    bench_folder(tmp_path, [(0, z), (31, z)])
    result = loop.figures(str(tmp_path))
    margin = analytic_margin(expected)
    assert 40 < margin < 70
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert result["dc_gain_db_code0"] == pytest.approx(20 * np.log10(5e-4 * 5e-5 * 30e3 / 1e-6), abs=0.05)
    assert result["x_offset_mv_code0"] == pytest.approx(6.0)


def test_double_gain_moves_the_margin(tmp_path):
    z, _ = two_node()
    z2, _ = two_node(gain_b=1e-4)
    _, _, one = loop.margins(FREQ, loop.loop_gain({"xring.xstarve.x": z[:, 0, 0], "xring.vbp": z[:, 1, 0]},
                                                   {"xring.xstarve.x": z[:, 0, 1], "xring.vbp": z[:, 1, 1]}))
    _, _, two = loop.margins(FREQ, loop.loop_gain({"xring.xstarve.x": z2[:, 0, 0], "xring.vbp": z2[:, 1, 0]},
                                                   {"xring.xstarve.x": z2[:, 0, 1], "xring.vbp": z2[:, 1, 1]}))
    assert one - two > 8


def test_positive_feedback_fails(tmp_path):
    z, _ = two_node(gain_b=-5e-5)
    bench_folder(tmp_path, [(0, z), (31, z)])
    with pytest.raises(loop.BenchError, match="negative feedback"):
        loop.figures(str(tmp_path))


@pytest.mark.parametrize("order", [(0, 31), (31, 0)])
def test_worst_code_counts(tmp_path, order):
    slow, _ = two_node(pole_x=400e6)
    fast, _ = two_node(pole_x=100e6)
    bench_folder(tmp_path, [(order[0], slow), (order[1], fast)])
    result = loop.figures(str(tmp_path))
    worse = result[f"phase_margin_deg_code{order[1]}"]
    assert worse < result[f"phase_margin_deg_code{order[0]}"] - 5
    assert result["phase_margin_deg"] == worse


def test_missing_table_fails(tmp_path):
    z, _ = two_node()
    bench_folder(tmp_path, [(0, z), (31, z)])
    os.remove(tmp_path / "loop_b_31.txt")
    with pytest.raises(loop.BenchError, match="no table"):
        loop.figures(str(tmp_path))


def test_garbled_table_fails(tmp_path):
    z, _ = two_node()
    bench_folder(tmp_path, [(0, z), (31, z)])
    path = tmp_path / "loop_x_0.txt"
    path.write_text(path.read_text().replace("e+", "x+", 1))
    with pytest.raises(loop.BenchError, match="garbled"):
        loop.figures(str(tmp_path))


def test_missing_operating_point_fails(tmp_path):
    z, _ = two_node()
    bench_folder(tmp_path, [(0, z), (31, z)])
    (tmp_path / "run.log").write_text("loop op code 0: x 906 vref 900 vbp 1081\n")
    with pytest.raises(loop.BenchError, match="no operating point for code 31"):
        loop.figures(str(tmp_path))


def test_unlocked_loop_fails(tmp_path):
    z, _ = two_node()
    bench_folder(tmp_path, [(0, z), (31, z)], offsets=(6.0, -250.0))
    with pytest.raises(loop.BenchError, match="not locked"):
        loop.figures(str(tmp_path))


def test_same_vbp_at_both_codes_fails(tmp_path):
    z, _ = two_node()
    bench_folder(tmp_path, [(0, z), (31, z)], vbp=1081)
    with pytest.raises(loop.BenchError, match="did not reach the DAC"):
        loop.figures(str(tmp_path))


def test_script_exits_non_zero_without_tables(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as caught:
        loop.main([])
    assert caught.value.code != 0
