# Template figures and their rules

import pytest

from epstick.template import EP12, derive


def test_ep12_figures():
    assert EP12.row_height == pytest.approx(4.08)
    assert EP12.site_width == pytest.approx(0.46)
    assert (EP12.track_offset, EP12.column_offset) == (0.17, 0.23)
    assert EP12.track_y(4) == pytest.approx(EP12.contact_track_n) == pytest.approx(1.53)
    assert EP12.track_y(6) == pytest.approx(EP12.contact_track_p) == pytest.approx(2.21)
    assert (EP12.nwell_edge, EP12.pdiff_bottom, EP12.pdiff_top) == (2.405, 2.585, 3.825)
    assert EP12.ndiff_top - EP12.ndiff_bottom == pytest.approx(1.00)
    assert EP12.pdiff_top - EP12.pdiff_bottom == pytest.approx(1.24)


def test_ep12_keeps_its_rules():
    assert EP12.problems() == []
    assert EP12.check() is EP12


# One grid step past each limit of the gate channel and the row
PAST_LIMIT = [
    ({"nwell_edge": 2.400}, "licon.9"),
    ({"pdiff_bottom": 2.580}, "difftap.8"),
    ({"ndiff_top": 1.260}, "licon.14"),
    ({"ndiff_bottom": 0.230}, "poly.8"),
    ({"pdiff_top": 3.850}, "poly.8"),
    ({"nwell_overhang": 0.185}, "nwell.1"),
    ({"track_pitch": 0.335}, "li.1"),
    ({"contact_track_p": 2.205}, "not on a horizontal track"),
    ({"rail_li_width": 0.165}, "ct.4"),
]


@pytest.mark.parametrize("changes, rule", PAST_LIMIT)
def test_one_step_past_a_limit_fails(changes, rule):
    changed = derive(**changes)
    assert any(rule in text for text in changed.problems()), changed.problems()
    with pytest.raises(ValueError, match=rule.split()[0]):
        changed.check()


def test_at_the_limit_passes():
    # The n diffusion may reach licon.14 exactly
    assert derive(ndiff_top=1.255).problems() == []


def test_garbled_template_fails():
    with pytest.raises(TypeError):
        derive(track_pich=0.34)
    assert any("positive" in text for text in derive(track_pitch=-0.34).problems())
    assert any("grid" in text for text in derive(nwell_edge=2.4051).problems())
