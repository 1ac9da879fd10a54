"""Rules that every block netlist in analog/ keeps."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ANALOG = Path(__file__).resolve().parent.parent / "analog"
LEAVES = ["tia", "dc_restore", "couple", "ctle", "path_dac", "gain", "summer", "iir_tap",
          "slicer", "clock_buffer", "divider", "demux", "bias"]
SUPPLIES = {"vdd", "vss", "0"}


def cards(path):
    """Netlist cards with continuation lines joined and comments dropped."""
    joined = []
    for line in Path(path).read_text().splitlines():
        text = line.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and joined:
            joined[-1] += " " + text.lstrip()[1:]
        else:
            joined.append(text.strip())
    return joined


def subcircuits(path):
    found, current = {}, None
    for card in cards(path):
        words = card.split()
        if words[0].lower() == ".subckt":
            ports = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
            current = found.setdefault(words[1].lower(), {"ports": ports, "devices": []})
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current is not None:
            current["devices"].append(words)
    return found


def behavioural(card_words):
    """The element letter says what a card is; only N, R, C, L, X and D are circuit parts."""
    return card_words[0][0].lower() not in "nrcxld"


def nets(device):
    letter = device[0][0].lower()
    if letter == "n":
        return device[1:5]
    if letter in "rcl":
        return device[1:3]
    if letter == "x":
        return [w for w in device[1:-1] if "=" not in w]
    return []


@pytest.mark.parametrize("leaf", LEAVES)
def test_leaf_has_its_subcircuit(leaf):
    path = ANALOG / f"{leaf}.sp"
    assert path.is_file(), f"{path} is missing"
    assert leaf in subcircuits(path)


@pytest.mark.parametrize("leaf", LEAVES)
def test_leaf_has_no_behavioural_element(leaf):
    for name, body in subcircuits(ANALOG / f"{leaf}.sp").items():
        bad = [" ".join(device[:3]) for device in body["devices"] if behavioural(device) or device[0].startswith(".model")]
        assert not bad, f"{name} holds behavioural or ideal elements: {bad}"


@pytest.mark.parametrize("leaf", LEAVES)
def test_passives_follow_the_corner(leaf):
    for name, body in subcircuits(ANALOG / f"{leaf}.sp").items():
        for device in body["devices"]:
            value = " ".join(device[3:])
            if device[0][0].lower() == "r":
                assert "rscale" in value, f"{name}: {device[0]} does not take rscale"
            if device[0][0].lower() == "c":
                assert "cscale" in value, f"{name}: {device[0]} does not take cscale"


@pytest.mark.parametrize("leaf", LEAVES)
def test_every_net_carries_its_wire_load(leaf):
    for name, body in subcircuits(ANALOG / f"{leaf}.sp").items():
        inputs = set(body["ports"])
        loaded = {device[1] for device in body["devices"] if device[0][0].lower() == "c" and "wire_all" in " ".join(device[3:])}
        driven = {net for device in body["devices"] for net in nets(device)} - SUPPLIES
        wire = "wire_summer" if name in ("summer", "iir_tap") else "wire_all"
        for device in body["devices"]:
            if device[0][0].lower() == "c" and "wire_all" in " ".join(device[3:]):
                assert wire in " ".join(device[3:]), f"{name}: {device[0]} lacks {wire}"
        # inputs are loaded by the block that drives them
        missing = sorted(net for net in driven if net not in loaded and net.lower() not in inputs_of(name, inputs))
        assert not missing, f"{name}: nets without a wire load: {missing}"


def inputs_of(name, ports):
    """Ports that another block drives: every port but the block's outputs."""
    outputs = OUTPUTS.get(name, set())
    return {port.lower() for port in ports if port.lower() not in outputs}


OUTPUTS = {
    "tia": {"out"}, "dc_restore": {"rep_filt"}, "couple": {"outp", "outn"}, "ctle": {"outp", "outn"},
    "path_dac": set(), "gain": {"outp", "outn"}, "summer": {"outp", "outn"}, "iir_tap": set(),
    "slicer": {"q", "qb"}, "clock_buffer": {"cke", "cko", "ckd", "ckdb"},
    "divider": {"ph0", "ph1", "ph2", "ph3", "clk2"}, "demux": {"q0", "q1", "q2", "q3"},
    "bias": {"nbias", "pbias", "vcm"},
}


def test_lane_instantiates_leaves_only():
    top = subcircuits(ANALOG / "lane.sp")
    assert list(top) == ["lane"]
    devices = top["lane"]["devices"]
    assert devices, "the lane is empty"
    assert all(device[0][0].lower() == "x" for device in devices), "the lane holds more than instances"
    used = {[word for word in device if "=" not in word][-1].lower() for device in devices}
    assert used <= set(LEAVES), f"the lane instantiates {sorted(used - set(LEAVES))}"
    assert set(LEAVES) - {"tia"} <= used


def test_lane_does_not_include_leaves():
    text = (ANALOG / "lane.sp").read_text().lower()
    assert not re.search(r"^\s*\.(include|lib)\b", text, re.M)


def test_generated_tap_netlist_is_current(tmp_path):
    """analog/iir_tap.sp is written by analog/iir_tap.py, and must equal its output."""
    shutil.copy(ANALOG / "iir_tap.py", tmp_path / "iir_tap.py")
    subprocess.run([sys.executable, str(tmp_path / "iir_tap.py")], check=True)
    assert (tmp_path / "iir_tap.sp").read_text() == (ANALOG / "iir_tap.sp").read_text()
