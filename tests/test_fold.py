import pytest

from conftest import CASES
from quetia import fold


def devices(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and "fet" in line:
            sizes = dict(token.split("=") for token in tokens if "=" in token)
            found[tokens[0]] = (tokens[1:5], {key: float(value) for key, value in sizes.items()})
    return found


def test_fingers_fold_into_one_device_in_either_orientation():
    text, fingers, count = fold.fold((CASES / "fingers.spice").read_text())
    assert (fingers, count) == (8, 4)
    folded = devices(text)
    nodes, sizes = folded["X0"]
    assert nodes == ["OUT", "A", "tail", "VDD"]
    assert sizes["w"] == pytest.approx(50) and sizes["nf"] == 4 and sizes["l"] == pytest.approx(0.75)
    # OUT carries 2.5 + 2.5 + 2.5 + 2.5 of drain, tail 5 + 1.25 + 1.25 + 1.25 of source
    assert sizes["ad"] == pytest.approx(10) and sizes["as"] == pytest.approx(8.75)
    assert sizes["pd"] == pytest.approx(51.6) and sizes["ps"] == pytest.approx(45.15)


def test_other_gate_or_length_stays_apart():
    folded = devices(fold.fold((CASES / "fingers.spice").read_text())[0])
    assert folded["X4"][1]["nf"] == 1 and folded["X4"][0][1] == "B"
    assert folded["X5"][1]["nf"] == 1 and folded["X5"][1]["l"] == pytest.approx(1.5)


def test_shorted_dummy_splits_its_diffusion_and_reads_suffixes():
    nodes, sizes = devices(fold.fold((CASES / "fingers.spice").read_text())[0])["X6"]
    assert nodes == ["VSS"] * 4 and sizes["nf"] == 2
    assert sizes["ad"] == pytest.approx((1000 + 3 + 1 + 3) / 2)


def test_resistors_and_capacitors_pass_through():
    text = fold.fold((CASES / "fingers.spice").read_text())[0]
    assert "X8 OUT tail VSS sky130_fd_pr__res_high_po_2p85 l=6" in text
    assert "Cw0 OUT tail 2.4e-14" in text


@pytest.mark.parametrize("line, message", [
    ("X9 OUT A tail VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=1 l=0.5 m=2", "unexpected"),
    ("X9 OUT A tail VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=1", "without l"),
    ("X9 OUT A tail VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=one l=0.5", "not a number"),
    ("L9 OUT A 1n", "not a device"),
])
def test_garbled_lines_fail(line, message):
    text = (CASES / "fingers.spice").read_text().replace("Cw0 OUT tail 2.4e-14", line)
    with pytest.raises(fold.FoldError, match=message):
        fold.fold(text)


def test_truncated_netlist_fails():
    text = (CASES / "fingers.spice").read_text().replace(".ends pair\n", "")
    with pytest.raises(fold.FoldError, match="no .ends"):
        fold.fold(text)


def test_missing_file_fails(tmp_path):
    assert fold.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) != 0
    assert not (tmp_path / "out.spice").exists()
