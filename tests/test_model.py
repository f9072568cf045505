import math
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "model_known.params"


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    binary = tmp_path_factory.mktemp("model") / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "kunslicer_model.sv"),
                    str(CASES / "model_probe_tb.sv")], check=True)
    return binary


def run(binary, parameters):
    result = subprocess.run(["vvp", "-n", str(binary), f"+kunslicer_params={parameters}"],
                            capture_output=True, text=True)
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name] = float(value)
    return result.returncode, found


@pytest.fixture(scope="module")
def known(probe):
    status, found = run(probe, KNOWN)
    assert status == 0
    return found


# model_known.params: offset 0.5, weights 0.25 to 8 by powers of 2, half unit 0.125 (mV)

def test_trip_point_of_the_end_codes(known):
    assert known["trip_0_low"] == pytest.approx(0.5 - 15.75 + 0.125)
    assert known["trip_63_high"] == pytest.approx(0.5 + 15.75 - 0.125)


def test_each_bit_takes_its_own_weight(known):
    assert known["trip_32_low"] == pytest.approx(0.5 + 8 - 7.75 + 0.125)
    assert known["trip_5_low"] == pytest.approx(0.5 + 0.25 + 1 - 0.5 - 2 - 4 - 8 + 0.125)


def test_q_follows_the_sign_of_the_overdrive(known):
    assert known["q_above"] == 1
    assert known["q_below"] == 0


def test_delay_law(known):
    # t0 100 ps, tau 40 ps, V1 50 mV
    assert known["delay_5mv_ps"] == pytest.approx(100 + 40 * math.log(10), abs=1e-3)
    assert known["delay_70mv_ps"] == pytest.approx(100, abs=1e-3)


def test_a_late_decision_is_lost(known):
    assert known["q_lost"] == 0
    assert known["q_taken"] == 1


def test_noise_sigma(known):
    # one sigma above the trip point: 84.1% ones; a sigma off by 2 either way gives 69% or 98%
    assert known["share_one_sigma"] == pytest.approx(0.8413, abs=0.03)


def broken_copy(tmp_path, edit):
    lines = KNOWN.read_text().splitlines()
    path = tmp_path / "broken.params"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_missing_file_fails(probe, tmp_path):
    status, found = run(probe, tmp_path / "none.params")
    assert status != 0


def test_missing_parameter_fails(probe, tmp_path):
    path = broken_copy(tmp_path, lambda lines: [line for line in lines if not line.startswith("tau_ps")])
    assert run(probe, path)[0] != 0


def test_repeated_parameter_fails(probe, tmp_path):
    path = broken_copy(tmp_path, lambda lines: [line.replace("tau_ps", "t0_ps") for line in lines])
    assert run(probe, path)[0] != 0


def test_garbled_line_fails(probe, tmp_path):
    path = broken_copy(tmp_path, lambda lines: [line.replace("40", "forty") for line in lines])
    assert run(probe, path)[0] != 0


def test_unknown_parameter_fails(probe, tmp_path):
    path = broken_copy(tmp_path, lambda lines: lines + ["gain 3"])
    assert run(probe, path)[0] != 0
