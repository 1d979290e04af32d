import re
from pathlib import Path

import pytest

from lane import spice

SOURCE = Path(__file__).resolve().parent.parent / "benches" / "slicer_noise_source.sp"

# Resistors and a transconductance stand in for the slicer and its replica, with the nodes that the
# operating-point check reads.
DECK = """noise window on a stand-in
.subckt stand a b
Rdp dp a 1k
Rdn dn a 1k
Rcs cs b 1k
Rxp xp a 1k
Rxn xn a 1k
.ends stand
Vdd vdd 0 1.8
Vss vss 0 0
Vrcm rin_n vss 1.275
Vrin rin_p rin_n dc 0 ac 1
Grp rdp vss rin_p rin_n 1m
Irp rdp vss 1m
Irn rdn vss 1m
Rrp vdd rdp 600
Rrn vdd rdn 600
Rcs rcs vss 1k
Vclk clk vss 0
Vin_p src_p vss pwl(0 1.275 1n 1.275)
Vin_n src_n vss pwl(0 1.275 1n 1.275)
Rin_p src_p drv_p 50
Rin_n src_n in_n 50
Vnoise in_p drv_p pwl(0 0 1n 0)
Rout_p out_p vss 1k
Rout_n out_n vss 1k
Xdut vdd vss stand
.control
set per_level = 2
.include {source}
let probe = 0
foreach pair {pairs}
  let probe = {{$indexed}}.full[$pair]
  echo "drawn: $&probe"
end
let probe = length(wave)
echo "length: $&probe"
foreach place {places}
  let probe = wave[$place]
  echo "kept: $&probe"
end
.endc
.end
"""


def window(tmp_path, cycle, positions, span=71, first=10):
    """Values the deck drew and kept at the given positions of one clock cycle."""
    drawn = [2 * (cycle * 101 + position) + 1 for position in positions]
    kept = [2 * (cycle * span + position - first) + 1 for position in positions]
    times = [2 * (cycle * span + position - first) for position in positions]
    deck = tmp_path / "window.sp"
    deck.write_text(DECK.format(source=SOURCE, pairs=" ".join(map(str, drawn)),
                                places=" ".join(map(str, kept + times))))
    spice.run(deck)
    log = (tmp_path / "window.log").read_text()
    values = [float(value) for value in re.findall(r"^drawn: (\S+)", log, re.MULTILINE)]
    stored = [float(value) for value in re.findall(r"^kept: (\S+)", log, re.MULTILINE)]
    (length,) = [int(float(value)) for value in re.findall(r"^length: (\S+)", log, re.MULTILINE)]
    return values, stored[:len(positions)], stored[len(positions):], length


def test_the_windows_keep_the_whole_draw_at_its_own_times(tmp_path):
    values, kept, times, length = window(tmp_path, 5, [11, 40, 79])
    assert length == 2 * 8 * 71
    assert kept == pytest.approx(values, rel=1e-9, abs=1e-15)
    assert all(abs(value) > 0 for value in kept)
    assert times == pytest.approx([0.5e-9 - 96e-12 + 5 * 3.2e-9 + position * 10e-12
                                   for position in (11, 40, 79)], abs=1e-18)


def test_each_window_is_zero_at_the_clock_edge_and_at_its_end(tmp_path):
    _, kept, _, _ = window(tmp_path, 2, [10, 80])
    assert kept == [0.0, 0.0]
