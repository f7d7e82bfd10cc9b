"""Input DAC unit array tests"""

import collections
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import rx_frontend  # noqa: E402

CENTRE = ((rx_frontend.DAC_ROWS - 1) / 2, (rx_frontend.DAC_COLUMNS - 1) / 2)


def places():
    found = collections.defaultdict(list)
    for row, nets in enumerate(rx_frontend.dac_unit_map()):
        for column, net in enumerate(nets):
            found[net].append((row, column))
    return found


def test_every_place_is_assigned():
    grid = rx_frontend.dac_unit_map()
    assert len(grid) == 18
    assert all(len(row) == 16 and None not in row for row in grid)


def test_centroids_at_the_array_centre():
    # take every net but the single unit and the free places
    for net, spots in places().items():
        if net in ("dm0", "vss"):
            continue
        row = sum(spot[0] for spot in spots) / len(spots)
        column = sum(spot[1] for spot in spots) / len(spots)
        print(f"{net}: {len(spots)} units, centroid {row:.3f}, {column:.3f}")
        assert (row, column) == pytest.approx(CENTRE, abs=1e-9), net


def test_single_unit_beside_the_centre():
    (row, column), = places()["dm0"]
    assert abs(row - CENTRE[0]) == 0.5 and abs(column - CENTRE[1]) == 0.5


def test_unary_cells_take_an_outer_and_an_inner_pair():
    for cell in range(1, 8):
        rows = sorted({row for row, _ in places()[f"du{cell}"]})
        distances = sorted({abs(row - CENTRE[0]) for row in rows})
        print(f"du{cell}: rows {rows}")
        assert distances in ([2.5, 8.5], [3.5, 7.5], [4.5, 6.5], [5.5]), cell


def test_rows_fit_their_tracks():
    for row in rx_frontend.dac_unit_map():
        assert len(rx_frontend.dac_row_nets(row)) <= len(rx_frontend.DAC_TRACKS)

