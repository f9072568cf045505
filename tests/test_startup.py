import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import startup  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP = 10e-9


def exponential(time, final, tau, start=0.0):
    return [start if moment <= STEP else final + (start - final) * math.exp(-(moment - STEP) / tau)
            for moment in time]


def columns(nbias_tau=40e-9, current_tau=50e-9, stop=2e-6, points=4001):
    time = [stop * k / (points - 1) for k in range(points)]
    return {"time": time, "v(nbias)": exponential(time, 0.4, nbias_tau),
            "i(vdacground)": exponential(time, 17.8e-6, current_tau)}


def write_table(path, table):
    names = list(table)
    rows = zip(*(table[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12g}" for v in row) for row in rows) + "\n")


def test_exponential_settles_in_tau_times_ln_100():
    figures = startup.startup_figures(columns(), STEP)
    assert figures["nbias_settle_ns"] == pytest.approx(40 * math.log(100), rel=1e-3)
    assert figures["dac_settle_ns"] == pytest.approx(50 * math.log(100), rel=1e-3)
    assert figures["settle_ns"] == figures["dac_settle_ns"]
    assert figures["nbias_v"] == pytest.approx(0.4)
    assert figures["dac_full_scale_ua"] == pytest.approx(17.8)


def test_settle_is_the_slower_of_the_two():
    figures = startup.startup_figures(columns(nbias_tau=60e-9, current_tau=20e-9), STEP)
    assert figures["settle_ns"] == pytest.approx(60 * math.log(100), rel=1e-3)


def test_current_sign_does_not_matter():
    table = columns()
    table["i(vdacground)"] = [-value for value in table["i(vdacground)"]]
    figures = startup.startup_figures(table, STEP)
    assert figures["dac_settle_ns"] == pytest.approx(50 * math.log(100), rel=1e-3)
    assert figures["dac_full_scale_ua"] == pytest.approx(17.8)


def test_overshoot_counts_until_its_last_exit():
    time = [k * 1e-9 for k in range(2001)]
    wave = [0.0 if moment <= STEP else 1.0 for moment in time]
    # rings to 1.03 from 100 to 200 ns, back by 201 ns
    for k in range(100, 201):
        wave[k] = 1.03
    table = {"time": time, "v(nbias)": wave, "i(vdacground)": wave}
    # leaves 1.03 at 200 ns, crosses 1.01 two thirds of the way to 201 ns
    assert startup.startup_figures(table, STEP)["nbias_settle_ns"] == pytest.approx(190 + 2 / 3, rel=1e-6)


def test_run_cut_short_fails():
    with pytest.raises(measure.MeasureError, match="not settled"):
        startup.startup_figures(columns(current_tau=400e-9), STEP)


def test_bias_on_before_the_step_fails():
    table = columns()
    table["v(nbias)"] = [0.4] * len(table["time"])
    with pytest.raises(measure.MeasureError, match="already within"):
        startup.startup_figures(table, STEP)


def test_no_level_to_settle_to_fails():
    table = columns()
    table["i(vdacground)"] = [0.0] * len(table["time"])
    with pytest.raises(measure.MeasureError, match="no level"):
        startup.startup_figures(table, STEP)
    table["i(vdacground)"] = [float("nan")] * len(table["time"])
    with pytest.raises(measure.MeasureError, match="no level"):
        startup.startup_figures(table, STEP)


def test_step_outside_the_run_fails():
    with pytest.raises(measure.MeasureError, match="outside the run"):
        startup.startup_figures(columns(), 3e-6)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "startup.dat", columns())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main(["startup.py", "10"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["settle_ns"]) == pytest.approx(50 * math.log(100), rel=1e-3)
    assert set(printed) == {"nbias_settle_ns", "dac_settle_ns", "settle_ns", "nbias_v", "dac_full_scale_ua"}


@pytest.mark.parametrize("content, message", [
    (None, "no such file"),
    ("time v(nbias) i(vdacground)\n0 0 0\n1e-9 0.1 oops\n", "not a number"),
    ("time v(nbias)\n0 0\n1e-9 0.1\n", "no column i(vdacground)"),
    ("time v(nbias) i(vdacground)\n0 0 0\n1e-9 0.1\n", "fields"),
    ("", "no header"),
])
def test_missing_or_garbled_file_fails(tmp_path, monkeypatch, capsys, content, message):
    if content is not None:
        (tmp_path / "startup.dat").write_text(content)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main(["startup.py", "10"]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("argv", [[], ["ten"], ["10", "20"]])
def test_garbled_arguments_fail(tmp_path, monkeypatch, argv):
    write_table(tmp_path / "startup.dat", columns())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main(["startup.py"] + argv) == 1


def test_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main(["startup.py", "10"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
