import numpy as np
import pytest

from quetia import tables


def synthetic(folder):
    """gm/ID = 25 - 12 V_GS and I_D/W = 10 V_GS / L uA/um, with a hump at L = 2 um."""
    gate = np.round(np.arange(0, 1.81, 0.05), 3)
    rows = []
    for length in (0.5, 1, 2):
        efficiency = 25 - 12 * gate
        if length == 2:
            efficiency = efficiency + np.where(np.abs(gate - 0.8) < 0.101, 3 - 30 * np.abs(gate - 0.8), 0)
        for vgs, gm_id in zip(gate, efficiency):
            rows.append((length, vgs, 10 * vgs / length, gm_id, 50 * length, 30 / length**2))
    tables.write("nfet_test", np.array(rows), folder)
    return tables.load("nfet_test", folder)


def test_width_at_gm_id(tmp_path):
    table = synthetic(tmp_path)
    assert table.lengths == [0.5, 1, 2]
    # gm/ID 10 at V_GS 1.25 V, where I_D/W is 25 uA/um at L 0.5 um and 12.5 uA/um at 1 um
    assert tables.lookup(table, 0.5, 10, "vgs_v") == pytest.approx(1.25)
    assert tables.width(table, 0.5, 10, 25e-6) == pytest.approx(1.0)
    assert tables.width(table, 1, 10, 25e-6) == pytest.approx(2.0)
    assert tables.lookup(table, 1, 16, "id_w_ua_um") == pytest.approx(7.5)
    assert tables.lookup(table, 1, 16, "gm_gds") == pytest.approx(50)


def test_hump_takes_the_highest_gate_voltage(tmp_path):
    table = synthetic(tmp_path)
    # gm/ID 17 is crossed near 0.67 V, 0.73 V and, past the top of the hump, at 0.8333 V
    assert tables.lookup(table, 2, 17, "vgs_v") == pytest.approx(0.8 + 0.05 * 1.4 / 2.1, abs=1e-9)


def test_out_of_range_and_missing_length(tmp_path):
    table = synthetic(tmp_path)
    with pytest.raises(tables.TableError, match="outside"):
        tables.lookup(table, 1, 30, "vgs_v")
    with pytest.raises(tables.TableError, match="outside"):
        tables.lookup(table, 1, 2, "vgs_v")
    with pytest.raises(tables.TableError, match="no table at L"):
        tables.lookup(table, 0.15, 10, "vgs_v")
    with pytest.raises(tables.TableError, match="no table"):
        tables.load("pfet_absent", tmp_path)


def test_pfet_deck_is_mirrored(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = tables.deck("pfet_01v8_lvt", 0.35)
    assert "vdrain drain 0 -0.9" in deck
    assert "dc vgate 0 -1.8 -0.01" in deck
    assert "w=10.0 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58" in deck
    assert ".lib /kit/sky130A/libs.tech/combined/sky130.lib.spice tt" in deck
