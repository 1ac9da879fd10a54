import pytest

from ebetail.convergence import HALF_WIDTHS, ConvergenceError, convergence

BANDS = {"path": 0, "thr": 2, "tap": 2}
START = [0, 0, 0]


def row(time, path=0, thr=0, tap=0):
    return [time, path, thr, tap]


# path settles at 400, thr at 3000, tap at 5000; ready at 6000, log ends at 16000
KNOWN = [row(0), row(400, path=7), row(1000, path=7, thr=10), row(2000, path=7, thr=20),
         row(3000, path=7, thr=30), row(4000, path=7, thr=30, tap=40),
         row(5000, path=7, thr=30, tap=60), row(9000, path=7, thr=31, tap=60)]


def test_known_log_gives_the_last_entry_into_a_band():
    found = convergence(KNOWN, 16000, BANDS, since=6000)
    assert found.time == 5000
    assert found.last == "tap"
    assert found.entered == {"path": 400, "thr": 3000, "tap": 5000}
    assert found.centres == {"path": 7, "thr": 31, "tap": 60}


def test_thr_or_tap_settling_last_sets_the_time_in_both_orders():
    thr_last = [row(0), row(1000, tap=60), row(2000, thr=12, tap=60), row(7000, thr=30, tap=60)]
    found = convergence(thr_last, 20000, BANDS, since=8000)
    assert (found.time, found.last) == (7000, "thr")

    tap_last = [row(0), row(1000, thr=30), row(2000, thr=30, tap=12), row(7000, thr=30, tap=60)]
    found = convergence(tap_last, 20000, BANDS, since=8000)
    assert (found.time, found.last) == (7000, "tap")


def test_dither_inside_the_band_leaves_the_time_alone():
    dithered = KNOWN[:-1]
    for index, step in enumerate((1, 2, -2, -1, 1, 0)):
        dithered.append(row(7000 + 1000 * index, path=7, thr=30 + step, tap=60 - step))
    assert convergence(dithered, 16000, BANDS, since=6000).time == 5000


def test_leaving_the_band_and_coming_back_moves_the_time():
    left = KNOWN + [row(10000, path=7, thr=33, tap=60), row(11000, path=7, thr=30, tap=60)]
    found = convergence(left, 16000, BANDS, since=6000)
    assert (found.time, found.last) == (11000, "thr")


def test_centre_is_the_code_held_longest_after_since():
    # tap holds 60 for 3000 and 64 for 4000 after since, so 60 lies outside the band of 64
    log = [row(0), row(1000, tap=60), row(9000, tap=64)]
    found = convergence(log, 13000, BANDS, since=6000)
    assert found.centres["tap"] == 64 and found.time == 9000


def test_code_outside_its_band_at_the_end_fails():
    log = KNOWN + [row(15000, path=7, thr=27, tap=60)]
    with pytest.raises(ConvergenceError, match="thr"):
        convergence(log, 16000, BANDS, since=6000)
    log = KNOWN + [row(15000, path=6, thr=30, tap=60)]
    with pytest.raises(ConvergenceError, match="path"):
        convergence(log, 16000, BANDS, since=6000)


@pytest.mark.parametrize("log", [
    [],
    None,
    [row(0), [1000, 7, 30]],
    [row(0), row(1000, thr=-3)],
    [row(0), [1000, 7, 30, "60"]],
    [row(0), [1000.5, 7, 30, 60]],
    [row(0), [True, 7, 30, 60]],
    [row(2000), row(1000, thr=30)],
    [row(0), row(0, thr=30)],
])
def test_empty_or_garbled_log_fails(log):
    with pytest.raises(ConvergenceError):
        convergence(log, 16000, BANDS, since=6000)


@pytest.mark.parametrize("end, since", [(16000, 16000), (16000, -1), (8000, 6000), (16000.0, 6000)])
def test_window_outside_the_log_fails(end, since):
    with pytest.raises(ConvergenceError):
        convergence(KNOWN, end, BANDS, since=since)


def test_bands_of_the_logic_codes():
    assert HALF_WIDTHS == {"path": 0, "trim_e": 0, "trim_o": 0, "trim_x": 0, "thr": 2, "tap": 2, "tau": 0, "peak": 0}
