import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import batch  # noqa: E402
import spice  # noqa: E402

HEADER = """* ss
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.option seed=1 method=trap reltol=1e-4 noopiter klu
.temp 105
.param vdd=1.08
.param corner_index=1
"""


def test_header_swaps_every_mos_section():
    text = spice.header(HEADER, 1.2, -40, mismatch=True, seed=7)
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch" in text
    assert ".lib /kit/models/cornerMOShv.lib mos_ss_mismatch" in text
    assert ".lib /kit/models/cornerRES.lib res_wcs\n" in text
    assert ".temp -40\n" in text and ".param vdd=1.2\n" in text
    assert "seed=7" in text and "seed=1" not in text
    assert ".param corner_index=1" in text


def test_header_nominal_and_without_klu():
    text = spice.header(HEADER, 1.08, 105, klu=False)
    assert "mos_ss_mismatch" not in text
    assert " klu" not in text and "reltol=1e-4" in text


def test_header_without_mos_section_fails():
    with pytest.raises(RuntimeError):
        spice.header(HEADER.replace("cornerMOS", "cornerXYZ"), 1.2, 27, mismatch=True)


# offset search records: (bitline split, probe differential, latch split, ISO time)

def line(trip_dv, gain=3.0, latch=0.35):
    return lambda dv: (dv, gain * (dv - trip_dv), latch * dv, 1e-9)


def test_search_finds_a_known_trip_either_sign():
    for trip_dv in (0.031, -0.047):
        probe = line(trip_dv)
        record = [probe(0.0)]
        for _ in range(2):
            record.append(probe(batch.next_split(record)))
        assert batch.trip(record) == pytest.approx(0.35 * trip_dv, abs=1e-6)


def test_search_steps_against_the_lean():
    assert batch.next_split([line(0.02)(0.0)]) == pytest.approx(batch.DV_START)
    assert batch.next_split([line(-0.02)(0.0)]) == pytest.approx(-batch.DV_START)


def test_trip_needs_a_run_near_it():
    probe = line(0.2)
    with pytest.raises(RuntimeError):
        batch.trip([probe(0.0), probe(0.02)])


def test_secant_of_equal_probes_fails():
    with pytest.raises(RuntimeError):
        batch.secant((0.0, 0.01, 0.0, 0.0), (0.02, 0.01, 0.007, 0.0), 0)
