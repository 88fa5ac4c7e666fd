import numpy as np
import pytest

from conftest import run_ngspice, write_raw
from quetia import rawfile


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    return run_ngspice("rc.sp", tmp_path_factory.mktemp("rc"))


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_plots(rc, name):
    plots = rawfile.read(rc / name)
    assert [plot.name for plot in plots] == [
        "Operating Point", "DC transfer characteristic", "Transient Analysis", "AC Analysis",
    ]
    operating, sweep, transient, ac = plots

    assert operating["v(middle)"][0] == pytest.approx(0.1875, rel=1e-9)
    assert operating["i(vbias)"][0] == pytest.approx(-62.5e-6, rel=1e-9)

    assert sweep.scale == pytest.approx([0, 0.25, 0.5, 0.75, 1.0])
    assert sweep["middle"] == pytest.approx(0.75 * sweep.scale, abs=1e-12)

    time = transient.scale
    assert transient.variables[0] == "time"
    assert np.all(np.diff(time) > 0) and time[-1] == pytest.approx(5e-9)
    late = time > 1.1e-9
    assert transient["v(out)"][late] == pytest.approx(1 - np.exp(-(time[late] - 1e-9) / 1e-9), abs=2e-3)
    assert transient["v(out)"][time < 0.99e-9] == pytest.approx(0, abs=1e-9)
    assert transient["ivstep"][-1] == pytest.approx(np.exp(-4) * 1e-3, rel=5e-3)

    assert ac.is_complex and not transient.is_complex
    frequency = ac.scale.real
    assert frequency[0] == pytest.approx(1e7) and frequency[-1] == pytest.approx(1e10)
    assert ac["v(out)"] == pytest.approx(1 / (1 + 2j * np.pi * frequency * 1e-9), rel=1e-9)


def test_binary_and_ascii_agree(rc):
    for binary, ascii in zip(rawfile.read(rc / "rc_binary.raw"), rawfile.read(rc / "rc_ascii.raw")):
        assert binary.variables == ascii.variables
        for name in binary.variables:
            assert ascii[name] == pytest.approx(binary[name], rel=1e-12, abs=1e-25)


def test_read_plot_and_missing_vector(rc):
    transient = rawfile.read_plot(rc / "rc_binary.raw", "transient")
    assert transient.name == "Transient Analysis"
    with pytest.raises(KeyError, match="v\\(nowhere\\)"):
        transient["v(nowhere)"]
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_plot(rc / "rc_binary.raw", "noise")


@pytest.mark.parametrize("name, keep", [("rc_binary.raw", 100), ("rc_ascii.raw", 100), ("rc_binary.raw", 1), ("rc_ascii.raw", 5000)])
def test_truncated_copy_raises(rc, tmp_path, name, keep):
    content = (rc / name).read_bytes()
    if keep > 1:
        cut = content[:-keep]
    else:
        cut = content[:content.index(b"Binary:\n") + 8 + 8 * 5]
    (tmp_path / name).write_bytes(cut)
    with pytest.raises(rawfile.RawFileError, match="truncated|garbled"):
        rawfile.read(tmp_path / name)


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
@pytest.mark.parametrize(
    "old, new, message",
    [
        (b"No. Variables: 4", b"No. Varibles: 4", "garbled"),
        (b"Flags: real\nNo. Variables: 4", b"Flags: quaternion\nNo. Variables: 4", "unknown plot type"),
        (b"No. Points: 1\n", b"No. Points: x\n", "whole number"),
        (b"\t1\tv(out)\tvoltage\n\t2", b"\t7\tv(out)\tvoltage\n\t2", "garbled"),
        (b"No. Points: 5\n", b"No. Points: 4\n", "beyond|garbled"),
        (b"No. Points: 5\n", b"No. Points: 6\n", "beyond|garbled|truncated"),
    ],
)
def test_damaged_header_raises(rc, tmp_path, name, old, new, message):
    content = (rc / name).read_bytes()
    assert old in content
    (tmp_path / name).write_bytes(content.replace(old, new, 1))
    with pytest.raises(rawfile.RawFileError, match=message):
        rawfile.read(tmp_path / name)


def test_point_count_of_last_plot(tmp_path):
    path = write_raw(tmp_path / "short.raw", {"time": np.arange(4.0), "v(a)": np.ones(4)})
    content = path.read_bytes()
    path.write_bytes(content.replace(b"No. Points: 4", b"No. Points: 5"))
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)
    path.write_bytes(content.replace(b"No. Points: 4", b"No. Points: 3"))
    with pytest.raises(rawfile.RawFileError, match="beyond"):
        rawfile.read(path)


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="no such raw file"):
        rawfile.read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(rawfile.RawFileError, match="empty"):
        rawfile.read(tmp_path / "empty.raw")
    (tmp_path / "text.raw").write_bytes(b"this is not a raw file\n")
    with pytest.raises(rawfile.RawFileError, match="garbled"):
        rawfile.read(tmp_path / "text.raw")
