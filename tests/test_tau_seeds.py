"""The tau seed runner's plan and summary, without the runs."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import tau_seeds  # noqa: E402


def record(group, seed, ready, tau, best, ready_us=15.12, set_name="slow_tau"):
    miss, within = tau_seeds.judge(tau, best)
    return {"set": set_name, "group": group, "seed": seed, "ready": ready,
            "ready_us": ready_us if ready else None, "miss": miss, "within": within}


def test_plan_holds_both_sets():
    runs = tau_seeds.plan()
    assert len(runs) == 280
    slow = [run for run in runs if run["set"] == "slow_tau"]
    assert len(slow) == 200
    assert {(run["changes"]["noise_mv"], run["changes"]["tau_start"]) for run in slow} == \
        {(3.0, 0), (3.0, 7), (5.0, 0), (5.0, 7)}
    weak = [run for run in runs if run["set"] == "weak_signal"]
    assert len(weak) == 80
    assert sum("tail_h2_share" in run["changes"] for run in weak) == 40
    assert len({run["name"] for run in runs}) == 280
    assert len(tau_seeds.plan(seeds=20)) == 4 * 20 + 2 * 20


def test_judge_takes_one_code_either_way():
    assert tau_seeds.judge(3, 2) == (1, True)
    assert tau_seeds.judge(0, 1) == (-1, True)
    assert tau_seeds.judge(4, 1) == (3, False)
    assert tau_seeds.judge(0, 2) == (-2, False)


def test_summary_counts_groups_and_sets():
    records = [
        record("slow_3mv_tau0", 1, True, 1, 1, 15.12),
        record("slow_3mv_tau0", 2, True, 3, 1, 16.12),
        record("slow_3mv_tau7", 1, False, 5, 1),
        record("weak_85mv_own", 1, True, 2, 2, 15.12, "weak_signal"),
    ]
    rows = {row["name"]: row for row in tau_seeds.summarize(records)}
    assert [row["name"] for row in tau_seeds.summarize(records)] == \
        ["slow_3mv_tau0", "slow_3mv_tau7", "slow_tau", "weak_85mv_own", "weak_signal"]
    assert rows["slow_3mv_tau0"] == {"name": "slow_3mv_tau0", "set": "slow_tau", "runs": 2, "ready": 2,
                                     "within": 1, "worst_miss": 2, "latest_ready_us": 16.12}

    # a run that never reached ready still counts its tau, and gives no ready time
    assert rows["slow_3mv_tau7"]["ready"] == 0
    assert rows["slow_3mv_tau7"]["worst_miss"] == 4
    assert rows["slow_3mv_tau7"]["latest_ready_us"] is None

    assert (rows["slow_tau"]["runs"], rows["slow_tau"]["ready"], rows["slow_tau"]["within"]) == (3, 2, 1)
    assert rows["slow_tau"]["worst_miss"] == 4
    assert rows["weak_signal"]["within"] == 1
