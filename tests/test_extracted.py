from pathlib import Path

import pytest

from kolpak import extracted

CASES = Path(__file__).resolve().parent / "cases" / "extracted"


def test_small_netlist_by_hand():
    found = extracted.coupling(CASES / "small.spice")
    # VDDI: 1 fF to GND and 2.5 fF to the untied substrate; GNDI: 10 fF to a piece of GND and 0.5 fF to VSUBS;
    # OUT: 3 fF to VDDH over a continuation line and 0.25 pF to VDDH written in lower case
    assert set(found) == {"VDDI", "GNDI", "OUT"}
    assert found["VDDI"] == pytest.approx(3.5e-15)
    assert found["GNDI"] == pytest.approx(10.5e-15)
    assert found["OUT"] == pytest.approx(253e-15)


def test_pieces_are_summed_into_their_net():
    found = extracted.capacitors(CASES / "small.spice")
    assert ("VDDI", "GND", pytest.approx(1e-15)) in found
    assert ("GNDI", "GND", pytest.approx(1e-14)) in found
    assert extracted.net("GNDI__label1xt4") == "GNDI"
    assert extracted.net("GND") == "GND"


def test_capacitors_within_either_group_are_left_out(tmp_path):
    path = tmp_path / "groups.spice"
    path.write_text(".subckt groups VDDI GNDI\nC0 VDDI GNDI__x 5f\nC1 GND VDDH 7f\nC2 gnd__x untied_substrate 1f\n"
                    "C3 GNDI VDDH 2f\n.ends groups\n")
    assert extracted.coupling(path) == {"GNDI": pytest.approx(2e-15)}


@pytest.mark.parametrize("text, farads", [
    ("1.5f", 1.5e-15), ("1.5fF", 1.5e-15), ("1.5FF", 1.5e-15), ("2pF", 2e-12), ("3e-15", 3e-15), ("4a", 4e-18),
    ("0.5p", 0.5e-12), ("1", 1.0), ("1meg", 1e6), ("2m", 2e-3), ("5n", 5e-9), ("6u", 6e-6),
])
def test_values_with_spice_scale_factors(text, farads):
    assert extracted._value(text, "here") == pytest.approx(farads)


@pytest.mark.parametrize("text", ["f", "2..5f", "abc", "nan", "inf", "-inf", "1e400"])
def test_garbled_values_are_refused(text):
    with pytest.raises(extracted.ExtractedError, match="here"):
        extracted._value(text, "here")


def test_missing_netlist_is_named(tmp_path):
    with pytest.raises(extracted.ExtractedError, match="missing"):
        extracted.coupling(tmp_path / "stim_sink.spice")


@pytest.mark.parametrize("case, words", [
    ("no_subckt.spice", "no .subckt"),
    ("no_value.spice", "no value"),
    ("bad_value.spice", "'2..5f' is not a number"),
    ("nan_value.spice", "'nan' is not a number"),
    ("two_cells.spice", "2 .subckt"),
    ("unclosed.spice", "no .ends"),
])
def test_garbled_netlists_fail_with_what_is_wrong(case, words):
    with pytest.raises(extracted.ExtractedError, match=words.replace(".", r"\.").replace("(", r"\(")) as failure:
        extracted.coupling(CASES / case)
    assert case in str(failure.value)


def test_capacitor_outside_the_subckt_is_refused(tmp_path):
    path = tmp_path / "outside.spice"
    path.write_text(".subckt cut VDDI GNDI\nC0 VDDI GND 1f\n.ends cut\nC1 GNDI GND 2f\n")
    with pytest.raises(extracted.ExtractedError, match="outside"):
        extracted.coupling(path)


def test_empty_file_is_not_a_netlist(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("")
    with pytest.raises(extracted.ExtractedError, match="no .subckt"):
        extracted.coupling(path)
