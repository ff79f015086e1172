# ==============================================================================
# test_measure_raw.py  ngspice raw reader against real and broken files
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.raw import RawError, read_raw, write_raw  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# Files written by ngspice from cases/resistors.sp
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """Folder holding the binary and ascii raw files that ngspice writes."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the reader cannot be checked against it")
    folder = tmp_path_factory.mktemp("ngspice")
    shutil.copy(CASES / "resistors.sp", folder)
    result = subprocess.run(["ngspice", "-b", "resistors.sp"], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "resistors_ascii.raw").exists():
        pytest.fail(f"ngspice failed on resistors.sp:\n{result.stdout}{result.stderr}")
    return folder


@pytest.mark.parametrize("name", ["resistors.raw", "resistors_ascii.raw"])
def test_ngspice_divider(written, name):
    t, vectors = read_raw(written / name)
    assert t[0] == 0 and t[-1] == pytest.approx(20e-9)
    assert np.all(np.diff(t) >= 0)
    assert vectors["v(in)"].max() == pytest.approx(1.0)

    # R2 parallel with R3 + R4 is 12/7 kOhm against R1 of 1 kOhm
    assert np.allclose(vectors["v(mid)"], vectors["v(in)"] * 12 / 19, atol=1e-9)
    assert np.allclose(vectors["v(out)"], vectors["v(mid)"] / 2, atol=1e-9)
    assert np.allclose(vectors["i(vin)"], -vectors["v(in)"] * 7 / 19e3, atol=1e-12)
    assert vectors["mid"] is vectors["v(mid)"]


def test_binary_and_ascii_agree(written):
    t_binary, binary = read_raw(written / "resistors.raw")
    t_ascii, ascii_ = read_raw(written / "resistors_ascii.raw")
    assert np.allclose(t_binary, t_ascii, rtol=1e-12, atol=0)
    assert np.allclose(binary["v(out)"], ascii_["v(out)"], rtol=1e-12, atol=1e-15)


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    t = np.linspace(0, 1e-6, 11)
    path = tmp_path / "trip.raw"
    write_raw(path, t, {"v(xdut.x1.mid)": np.sin(t * 1e6), "i(vdd)": t}, binary=binary)
    time, vectors = read_raw(path)
    assert np.array_equal(time, t)
    assert np.allclose(vectors["xdut.x1.mid"], np.sin(t * 1e6), rtol=1e-14)
    assert "vdd" not in vectors


# ------------------------------------------------------------------------------
# Broken files
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(OSError):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(tmp_path / "empty.raw")


def test_garbled_header(tmp_path):
    (tmp_path / "garbled.raw").write_text("this is no raw file\nat all\n")
    with pytest.raises(RawError, match="does not parse"):
        read_raw(tmp_path / "garbled.raw")


@pytest.mark.parametrize("name", ["resistors.raw", "resistors_ascii.raw"])
def test_truncated(tmp_path, written, name):
    data = (written / name).read_bytes()
    (tmp_path / name).write_bytes(data[:-100])
    with pytest.raises(RawError, match="truncated"):
        read_raw(tmp_path / name)


def test_no_points(tmp_path):
    path = tmp_path / "none.raw"
    write_raw(path, [], {"v(a)": []})
    with pytest.raises(RawError, match="no points"):
        read_raw(path)


def test_complex_rejected(tmp_path):
    header = ("Title: ac\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\n"
              "No. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tv(out)\tvoltage\n"
              "Binary:\n")
    (tmp_path / "ac.raw").write_bytes(header.encode() + bytes(32))
    with pytest.raises(RawError, match="complex"):
        read_raw(tmp_path / "ac.raw")
