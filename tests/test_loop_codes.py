import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402

PS = 1e-12
LINE = {"line_c00_f00_s": 1500 * PS, "line_c31_f00_s": (1500 + 31 * 84.5) * PS, "line_c00_f32_s": (1500 + 32 * 6.5) * PS}


def pick(target_after):
    return loop.Loop.pick_codes(SimpleNamespace(), target_after, 1e-9, LINE)


@pytest.mark.parametrize("target_after, codes", [(37 * PS, (17, 15)), (-37 * PS, (16, 17))])
def test_codes_land_on_the_target_a_whole_ring_period_away(target_after, codes):
    coarse, fine, steps, target, achieved = pick(target_after)
    assert (coarse, fine) == codes
    assert steps == 13
    assert (target - target_after) / 1e-9 == pytest.approx(3)
    assert abs(achieved - target) <= 3.25 * PS


def test_pfd_is_cleared_only_when_the_preroll_left_dn_set():
    deck = SimpleNamespace(extra=[])
    quiet = loop.PREROLL_EDGES[-1] + 8.2e-9
    preroll = {"up_held": False, "dn_held": False, "fb_before": quiet + 3e-9}
    loop.LoopDeck.clear_pfd(deck, preroll)
    assert deck.extra == []
    loop.LoopDeck.clear_pfd(deck, dict(preroll, dn_held=True))
    assert deck.extra == [pytest.approx(quiet + 3.5e-9)]
    loop.LoopDeck.clear_pfd(deck, dict(preroll, dn_held=True, fb_before=quiet - 2e-9))
    assert deck.extra == [pytest.approx(quiet)]
    with pytest.raises(RuntimeError):
        loop.LoopDeck.clear_pfd(deck, dict(preroll, up_held=True))
