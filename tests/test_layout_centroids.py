# ==============================================================================
# test_layout_centroids.py : centroids of the drawn load row
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import mixer_core  # noqa: E402


def test_drawn_row_shares_one_centroid():
    groups = mixer_core.load_centroids()
    assert groups["Rcp"][0] == [2, 7] and groups["Rcn"][0] == [3, 6] and groups["R_rep"][0] == [4, 5]
    for places, offset in groups.values():
        assert abs(offset) < 0.01


@pytest.mark.parametrize("order, group, offset", [
    (["dummy", "Rcp", "Rcp", "Rrep1", "Rrep2", "Rcn", "Rcn", "dummy"], "Rcp", -14.46),
    (["dummy", "Rcn", "Rcn", "Rrep1", "Rrep2", "Rcp", "Rcp", "dummy"], "Rcp", 14.46),
])
def test_side_by_side_groups_are_off_centre(monkeypatch, order, group, offset):
    # A B B A against A A B B, in both orders: a two-pitch shift with its sign
    monkeypatch.setattr(mixer_core, "RC_ORDER", order)
    assert mixer_core.load_centroids()[group][1] == pytest.approx(offset, abs=0.01)
