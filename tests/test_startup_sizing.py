import json
from pathlib import Path

import pytest

from basalt import corners, spice
from basalt.sizing import loop, startup
from basalt.sizing.bias import SizingError

SIZES = Path("build/stup/sizes.json")


def test_slew_time_follows_the_tail():
    assert startup.slew_time(1.5e-12, 1.2, 40e-9) == pytest.approx(45e-6)
    assert startup.slew_time(1.5e-12, 1.2, 80e-9) == pytest.approx(22.5e-6)


@pytest.mark.parametrize("miller, level, tail", [(1.5e-12, 1.2, 0.0), (0.0, 1.2, 40e-9), (1.5e-12, 0.0, 40e-9)])
def test_slew_time_refuses_a_missing_quantity(miller, level, tail):
    with pytest.raises(SizingError):
        startup.slew_time(miller, level, tail)


def test_reference_current_between_supplies_in_both_orders():
    rows = [{"corner": "tt", "vdd": 3.6, "iref_na": 81.0}, {"corner": "tt", "vdd": 1.8, "iref_na": 77.0}]
    for listed in (rows, rows[::-1]):
        assert loop.reference_current({"supply": listed}, "tt", 1.8) == pytest.approx(77e-9)
        assert loop.reference_current({"supply": listed}, "tt", 2.7) == pytest.approx(79e-9)
    with pytest.raises(SizingError):
        loop.reference_current({"supply": rows}, "nokit", 1.8)


def test_slewing_by_hand_against_the_start_up_bench(tmp_path):
    # tt at 1.8 V after a 1 ns ramp, counted from the bias cell's ready.
    if not SIZES.exists():
        pytest.fail(f"{SIZES} is missing; run make size first")
    sizes = json.loads(SIZES.read_text())
    corner = dict(corners.load()["tt"], name="tt")
    found = spice.run(startup.deck(sizes, corner, 1.8), tmp_path, "startup_tt", ["t_settle_us", "ready_us"])
    miller = sizes["block_report"]["loop"]["miller_f"]
    tail = startup.tail_current(sizes, loop.reference_current(sizes["bias_report"], "tt", 1.8))
    hand = startup.slew_time(miller, sizes["block"]["vout_min"], tail) * 1e6
    assert 0.6 < hand / (found["t_settle_us"] - found["ready_us"]) < 1.6
