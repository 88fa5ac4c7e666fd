import numpy as np
import pytest

from conftest import CASES, ROOT, write_raw
from quetia import wake_plot

CONFIGURATION = ROOT / "signoff" / "quetia.toml"
VALUES = "row,where,value,unit,netlist\nwake_up,tt,179.2,ns,schematic\ngain_ready,tt,27.64,dB,schematic\n"


def outputs(time, differential):
    return {"time": time, "v(outi_p)": 0.5 + differential / 2, "v(outi_n)": 0.5 - differential / 2,
            "v(outq_p)": 0.5 + differential / 4, "v(outq_n)": 0.5 - differential / 4, "ivdd": np.full_like(time, 5e-3)}


@pytest.fixture
def spec(tmp_path):
    time = np.linspace(0, 1.6e-6, 2001)
    for bench, differential in (("rx_wake", 1e-3 * np.exp(-time / 100e-9)),
                                ("rx_ready", 20e-3 * np.sin(2 * np.pi * 4e6 * time))):
        folder = tmp_path / bench / "tt"
        folder.mkdir(parents=True)
        write_raw(folder / f"{bench}.raw", outputs(time, differential))
    (tmp_path / "rx_wake" / "tt" / "cells.spice").write_text(
        (CASES / "datasheet" / "runs" / "quetia" / "spec" / "rx" / "tt" / "cells.spice").read_text())
    (tmp_path / "values.csv").write_text(VALUES)
    return tmp_path


def test_enable_rise_from_the_post_commands():
    assert wake_plot.enable_rise(CONFIGURATION, "rx_wake") == pytest.approx(650e-9)
    assert wake_plot.enable_rise(CONFIGURATION, "rx_ready") == pytest.approx(10e-9)


def test_post_without_enable_rise_fails(tmp_path):
    path = tmp_path / "quetia.toml"
    path.write_text('[[bench]]\nname = "rx_wake"\ndeck = "bench/rx_wake.sp"\npost = "python -m quetia.post rx_wake"\n')
    with pytest.raises(wake_plot.PlotError, match="--en-rise"):
        wake_plot.enable_rise(path, "rx_wake")


def test_plot_is_written(spec, tmp_path):
    output = tmp_path / "wake_up.png"
    wake_plot.plot(spec, CONFIGURATION, output)
    assert output.read_bytes().startswith(b"\x89PNG")


def test_missing_raw_file_fails(spec, tmp_path):
    (spec / "rx_ready" / "tt" / "rx_ready.raw").unlink()
    with pytest.raises(wake_plot.PlotError, match="no such raw file"):
        wake_plot.plot(spec, CONFIGURATION, tmp_path / "wake_up.png")


def test_missing_figure_fails(spec, tmp_path):
    (spec / "values.csv").write_text(VALUES.replace("wake_up,tt", "wake_up,ss_hot"))
    with pytest.raises(wake_plot.PlotError, match="wake_up value at tt"):
        wake_plot.plot(spec, CONFIGURATION, tmp_path / "wake_up.png")
