import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import startup  # noqa: E402

VDD = 1.62
VREF = VDD / 2
FINAL = 0.42
STEP = 0.5e-9


def table(tau_ramp=5e-9, tau_wake=8e-9, wake_delay=30e-9, sleep_vbp=VDD, settles=True, pu_pulse=True, final=FINAL):
    """A start-up run as startup.sp writes it: VBP and X settle exponentially after each event."""
    time = np.arange(0, startup.END + STEP / 2, STEP)
    vdd = VDD * np.clip((time - 10e-9) / 100e-9, 0, 1)
    pu = vdd.copy()
    if pu_pulse:
        pu[(time > startup.SLEEP[0]) & (time < startup.SLEEP[1])] = 0
    vbp = np.full_like(time, sleep_vbp)
    x = np.full_like(time, VREF)
    awake = (time >= startup.RAMP_END) & (time < startup.SLEEP[0])
    vbp[awake] = final * (1 + 0.5 * np.exp(-(time[awake] - startup.RAMP_END) / tau_ramp))
    x[awake] = VREF - 0.3 * np.exp(-(time[awake] - startup.RAMP_END) / tau_ramp)
    wake = time >= startup.SLEEP[1]
    late = time - startup.SLEEP[1] - wake_delay
    vbp[wake] = np.where(late[wake] < 0, sleep_vbp, final * (1 + 2 * np.exp(-np.clip(late[wake], 0, None) / tau_wake)))
    x[wake] = np.where(late[wake] < 0, 0.1, VREF - 0.5 * np.exp(-np.clip(late[wake], 0, None) / tau_wake))
    if not settles:
        x[time > startup.END - 150e-9] = VREF - 0.05
    return {"time": time, "vdd": vdd, "pu": pu, "xring.vbp": vbp, "xring.xstarve.x": x,
            "xring.xstarve.vref": np.full_like(time, VREF)}


def write(path, columns):
    names = ["time"] + [f"v({name})" for name in startup.NODES]
    data = np.column_stack([columns["time"]] + [columns[name] for name in startup.NODES])
    np.savetxt(path, data, fmt="%.10e", header=" ".join(names), comments="")


def expected(tau, delay, start):
    """Later of the VBP (1%) and X (20 mV) crossings of the waveforms above."""
    return delay + tau * max(math.log(start / startup.VBP_WINDOW), math.log((0.5 if delay else 0.3) / startup.X_WINDOW))


def test_known_settling():
    ramp, wake, sleep_mv, final = startup.figures_of(table())
    assert ramp == pytest.approx(expected(5e-9, 0, 0.5), abs=2 * STEP)
    assert wake == pytest.approx(expected(8e-9, 30e-9, 2.0), abs=2 * STEP)
    assert sleep_mv == pytest.approx(0, abs=1e-6)
    assert final == pytest.approx(FINAL, rel=1e-6)


def test_slower_loop_reads_longer():
    _, base, _, _ = startup.figures_of(table())
    _, slow, _, _ = startup.figures_of(table(tau_wake=16e-9))
    assert slow - base == pytest.approx(expected(8e-9, 0, 2.0), abs=2 * STEP)


@pytest.mark.parametrize("slow_code", [0, 31])
def test_worst_code_counts(tmp_path, slow_code):
    for code in startup.CODES:
        write(tmp_path / f"startup_{code}.txt", table(tau_wake=12e-9 if code == slow_code else 6e-9,
                                                      final=FINAL if code else FINAL + 0.3))
    result = startup.figures(str(tmp_path))
    other = 31 - slow_code
    assert result[f"wake_settle_ns_code{slow_code}"] > result[f"wake_settle_ns_code{other}"] + 10
    assert result["startup_ns"] == pytest.approx(result[f"wake_settle_ns_code{slow_code}"])


def test_unsettled_loop_fails():
    with pytest.raises(startup.BenchError, match="did not settle"):
        startup.figures_of(table(settles=False))


def test_vbp_off_vdd_in_sleep_fails():
    with pytest.raises(startup.BenchError, match="under VDD"):
        startup.figures_of(table(sleep_vbp=VDD - 0.05))


def test_missing_pu_pulse_fails():
    with pytest.raises(startup.BenchError, match="PU falls"):
        startup.figures_of(table(pu_pulse=False))


def test_same_vbp_at_both_codes_fails(tmp_path):
    for code in startup.CODES:
        write(tmp_path / f"startup_{code}.txt", table())
    with pytest.raises(startup.BenchError, match="did not reach the DAC"):
        startup.figures(str(tmp_path))


def test_missing_table_fails(tmp_path):
    write(tmp_path / "startup_0.txt", table())
    with pytest.raises(startup.BenchError, match="no table"):
        startup.figures(str(tmp_path))


def test_garbled_table_fails(tmp_path):
    write(tmp_path / "startup_0.txt", table())
    write(tmp_path / "startup_31.txt", table())
    path = tmp_path / "startup_31.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "q-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(startup.BenchError, match="garbled"):
        startup.figures(str(tmp_path))


def test_short_run_fails(tmp_path):
    columns = table()
    keep = columns["time"] < 3e-6
    write(tmp_path / "startup_0.txt", {name: value[keep] for name, value in columns.items()})
    with pytest.raises(startup.BenchError, match="ends at"):
        startup.read_table(str(tmp_path / "startup_0.txt"))
