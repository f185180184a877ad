import math
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from abbot_settle import size, spec
from abbot_settle.fit import grid as grid_fit
from abbot_settle.model import settle
from abbot_settle.model import transfer
from abbot_settle.model.readout import ModelError
from conftest import LIMITS

# the settled column by hand: a chain I = I0 exp((vpix - vcol - V0) / (n UT)) against a constant bias current
# settles at vcol = vpix - V0 - n UT ln(Ib / I0), a gain of 1
I0 = 1e-6
V0 = 0.2
N_UT = 0.04
IB = 1.2e-6
VPIX = np.round(np.arange(0.0, 1.2 + 1e-9, 0.02), 6)
VCOL = np.round(np.arange(0.0, 1.2 + 1e-9, 0.02), 6)


def exponential_table():
    return I0 * np.exp((VPIX[:, None] - VCOL[None, :] - V0) / N_UT)


def by_hand(pixel):
    return pixel - V0 - N_UT * math.log(IB / I0)


@pytest.mark.parametrize("pixel", [0.3, 0.51, 0.77])
def test_settled_level_by_hand(pixel):
    level = transfer.settled_levels(VPIX, VCOL, exponential_table(), np.full(VCOL.size, IB), [pixel])[0]
    assert level == pytest.approx(by_hand(pixel), abs=1e-6)


def test_spline_level_by_hand():
    chain = transfer.Chain(VPIX, VCOL, exponential_table())
    pixels = np.array([0.33, 0.5, 0.905])
    levels = chain.levels(pixels, VCOL, np.full(VCOL.size, IB))
    assert levels == pytest.approx([by_hand(one) for one in pixels], abs=2e-5)


def test_pixel_outside_the_table_is_refused():
    with pytest.raises(ModelError, match="outside the chain table"):
        transfer.settled_levels(VPIX, VCOL, exponential_table(), np.full(VCOL.size, IB), [1.2 + 1e-3])


def test_row_that_never_meets_the_bias_has_no_level():
    level = transfer.settled_levels(VPIX, VCOL, exponential_table(), np.full(VCOL.size, 1e3), [0.5])[0]
    assert math.isnan(level)


def bent(slope_after, knee=0.6, top=0.9, step=0.005):
    pixels = np.round(np.arange(0.0, top + step / 2, step), 6)
    levels = np.where(pixels <= knee, 0.2 + 0.85 * pixels, 0.2 + 0.85 * knee + slope_after * (pixels - knee))
    return pixels, levels


@pytest.mark.parametrize("share, top", [(0.899, 0.6), (0.901, 0.9)], ids=["just past 90%", "just inside 90%"])
def test_walk_stops_where_the_gain_falls_under_90_percent(share, top):
    pixels, levels = bent(0.85 * share)
    walked = transfer.walk(pixels, levels)
    assert walked.top_pixel == pytest.approx(top, abs=1e-9)
    assert walked.bottom == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1], ids=["peak first", "peak last"])
def test_walk_takes_the_last_of_equal_peaks(order):
    # gains 1.0 then 0.5 then 1.0 again: the walk starts from the second peak and stops at the dip
    pixels = np.round(np.arange(0.0, 0.3 + 1e-9, 0.01), 6)
    gains = np.array([1.0] * 10 + [0.5] * 5 + [1.0] * 15)[::order]
    levels = np.concatenate([[0.0], np.cumsum(gains * 0.01)])
    walked = transfer.walk(pixels, levels)
    assert (walked.low, walked.high) == ((15, 29) if order == 1 else (20, 29))


def test_walk_without_a_level_is_refused():
    pixels, levels = bent(0.85)
    levels[3] = np.nan
    with pytest.raises(ModelError, match="settled column level at every pixel"):
        transfer.walk(pixels, levels)


# the channel switch against a second integration of the same column

def tail_law(specific=1e6 * 1e-6):
    return settle.TailLaw((0.0, 1.8), (-0.1, -0.1), (1.5, 1.5), (specific, specific), 1e-6, 27.0, (1e-6 / 3, 3e-6))


def column(**changes):
    law = tail_law()
    vpix, vcol = np.array([0.6, 0.7, 0.8]), np.round(np.arange(0.5, 1.0 + 1e-9, 0.01), 6)
    table = settle.ChainTable(vpix, vcol, np.array([[law.current(p - v, v) for v in vcol] for p in vpix]))
    base = settle.Column(chain=table, tail=law, vpix=0.7, ibias=1e-6, mirror_ratio=1.0, lambda_i=0.0,
                         reference_vds=0.5, access_levels=(0.0, 1.8), access_resistance=(0.0, 0.0),
                         mux_levels=(0.0, 1.8), mux_conductance=(1e-2, 1e-2), c_column=2e-12, c_out=1e-12)
    return replace(base, **changes)


def test_switch_by_hand():
    # above v(inf) = 0.8 V the chain carries Ib exp(-y), y = (v - v(inf)) / (n UT), so C_T dv/dt = -Ib (1 - e^-y)
    # and t = C_T n UT / Ib ln((e^y0 - 1) / (e^y1 - 1)); n UT = 38.79739 mV, C_T n UT / Ib = 116.3922 ns
    # OUT at 1.0 V shares with the column at 0.8 V: 0.8667 V, y0 = 1.718264; band 0.2 V / 2048, y1 = 2.517062e-3
    # t = 116.3922 ns * ln(4.574370 / 2.520232e-3) = 873.45 ns, and OUT trails by 1 pF / 10 mS = 0.1 ns
    assert settle.switch(column(), 1.0) == pytest.approx(873.55e-9, rel=1e-2)


def test_switch_against_two_nodes():
    one = column(mux_conductance=(2e-4, 2e-4))
    law, start = one.tail, 1.0

    def derivative(t, y):
        vcol, vout = y
        through = 2e-4 * (vcol - vout)
        return [(law.current(one.vpix - vcol, vcol) - one.ibias - through) / one.c_column, through / one.c_out]

    final = 0.8
    band = (start - final) / 2048
    times = np.linspace(0, 3e-6, 30001)
    solved = solve_ivp(derivative, (0, 3e-6), [final, start], t_eval=times, method="LSODA", rtol=1e-9, atol=1e-13)
    outside = np.flatnonzero(np.abs(solved.y[1] - final) > band)
    assert settle.switch(one, start) == pytest.approx(times[outside[-1] + 1], rel=0.02)


def test_switch_from_below_the_settled_level_is_refused():
    with pytest.raises(ModelError, match="not above the settled level"):
        settle.switch(column(), 0.79)


def test_source_held_past_the_top_level_is_refused():
    # 1 MOhm of row select lets 0.2 uA through from a 0.8 V column to the law's top level of 1.0 V, and a pixel
    # at 1.2 V drives far more than that
    law = settle.TailLaw((0.0, 1.0), (-0.1, -0.1), (1.5, 1.5), (1e-6, 1e-6), 1e-6, 27.0, (1e-6 / 3, 3e-6))
    one = column(tail=law, vpix=1.2, access_resistance=(1e6, 1e6))
    with pytest.raises(ModelError, match=r"with the column at 0\.8 V the follower's source would lie above the tail "
                                         r"fit's top level of 1 V"):
        settle.tail_currents(one, [0.8])


def test_follower_off_near_the_top_level_is_not_refused():
    # with the pixel at 0 V the follower carries 11 nA at a 0.3 V column and almost nothing near 1 V, and at
    # 0.939 V rounding alone puts the law just above the current held
    law = settle.TailLaw((0.0, 0.45, 0.9, 1.2), (-0.2, -0.12, -0.05, 0.0), (1.6, 1.45, 1.35, 1.4),
                         (3e-6, 2e-6, 1.1e-6, 1e-6), 1.2e-6, -40.0, (0.4e-6, 3.6e-6))
    one = column(tail=law, vpix=0.0, access_resistance=(4e3, 4e3))
    levels = np.arange(0.3, 1.15, 0.0005)
    found = settle.tail_currents(one, levels)
    sources = levels + 4e3 * found
    assert found == pytest.approx(law.currents(-sources, sources), rel=1e-6)


def triode_column(**changes):
    # with the pixel at 0 V the chain carries Ib exp(-0.1 V / n UT) = 0.076 uA at a 0 V column, under the lambda
    # line, so the column settles a few mV up, where the source in triode, Ib (1 - exp(-v / 30 mV)), meets it
    law = settle.TailLaw((0.0, 1.8), (0.1, 0.1), (1.5, 1.5), (1e-6, 1e-6), 1e-6, 27.0, (1e-6 / 3, 3e-6))
    vpix, vcol = np.array([0.0, 0.1, 0.2]), np.round(np.arange(0.0, 1.0 + 1e-9, 0.01), 6)
    table = settle.ChainTable(vpix, vcol, np.array([[law.current(p - v, v) for v in vcol] for p in vpix]))
    drain = np.round(np.arange(0.0, 1.2 + 1e-9, 0.005), 6)
    base = settle.Column(chain=table, tail=law, vpix=0.0, ibias=1e-6, mirror_ratio=1.0, lambda_i=0.0,
                         reference_vds=0.5, access_levels=(0.0, 1.8), access_resistance=(0.0, 0.0),
                         mux_levels=(0.0, 1.8), mux_conductance=(2e-4, 2e-4), c_column=2e-12, c_out=1e-12,
                         bias_levels=tuple(drain), bias_values=tuple(1e-6 * (1 - np.exp(-drain / 0.03))),
                         bias_knee=0.3)
    return replace(base, **changes)


def test_switch_without_the_triode_curve_is_refused():
    with pytest.raises(ModelError, match="no settled level with the pixel at 0 V"):
        settle.switch(triode_column(bias_levels=(), bias_values=(), bias_knee=None), 0.6)


def test_switch_into_triode_against_two_nodes():
    one = triode_column()
    law, start = one.tail, 0.6

    def derivative(t, y):
        vcol, vout = y
        through = 2e-4 * (vcol - vout)
        return [(law.current(one.vpix - vcol, vcol) - float(one.pulled_current(vcol)) - through) / one.c_column,
                through / one.c_out]

    # the settled level where the chain meets the source in triode
    levels = np.linspace(0.0, 0.05, 500001)
    net = np.array([law.current(-v, v) for v in levels[::1000]]) - one.pulled_current(levels[::1000])
    final = float(np.interp(0.0, -net, levels[::1000]))
    assert 0.001 < final < 0.01
    band = (start - final) / 2048
    times = np.linspace(0, 3e-6, 30001)
    solved = solve_ivp(derivative, (0, 3e-6), [final, start], t_eval=times, method="LSODA", rtol=1e-9, atol=1e-13)
    outside = np.flatnonzero(np.abs(solved.y[1] - final) > band)
    assert settle.switch(one, start) == pytest.approx(times[outside[-1] + 1], rel=0.02)


@pytest.mark.parametrize("level, line", [(0.299, False), (0.301, True)], ids=["below the knee", "above the knee"])
def test_source_current_takes_the_curve_below_the_knee_only(level, line):
    one = triode_column(lambda_i=0.1)
    expected = one.bias_current(level) if line else (1e-6 * (1 - math.exp(-level / 0.03)) * one.bias_current(0.3)
                                                     / (1e-6 * (1 - math.exp(-0.3 / 0.03))))
    assert float(one.pulled_current(level)) == pytest.approx(expected, rel=1e-4)


# the search on a small grid whose best point is known by hand

SMALL = grid_fit.Grid(followers=((1.0, 0.5), (2.0, 0.5)), row_selects=((0.7, 0.15), (1.0, 0.15), (1.5, 0.15)),
                      biases=((2.0, 4.0),), ibias=(1.2e-6, 1.3e-6))


class HandEvaluator:
    """Swing 0.5 V + 0.1 V/um of row select width, and a worst column of 1.1 times IBIAS, at two corners."""

    corners = ("tt", "ss_hot")

    def cheap(self, candidate):
        figures = size.Figures(candidate, vpix_max=0.8, vrst=0.88)
        figures.rows["swing"] = {name: 0.5 + 0.1 * candidate.row_select[0] for name in self.corners}
        figures.rows["bias_current"] = {name: 1.1 * candidate.ibias * 1e6 for name in self.corners}
        # the stretch row, least for the wider follower and worst at ss 85 C
        figures.rows["gain_error"] = {"tt": 9.0 - 2.0 * candidate.follower[0], "ss_hot": 10.0 - 2.0 * candidate.follower[0]}
        return figures

    def full(self, figures):
        figures.rows["settling"] = {name: 1000.0 for name in self.corners}
        return figures


def small_spec(margin, pinned=frozenset(), devices=None):
    return SimpleNamespace(limits=spec.read_limits(LIMITS), margin=margin, pinned=pinned, devices=devices or {},
                           operating_point={})


def reversed_grid(grid):
    return grid_fit.Grid(grid.followers[::-1], grid.row_selects[::-1], grid.biases[::-1], grid.ibias[::-1])


@pytest.mark.parametrize("grid", [SMALL, reversed_grid(SMALL)], ids=["rising", "falling"])
def test_search_finds_the_hand_winner_in_either_order(grid):
    # swing 0.5 + 0.1 W >= 0.6 * 1.05 = 0.63 V needs W >= 1.3 um, so 1.5 um; 1.1 * 1.3 uA = 1.43 uA misses
    # 1.5 / 1.05 = 1.4286 uA, so 1.2 uA; the smaller follower has the smaller pixel
    found = size.search(small_spec(0.05), HandEvaluator(), grid, 0.05)
    assert found.winner.candidate == size.Candidate((1.0, 0.5), (1.5, 0.15), (2.0, 4.0), 1.2e-6)
    assert found.judgement.meets
    assert "0.7/0.15 um misses swing" in found.reasons["row_select"]
    assert "1.3 uA misses bias_current" in found.reasons["ibias"]


def test_least_margin_of_the_winner_by_hand():
    # swing 0.65 V against 0.6 V is 8.33%, the bias current 1.32 uA against 1.5 uA is 12%
    found = size.search(small_spec(0.05), HandEvaluator(), SMALL, 0.05)
    assert found.judgement.worst == pytest.approx(0.05 / 0.6, rel=1e-9)
    assert found.judgement.worst_row == "swing at tt"


@pytest.mark.parametrize("step, meets", [(-1e-4, True), (1e-4, False)], ids=["just inside", "just past"])
def test_margin_about_the_best_design(step, meets):
    margin = 0.05 / 0.6 + step
    found = size.search(small_spec(margin), HandEvaluator(), SMALL, margin)
    assert found.judgement.meets is meets
    if not meets:
        assert all(miss.startswith("swing:") for miss in found.judgement.misses)
        # the nearest miss is still written, with its row
        assert found.winner.candidate.row_select == (1.5, 0.15)


@pytest.mark.parametrize("grid", [SMALL, reversed_grid(SMALL)], ids=["rising", "falling"])
def test_largest_least_margin_on_the_grid_by_hand(grid):
    # the widest row select gives swing 0.65 V, 8.33% over 0.6 V, and 1.2 uA gives 12% on the bias current, so
    # no candidate passes 8.33%; of the two followers that reach it the smaller pixel ranks first
    found = size.search(small_spec(0.05), HandEvaluator(), grid, 0.05)
    figures, judgement = found.ranking.widest()
    assert judgement.worst == pytest.approx(0.05 / 0.6, rel=1e-9)
    assert figures.candidate == size.Candidate((1.0, 0.5), (1.5, 0.15), (2.0, 4.0), 1.2e-6)


@pytest.mark.parametrize("grid", [SMALL, reversed_grid(SMALL)], ids=["rising", "falling"])
def test_least_gain_error_of_a_design_that_meets_by_hand(grid):
    # the 2 um follower meets every row with a larger pixel, and its gain error is 6% at ss 85 C against 8%
    found = size.search(small_spec(0.05), HandEvaluator(), grid, 0.05)
    figures, error = found.ranking.least_gain_error()
    assert error == pytest.approx(6.0)
    assert figures.candidate.follower == (2.0, 0.5)
    assert figures.candidate.row_select == (1.5, 0.15)
    record = size.reach_record({"least_gain_error": (figures, error)})
    assert record["least_gain_error"]["corner"] == "ss_hot"


def test_no_gain_error_where_no_design_meets():
    margin = 0.05 / 0.6 + 1e-4
    found = size.search(small_spec(margin), HandEvaluator(), SMALL, margin)
    assert found.ranking.least_gain_error() is None
    assert found.ranking.widest()[1].worst == pytest.approx(0.05 / 0.6, rel=1e-9)


def test_pinned_size_is_kept_and_searched_at_the_nearest_grid_point():
    devices = {"row_select": {"w": 0.42, "l": 3.83}}
    found = size.search(small_spec(0.05, frozenset({"row_select"}), devices), HandEvaluator(), SMALL, 0.05)
    assert found.winner.candidate.row_select == (0.7, 0.15)
    assert found.reasons["row_select"] == "pinned in the specification"
    assert size.exact(small_spec(0.05, frozenset({"row_select"}), devices), found.winner.candidate)[1] == (0.42, 3.83)


def test_refused_candidates_rank_after_every_predicted_one():
    predicted = size.Figures(size.Candidate((1.0, 0.5), (0.7, 0.15), (2.0, 4.0), 1.2e-6))
    predicted.rows["swing"] = {"tt": 0.1, "ss_hot": 0.1}
    refused = size.Figures(size.Candidate((1.0, 0.5), (0.7, 0.15), (2.0, 4.0), 1.2e-6), refused="no chain")
    limits = spec.read_limits(LIMITS)
    keys = [size.rank_key(one, size.judge(one, limits, 0.05, ["swing"])) for one in (refused, predicted)]
    assert sorted(keys) == keys[::-1]


def meeting(follower, row_select, worst):
    figures = size.Figures(size.Candidate(follower, row_select, (2.0, 4.0), 1.2e-6))
    return figures, size.Judgement({}, [], worst, "swing at tt")


@pytest.mark.parametrize("order", [1, -1], ids=["wider margin first", "wider margin last"])
def test_equal_pixels_rank_by_the_larger_least_margin(order):
    # 1 x 0.5 + 0.7 x 0.15 and 0.5 x 1 + 0.7 x 0.15 um2 are the same pixel
    pairs = [meeting((1.0, 0.5), (0.7, 0.15), 0.2), meeting((0.5, 1.0), (0.7, 0.15), 0.1)][::order]
    assert pairs[0][0].candidate.pixel_area == pytest.approx(pairs[1][0].candidate.pixel_area)
    ranked = sorted(pairs, key=lambda pair: size.rank_key(*pair))
    assert [pair[1].worst for pair in ranked] == [0.2, 0.1]


@pytest.mark.parametrize("order", [1, -1], ids=["smaller first", "smaller last"])
def test_smaller_pixel_ranks_before_a_larger_margin(order):
    pairs = [meeting((1.0, 0.5), (0.7, 0.15), 0.05), meeting((2.0, 0.5), (0.7, 0.15), 0.3)][::order]
    ranked = sorted(pairs, key=lambda pair: size.rank_key(*pair))
    assert [pair[0].candidate.follower for pair in ranked] == [(1.0, 0.5), (2.0, 0.5)]


# the search with every row integrated in rank order

class CountingEvaluator(HandEvaluator):
    def __init__(self):
        self.integrated = []

    def full(self, figures):
        self.integrated.append(figures.candidate)
        return super().full(figures)


def test_ranking_integrates_the_winner_first_and_each_candidate_once():
    evaluator = CountingEvaluator()
    found = size.search(small_spec(0.05), evaluator, SMALL, 0.05)
    assert found.winner.candidate == size.Candidate((1.0, 0.5), (1.5, 0.15), (2.0, 4.0), 1.2e-6)
    # the winner, then each value of the explained variables with the others held
    assert evaluator.integrated[0] == found.winner.candidate
    assert len(set(evaluator.integrated)) == len(evaluator.integrated)


def test_a_candidate_refused_on_integration_gives_way():
    class Refusing(HandEvaluator):
        def full(self, figures):
            super().full(figures)
            if figures.candidate.follower == (1.0, 0.5):
                figures.refused = "no settled level"
            return figures

    found = size.search(small_spec(0.05), Refusing(), SMALL, 0.05)
    assert found.winner.candidate == size.Candidate((2.0, 0.5), (1.5, 0.15), (2.0, 4.0), 1.2e-6)
    order = [figures.candidate for figures, _ in found.ranking.in_order()]
    assert order.index(size.Candidate((1.0, 0.5), (1.5, 0.15), (2.0, 4.0), 1.2e-6)) >= len(order) - 6


# a VRST that one corner's reset table does not reach

class ResetGrid:
    def __init__(self, top, levels, after):
        self.top, self.table = top, (np.array(levels), np.array(after))

    def transfer_chain(self, follower, select):
        return self.top

    def mirror_curve(self, bias, ib):
        return None, None

    def after_reset(self, follower):
        return self.table


def reset_evaluator(monkeypatch, grids):
    monkeypatch.setattr(size.transfer_model, "gain_top", lambda chain, vds, current: chain)
    return size.Evaluator(SimpleNamespace(limits=None, operating_point={}), grids, {}, None, 2e-12, None)


@pytest.mark.parametrize("order", [1, -1], ids=["higher need first", "higher need last"])
@pytest.mark.parametrize("end, refused", [(0.90, True), (0.92, False)], ids=["table short", "table reaches"])
def test_vrst_past_a_corner_reset_table_is_refused(monkeypatch, order, end, refused):
    # vpix_max 0.82 V; ss 85 C leaves 0.82 V from VRST 0.92 V, tt from 0.88 V, and tt's table ends at `end`
    tt = ResetGrid(0.85, [0.80, 0.85, end], [0.74, 0.79, 0.79 + (end - 0.85) * 1.0])
    ss_hot = ResetGrid(0.82, [0.80, 0.90, 1.00], [0.70, 0.80, 0.90])
    grids = dict([("tt", tt), ("ss_hot", ss_hot)][::order])
    evaluator = reset_evaluator(monkeypatch, grids)
    candidate = size.Candidate((1.0, 0.5), (0.7, 0.15), (2.0, 4.0), 1.2e-6)
    if refused:
        with pytest.raises(ModelError, match=r"VRST 0\.920 V, which ss_hot needs, lies past tt's reset table, where "
                                             r"the pixel stops rising at VRST 0\.9 V"):
            evaluator.operating_point(candidate)
    else:
        vpix_max, vrst, _, pixel_tops = evaluator.operating_point(candidate)
        assert (vpix_max, vrst) == (pytest.approx(0.82), pytest.approx(0.92))
        assert pixel_tops["tt"] == pytest.approx(0.86)


# the grid holds its points only

def corner_grid():
    data = {"chain_vpix": VPIX.tolist(), "chain_vcol": VCOL.tolist(), "ibias": [1.2e-6],
            "followers": [{"w": 1.0, "l": 0.5, "tails": [{"ib": 1.2e-6, "n": [1.5]}]}],
            "pairs": [{"follower": [1.0, 0.5], "row_select": [1.0, 0.15], "i": exponential_table().tolist()}],
            "row_selects": [{"w": 1.0, "l": 0.15, "csb": 1e-16, "access": [{"ib": 1.2e-6, "levels": [0, 1], "values": [1e3, 1e3]}]}],
            "biases": [{"w": 2.0, "l": 4.0, "cdb": 1e-16, "cgg": 1e-15,
                        "mirrors": [{"ib": 1.2e-6, "gate": 0.7, "vds": VCOL.tolist(), "id": [IB] * VCOL.size}]}],
            "reset": [{"w": 1.0, "l": 0.5, "levels": [0.7, 0.9], "before": [0.7, 0.9], "after": [0.62, 0.82]}]}
    return size.CornerGrid(data, spec.Corner("tt", "tt", 1.8, 27.0))


def test_grid_point_is_read():
    grid = corner_grid()
    assert grid.chain((1.0, 0.5), (1.0, 0.15)).shape == (VPIX.size, VCOL.size)
    assert grid.tail((1.0, 0.5), 1.2e-6)["n"] == [1.5]


@pytest.mark.parametrize("follower, select", [((1.0, 0.5), (1.2, 0.15)), ((1.5, 0.5), (1.0, 0.15))],
                         ids=["row select between points", "follower between points"])
def test_size_between_grid_points_is_refused(follower, select):
    with pytest.raises(size.SizeError, match="holds no chain"):
        corner_grid().chain(follower, select)


def test_bias_current_between_grid_points_is_refused():
    with pytest.raises(size.SizeError, match="holds no tail law at bias current"):
        corner_grid().tail((1.0, 0.5), 1.25e-6)


def test_mismatch_off_the_grid_scales_with_area():
    sigmas = {(2.0, 4.0): 0.024}
    assert size.mismatch_sigma(sigmas, (2.0, 4.0)) == 0.024
    assert size.mismatch_sigma(sigmas, (4.0, 8.0)) == pytest.approx(0.012)


# the predicted reset step against the reset bench, on the schematic netlist of the slice just built

def test_reset_step_against_the_reset_bench(slice_fit, tmp_path):
    import json
    import re
    import shutil
    import subprocess

    from conftest import ROOT
    from abbot_settle import kit
    chosen = json.loads((ROOT / "build" / "design" / "readout_slice.json").read_text())
    predicted = chosen["prediction"]["notes"]["reset_step_mv"]["tt"]
    (tmp_path / "benches").mkdir()
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    for name in ("readout_slice.spice", "readout_slice.param.spice"):
        shutil.copy(ROOT / "build" / "netlist" / name, tmp_path / "build" / "netlist" / name)
    title, rest = (ROOT / "benches" / "reset.sp").read_text().split("\n", 1)
    header = (f".lib {kit.model_library('sky130')} tt\n.temp 27\n.param vdd=1.8 ccol=2e-12 rst_edge=2e-9\n"
              f".include ../build/netlist/readout_slice.spice\n")
    (tmp_path / "benches" / "reset.sp").write_text(f"{title}\n{header}{rest}")
    done = subprocess.run(["ngspice", "-b", "reset.sp"], cwd=tmp_path / "benches", capture_output=True, text=True,
                          timeout=300)
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert "pixel_step_mv" in found, done.stdout[-2000:] + done.stderr[-2000:]
    assert float(found["pixel_step_mv"]) == pytest.approx(predicted, rel=0.1)


def test_first_pinned_design_is_predicted_to_miss_swing(slice_fit, monkeypatch):
    # the slice as first built (VRST 0.7 V pinned) read 0.542 to 0.561 V of swing on the extracted slice,
    # worst at sf (.ci/run at 8161c3d); the search's prediction holds it within 2% at that corner
    from conftest import CASES, ROOT
    monkeypatch.chdir(ROOT)
    sizing = size.build(spec.read(CASES / "pinned_first_cells.yaml"), folder=ROOT / "build" / "fit" / "grid")
    design = sizing.design
    assert (design["operating_point"]["ibias"], design["operating_point"]["vrst"]) == (1.3e-6, 0.7)
    missed = {miss.split(" at ")[1].split(" ")[0] for miss in design["misses"] if miss.startswith("swing:")}
    assert missed == {"tt", "ss_hot", "ff_cold", "sf", "fs"}
    swing = sizing.search.winner.rows["swing"]
    assert min(swing, key=swing.get) == "sf"
    assert swing["sf"] == pytest.approx(0.542, rel=0.02)


def test_corner_without_a_grid_fit_fails_and_leaves_no_design(slice_fit, tmp_path, monkeypatch):
    from conftest import ROOT
    (tmp_path / "signoff").mkdir()
    (tmp_path / "specs").mkdir()
    limits = LIMITS.read_text() + '\n[[corner]]\nname = "tt_warm"\nprocess = "tt"\nvdd = 1.8\ntemp = 50\n'
    (tmp_path / "signoff" / LIMITS.name).write_text(limits)
    (tmp_path / "specs" / "readout_slice.yaml").write_text((ROOT / "specs" / "readout_slice.yaml").read_text())
    design = tmp_path / "build" / "design" / "readout_slice.json"
    design.parent.mkdir(parents=True)
    design.write_text("{}\n")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(size.SizeError, match=r"corner tt_warm: .*tt_warm\.json: no such fit file"):
        size.run("specs/readout_slice.yaml", design, grid_folder=ROOT / "build" / "fit" / "grid")
    assert not design.exists()


@pytest.mark.parametrize("after, kept", [([0.62, 0.82, 0.82], 2), ([0.62, 0.82, 0.81], 2), ([0.62, 0.82, 0.83], 3)],
                         ids=["flat", "falling", "rising"])
def test_reset_table_ends_where_the_pixel_stops_rising(after, kept):
    grid = corner_grid()
    grid.reset[(1.0, 0.5)] = {"levels": [0.7, 0.9, 1.1], "after": after}
    levels, found = grid.after_reset((1.0, 0.5))
    assert list(found) == after[:kept] and len(levels) == kept


def test_reset_table_that_never_rises_is_refused():
    grid = corner_grid()
    grid.reset[(1.0, 0.5)] = {"levels": [0.7, 0.9], "after": [0.62, 0.6]}
    with pytest.raises(ModelError, match="does not rise with VRST"):
        grid.after_reset((1.0, 0.5))
