import re
from pathlib import Path

import pytest

from lane import spice

STEP = Path(__file__).resolve().parent.parent / "benches" / "slicer_search_step.sp"

# A stand-in slicer decides high at grid point edge and above (sense 1), or the reverse (sense -1).
DECK = """search on a known threshold
V1 a 0 1
R1 a 0 1k
.control
let top = 4096
let below = vector(2)
let above = vector(2)
let trial = vector(2)
let stride = vector(2)
let beyond = vector(2)
let outcome = vector(2)
let decisions = 0
let below[0] = -1
let above[0] = top + 1
let trial[0] = {start}
let stride[0] = 1
set slicer = 0
op
while above[0] - below[0] > 1 and beyond[0] = 0 and decisions < 100
  let outcome[0] = {sense} * (2 * (trial[0] ge {edge}) - 1)
  let decisions = decisions + 1
  .include {step}
end
let low = below[0]
let high = above[0]
let off = beyond[0]
echo "search: $&low $&high $&off $&decisions"
.endc
.end
"""


def search(tmp_path, start, edge, sense=1):
    deck = tmp_path / "search.sp"
    deck.write_text(DECK.format(start=start, edge=edge, sense=sense, step=STEP))
    spice.run(deck)
    found = re.search(r"^search: (\S+) (\S+) (\S+) (\S+)", (tmp_path / "search.log").read_text(), re.MULTILINE)
    assert found, "the search printed no result"
    return [int(float(value)) for value in found.groups()]


@pytest.mark.parametrize("start", [1999, 2000])
def test_a_start_on_the_threshold_takes_two_decisions(tmp_path, start):
    assert search(tmp_path, start, 2000) == [1999, 2000, 0, 2]


@pytest.mark.parametrize("start", [1700, 3050, 0, 4096])
def test_a_start_off_the_threshold_still_ends_on_it(tmp_path, start):
    low, high, off, decisions = search(tmp_path, start, 2000)
    assert (low, high, off) == (1999, 2000, 0)
    assert 2 < decisions <= 2 * abs(start - 2000).bit_length() + 2


@pytest.mark.parametrize("edge", [0, 4097])
def test_a_threshold_off_the_grid_is_reported(tmp_path, edge):
    assert search(tmp_path, 2000, edge)[2] == 1


def test_a_slicer_of_the_wrong_sense_is_reported(tmp_path):
    assert search(tmp_path, 1999, 2000, sense=-1)[2] == 1
