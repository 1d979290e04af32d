import numpy as np
import pytest

from lane import spice


RC_DECK = """rc step
V1 in 0 pwl(0 0 1p 1)
R1 in out 1k
C1 out 0 1p
.control
set filetype=binary
tran 5p 5n
write {raw} v(out) v(in)
.endc
.end
"""


def test_raw_reader_reads_an_rc_step(tmp_path):
    raw = tmp_path / "rc.raw"
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.format(raw=raw))
    spice.run(deck)
    data = spice.read_raw(raw)
    time, out = data["time"], data["v(out)"]
    assert np.interp(1e-9, time, out) == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert data["v(in)"][-1] == pytest.approx(1.0)


def test_raw_reader_rejects_garbled_files(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "missing.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + b"\0" * 40)
    with pytest.raises(spice.SimulationError):
        spice.read_raw(garbled)


def test_raw_reader_reads_an_rc_transfer(tmp_path):
    raw = tmp_path / "rc_ac.raw"
    deck = tmp_path / "rc_ac.sp"
    deck.write_text(RC_DECK.replace("pwl(0 0 1p 1)", "dc 0 ac 1").replace("tran 5p 5n", "ac dec 10 1e6 1e10")
                    .format(raw=raw))
    spice.run(deck)
    data = spice.read_raw(raw)
    frequency = data["frequency"]
    assert frequency.dtype == float and frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e10)
    expected = 1 / (1 + 2j * np.pi * frequency * 1e-9)
    assert np.max(np.abs(data["v(out)"] - expected)) < 1e-9
    assert np.all(data["v(in)"] == 1)

    # a swapped sign of the phase, a cut file, unknown flags
    assert np.max(np.abs(np.conj(data["v(out)"]) - expected)) > 0.4
    header, _, body = raw.read_bytes().partition(b"Binary:\n")
    short = tmp_path / "short.raw"
    short.write_bytes(header + b"Binary:\n" + body[:-8])
    with pytest.raises(spice.SimulationError, match="cut short"):
        spice.read_raw(short)
    unknown = tmp_path / "unknown.raw"
    unknown.write_bytes(header.replace(b"Flags: complex", b"Flags: compressed") + b"Binary:\n" + body)
    with pytest.raises(spice.SimulationError, match="flags"):
        spice.read_raw(unknown)


def test_failed_simulation_raises(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad deck\nR1 a 0 1k\nX1 a nosuchcell\n.control\ntran 1p 1n\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck)


def test_a_stop_condition_is_no_failure_but_a_small_timestep_is(tmp_path):
    stopped = tmp_path / "stop.sp"
    stopped.write_text(RC_DECK.replace("tran 5p 5n", "stop when v(out) > 0.5\ntran 5p 5n").format(raw=tmp_path / "s.raw"))
    spice.run(stopped)
    assert "pause requested" in (tmp_path / "stop.log").read_text()
    log = tmp_path / "fake.log"
    deck = tmp_path / "fake.sp"
    deck.write_text("echo deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho doAnalyses: TRAN:  Timestep too small\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, log)
    deck.write_text("echo deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho doAnalyses: Too many iterations without convergence\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, log)
    deck.write_text("echo deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho 1 : condition met: stop when v(done) above 1.2\n"
                    "echo doAnalyses: Too many iterations without convergence\n.endc\n.end\n")
    spice.run(deck, log)
