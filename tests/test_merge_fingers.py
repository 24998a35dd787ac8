# ----------------------------------------------------------------------------
# test_merge_fingers.py    extracted fingers summed into schematic devices
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "merge_fingers.py"


def merge(tmp_path, extracted):
    output = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "merge_schematic.spice"), str(extracted), str(output)],
                          capture_output=True, text=True)
    return done, output


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith("x"):
            words = line.split()
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_fingers_summed_on_their_nets(tmp_path):
    done, output = merge(tmp_path, CASES / "merge_extracted.spice")
    assert done.returncode == 0, done.stderr
    merged = devices(output)
    assert list(merged) == ["xswitch_p", "xdummy_p"]
    nets, params = merged["xswitch_p"]
    assert nets == ["OUTP", "GP", "CS", "VSS"]
    assert (params["w"], params["ng"]) == ("2u", "2")
    # X0 has its drain on OUTP, X2 its source
    assert float(params["ad"]) == pytest.approx(0.19e-12 + 0.19e-12)
    assert float(params["as"]) == pytest.approx(0.34e-12 + 0.3e-12)
    assert float(params["pd"]) == pytest.approx(1.38e-6 + 1.38e-6)
    assert float(params["ps"]) == pytest.approx(2.68e-6 + 2.5e-6)
    # drain, source and bulk on VSS: the kit computes the areas
    assert "ad" not in merged["xdummy_p"][1]


def test_lower_case_inner_net(tmp_path):
    lower = tmp_path / "lower.spice"
    text = (CASES / "merge_extracted.spice").read_text()
    lower.write_text(text.replace(" CS ", " cs "))
    done, output = merge(tmp_path, lower)
    assert done.returncode == 0, done.stderr
    nets, params = devices(output)["xswitch_p"]
    assert nets == ["OUTP", "GP", "CS", "VSS"]
    assert float(params["as"]) == pytest.approx(0.34e-12 + 0.3e-12)


def test_kit_areas_left_to_the_kit(tmp_path):
    # as of 0.68 um2 and ps of 5.36 um are what the kit computes for w=2u, ng=2
    kit = tmp_path / "kit.spice"
    text = (CASES / "merge_extracted.spice").read_text()
    kit.write_text(text.replace("as=0.34p", "as=0.38p").replace("ad=0.3p pd=2.5u", "ad=0.3p pd=2.68u"))
    done, output = merge(tmp_path, kit)
    assert done.returncode == 0, done.stderr
    params = devices(output)["xswitch_p"][1]
    assert not {"ad", "as", "pd", "ps"} & set(params)
    assert params["pre_layout"] == "0"


def test_wiring_kept(tmp_path):
    done, output = merge(tmp_path, CASES / "merge_extracted.spice")
    text = output.read_text()
    assert "C0 GP VSS 1.5e-15" in text and "C1 OUTP CS 0.4e-15" in text


def test_missing_finger_fails(tmp_path):
    short = tmp_path / "short.spice"
    lines = (CASES / "merge_extracted.spice").read_text().splitlines()
    short.write_text("\n".join(line for line in lines if not line.startswith("X2")) + "\n")
    done, _ = merge(tmp_path, short)
    assert done.returncode != 0 and "xswitch_p" in done.stderr


def test_stray_device_fails(tmp_path):
    stray = tmp_path / "stray.spice"
    text = (CASES / "merge_extracted.spice").read_text()
    stray.write_text(text.replace("C0 GP VSS", "X3 OUTP GP VSS VSS sg13_lv_nmos w=1u l=0.13u\nC0 GP VSS"))
    done, _ = merge(tmp_path, stray)
    assert done.returncode != 0 and "no schematic device" in done.stderr
