"""Tests of the offset bench's search reader (benches/offset_post.py) on step records built here."""

import importlib.util
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
POST = os.path.join(HERE, "..", "benches", "offset_post.py")
_spec = importlib.util.spec_from_file_location("offset_post", POST)
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

VDD = 1.2
START = "offset_start 1.2 1.2 -0.06"


def search(trip, gain=0.4, swing=1.19, steps=10, undecided_within=0.0):
    """The deck's records for a latch that reads 1 above the bitline split `trip` (V).

    The latch split at ISO is gain * dv; a step within undecided_within of the trip ends with only
    a tenth of the swing. The search is the deck's: both bracket ends, then halvings of +-60 mV.
    """
    def record(k, dv):
        d = swing if dv > trip else -swing
        if abs(dv - trip) < undecided_within:
            d /= 10
        return f"offset_step {k} {dv!r} {d!r} {gain * dv!r}", d

    lo, hi = -0.06, 0.06
    lines = [START, record(0, lo)[0], record(1, hi)[0]]
    for k in range(2, 2 + steps):
        mid = (lo + hi) / 2
        line, d = record(k, mid)
        lines.append(line)
        if d > 0:
            hi = mid
        else:
            lo = mid
    return "\n".join(lines) + "\n"


def run(text):
    return post.figures(*post.parse(text), VDD)


def test_known_positive_offset():
    # trip at +12.3 mV on the bitlines, 0.4 of it at the latch: 4.92 mV
    out = run(search(0.0123))
    assert out["offset_converged"] == 1
    assert out["offset_steps"] == 12
    assert out["offset_undecided"] == 0
    assert out["offset_gain"] == pytest.approx(0.4)
    assert out["offset_bl_mv"] == pytest.approx(12.3, abs=0.12)
    assert out["offset_mv"] == pytest.approx(4.92, abs=0.05)


def test_known_negative_offset_keeps_its_sign():
    out = run(search(-0.0317, gain=0.25))
    assert out["offset_converged"] == 1
    assert out["offset_bl_mv"] == pytest.approx(-31.7, abs=0.12)
    assert out["offset_mv"] == pytest.approx(-7.925, abs=0.03)


def test_latch_split_not_bitline_split():
    # a gain of 0.2 against 0.4 must halve the figure: catches a factor of 2 in the referral
    assert run(search(0.02, gain=0.2))["offset_mv"] == pytest.approx(
        run(search(0.02, gain=0.4))["offset_mv"] / 2, rel=1e-3)


def test_swapped_decision_sign_is_not_converged():
    text = search(0.01).replace("offset_step", "offset_tmp")
    swapped = []
    for line in text.splitlines():
        if line.startswith("offset_tmp"):
            name, k, dv, d, split = line.split()
            line = f"offset_step {k} {dv} {-float(d)!r} {split}"
        swapped.append(line)
    out = run("\n".join(swapped))
    assert out["offset_converged"] == 0
    assert "offset_mv" not in out and "offset_bl_mv" not in out


def test_swapped_split_sign_is_not_converged():
    out = run(search(0.01, gain=-0.4))
    assert out["offset_converged"] == 0
    assert "offset_mv" not in out


def test_inconsistent_records_are_not_converged():
    # a 1 read below a 0 read: the draw changed between runs, or a decision was wrong
    lines = search(0.01).splitlines()
    k = len(lines) - 1
    lines.append(f"offset_step {k} -0.03 1.19 -0.012")
    out = run("\n".join(lines))
    assert out["offset_converged"] == 0
    assert "offset_mv" not in out


def test_short_search_is_not_converged():
    out = run(search(0.01, steps=4))
    assert out["offset_converged"] == 0
    assert "offset_mv" not in out


def test_undecided_steps_are_counted():
    out = run(search(0.0101, undecided_within=0.002))
    assert out["offset_undecided"] >= 2
    assert out["offset_converged"] == 1


def test_bad_start_is_not_converged():
    out = run(search(0.01).replace(START, "offset_start 1.2 0.9 -0.06"))
    assert out["offset_start_ok"] == 0
    assert out["offset_converged"] == 0
    out = run(search(0.01).replace(START, "offset_start 1.2 1.2 0.0"))
    assert out["offset_start_ok"] == 0


@pytest.mark.parametrize("text", [
    "",
    search(0.01).replace(START + "\n", ""),
    search(0.01).replace("offset_step 5", "offset_step 7"),
    search(0.01).replace("offset_step 3 ", "offset_step 3 nan "),
    search(0.01).replace("offset_step 4 ", "offset_step 4 0.01 "),
    START + "\noffset_step 0 -0.06 -1.19 -0.024\noffset_step 1 0.06 1.19 0.024\n",
])
def test_garbled_log_fails(text):
    with pytest.raises(ValueError):
        run(text)


def test_missing_log_exits_with_error(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    done = subprocess.run([sys.executable, POST], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "offset_mv" not in done.stdout


def test_script_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text("ngspice chatter\n" + search(-0.005) + "vdd_v = 1.2\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    done = subprocess.run([sys.executable, POST], env=env, capture_output=True, text=True)
    assert done.returncode == 0
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(values["offset_mv"]) == pytest.approx(-2.0, abs=0.05)
    assert values["offset_converged"] == "1"
