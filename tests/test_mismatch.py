"""Mismatch draw and the uniquified netlist."""

import re

import numpy as np
import pytest

from ebetail import mismatch

CELLS = """* two cells and a parent
.subckt amp inp inn out vdd vss params: scale=1
Ninp out inp tail vss nmos_lvt l=20n
+ nfin={max(1,floor(4*scale+0.5))}
Ninn out inn tail vss nmos_lvt l=20n nfin=4
Rload vdd out {1k/scale*rscale}
.ends amp
.subckt pair inp inn out vdd vss
* two amplifiers, one scaled
xa inp inn out vdd vss amp
xb inp inn out vdd vss amp scale=0.5
.ends pair
"""


def devices(netlist):
    """{copy name: {device: delvtrand}} from a placed netlist."""
    found, current = {}, None
    for line in netlist.splitlines():
        if line.startswith(".subckt"):
            current = line.split()[1]
            found[current] = {}
        elif line.startswith("N"):
            found[current][line.split()[0]] = float(re.search(r"delvtrand=(\S+)", line)[1])
    return found


def test_same_name_gives_the_same_value_in_two_decks():
    lane = mismatch.place(CELLS, "xlane a b c vdd 0 pair")
    block = mismatch.place(CELLS, "xs a b c vdd 0 amp\nxother a b d vdd 0 amp", {"xs": "xlane.xa"})
    assert block.draws["xlane.xa.ninp"] == lane.draws["xlane.xa.ninp"]
    assert block.draws["xlane.xa.ninn"] == lane.draws["xlane.xa.ninn"]
    assert mismatch.draw("XLANE.XA.NINP") == lane.draws["xlane.xa.ninp"]


def test_every_placement_is_its_own_copy_with_its_own_draw():
    placed = mismatch.place(CELLS, "xlane a b c vdd 0 pair")
    copies = devices(placed.netlist)
    amps = [name for name in copies if name.startswith("amp__")]
    assert len(amps) == 2
    first, second = (copies[name]["Ninp"] for name in amps)
    assert first != second
    assert set(placed.draws) == {f"xlane.{x}.{n}" for x in ("xa", "xb") for n in ("ninp", "ninn")}
    assert placed.instances.split()[-1] in copies


def test_parameters_and_continuations_survive():
    placed = mismatch.place(CELLS, "xlane a b c vdd 0 pair")
    assert "params: scale=1" in placed.netlist
    assert re.search(r"^xb .* amp__xlane_xb scale=0\.5$", placed.netlist, re.M)
    line = next(line for line in placed.netlist.splitlines() if line.startswith("Ninp"))
    assert "nfin={max(1,floor(4*scale+0.5))}" in line
    assert line.endswith(f"delvtrand={placed.draws['xlane.xa.ninp']:.6e}") or line.endswith(
        f"delvtrand={placed.draws['xlane.xb.ninp']:.6e}")


def test_top_level_instance_lines_may_continue():
    placed = mismatch.place(CELLS, "xs a b\n+ c vdd 0 amp scale=2")
    assert placed.instances.strip() == "xs a b c vdd 0 amp__xs scale=2"


def test_different_names_differ_and_sigma_is_right():
    values = np.array([mismatch.draw(f"xlane.xblock{k}.n{k % 7}") for k in range(20000)])
    assert len(set(values)) == len(values)
    assert np.std(values) == pytest.approx(15e-3, rel=0.03)
    assert abs(np.mean(values)) < 0.5e-3


def test_seed_changes_the_draw():
    one = [mismatch.draw(f"xlane.n{k}", seed=1) for k in range(50)]
    two = [mismatch.draw(f"xlane.n{k}", seed=2) for k in range(50)]
    assert all(a != b for a, b in zip(one, two))
    assert np.corrcoef(one, two)[0, 1] < 0.5


def test_sigma_scales_the_draw():
    assert mismatch.draw("xlane.n1", sigma=30e-3) == pytest.approx(2 * mismatch.draw("xlane.n1"))


def test_a_device_already_carrying_delvtrand_fails():
    bad = CELLS.replace("nfin=4\nRload", "nfin=4 delvtrand=0.01\nRload")
    with pytest.raises(mismatch.MismatchError, match="already carries"):
        mismatch.place(bad, "xlane a b c vdd 0 pair")


def test_an_unknown_subcircuit_fails():
    with pytest.raises(mismatch.MismatchError, match="unknown subcircuit"):
        mismatch.place(CELLS, "xs a b c vdd 0 slicer")
    bad = CELLS.replace("vss amp scale=0.5", "vss ampx scale=0.5")
    with pytest.raises(mismatch.MismatchError, match="unknown subcircuit"):
        mismatch.place(bad, "xlane a b c vdd 0 pair")


def test_a_dangling_continuation_fails():
    with pytest.raises(mismatch.MismatchError, match="continuation"):
        mismatch.place(CELLS, "+ a b c vdd 0 pair")


def test_two_placements_of_one_instance_share_its_draw():
    placed = mismatch.place(CELLS, "xs a b c vdd 0 amp\nxt a b d vdd 0 amp", {"xs": "xlane.xa", "xt": "xlane.xa"})
    copies = devices(placed.netlist)
    assert len(copies) == 2
    first, second = copies.values()
    assert first == second


def test_two_devices_of_one_name_in_a_cell_fail():
    bad = CELLS.replace("Ninn out inn", "Ninp out inn")
    with pytest.raises(mismatch.MismatchError, match="two devices"):
        mismatch.place(bad, "xs a b c vdd 0 amp")
