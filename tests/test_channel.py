import shutil
import subprocess

import numpy as np
import pytest
import skrf

from model import channel

EDGE = 35e-12 / 0.6  # 0 to 100 % of a 35 ps 20-80 % linear edge
UI = 800e-12
TOLERANCE = 0.01  # of the pulse peak

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@pytest.fixture(scope="module")
def touchstone(tmp_path_factory):
    return channel.sparameters(tmp_path_factory.mktemp("channel") / "channel.s8p")


@pytest.fixture(scope="module")
def network(touchstone):
    return channel.load(touchstone)


@pytest.fixture(scope="module")
def thru_fit(network):
    return channel.fit(network.f, channel.sdd21(network))


def _port_network(entries):
    s = np.zeros((400, 8, 8), complex)
    for (to, source), value in entries.items():
        s[:, channel.PORTS.index(to), channel.PORTS.index(source)] = value
    frequency = np.linspace(10e6, 4e9, 400)
    return skrf.Network(frequency=frequency, s=s, z0=50, f_unit="Hz")


# LADDER


def test_ladder_file_is_generated():
    assert channel.LADDER.read_text() == channel.ladder_netlist()


def test_mixed_mode_sign():
    straight = _port_network({("vrx_p", "vtx_p"): 0.3, ("vrx_n", "vtx_n"): 0.3, ("vrx_p", "atx_n"): 0.02})
    crossed = _port_network({("vrx_n", "vtx_p"): 0.3, ("vrx_p", "vtx_n"): 0.3})
    assert np.allclose(channel.sdd21(straight), 0.3)
    assert np.allclose(channel.sdd21(crossed), -0.3)
    assert np.allclose(channel.fext(straight), -0.01)


# FIT


@needs_ngspice
def test_loss_and_crosstalk_at_nyquist(network):
    at = np.argmin(np.abs(network.f - channel.NYQUIST))
    assert 20 * np.log10(abs(channel.sdd21(network)[at])) == pytest.approx(-16.0, abs=0.5)
    assert 20 * np.log10(abs(channel.fext(network)[at])) == pytest.approx(-30.0, abs=1.0)


@needs_ngspice
def test_fit_matches_fft(network, thru_fit):
    time, reference = channel.fft_pulse(network.f, channel.sdd21(network), UI, EDGE)
    fitted = thru_fit.pulse(time, UI, EDGE)
    assert np.max(np.abs(fitted - reference)) < TOLERANCE * reference.max()
    assert np.max(np.abs(2 * fitted - reference)) > 0.5 * reference.max()


@needs_ngspice
def test_crosstalk_fit_matches_fft(network):
    response = channel.fext(network)
    time, reference = channel.fft_pulse(network.f, response, UI, EDGE)
    fitted = channel.fit(network.f, response).pulse(time, UI, EDGE)
    # The crosstalk pulse is short and bipolar, so the 62.5 ps FFT grid alone costs about 2 % here.
    assert np.max(np.abs(fitted - reference)) < 0.05 * np.abs(reference).max()
    assert np.max(np.abs(fitted + reference)) > np.abs(reference).max()


@needs_ngspice
def test_fit_matches_ladder_transient(tmp_path, thru_fit):
    start, step = 200e-12, 2e-12
    # A 1 V differential EMF sends a 0.5 V incident wave, so the far end shows half the pulse response.
    edges = f"0 0 {start} 0 {start + EDGE} {{v}} {start + UI} {{v}} {start + UI + EDGE} 0"
    deck = tmp_path / "pulse.sp"
    table = tmp_path / "pulse.txt"
    deck.write_text("\n".join([
        "single pulse through the channel ladder",
        f'.include "{channel.LADDER}"',
        f"Vp ep 0 pwl({edges.format(v=0.5)})",
        f"Vn en 0 pwl({edges.format(v=-0.5)})",
        "Rp ep tp 50", "Rn en tn 50", "Rap ap 0 50", "Ran an 0 50",
        "X1 tp tn rp rn ap an bp bn channel",
        "Rrp rp 0 50", "Rrn rn 0 50", "Rbp bp 0 50", "Rbn bn 0 50",
        ".save v(rp) v(rn)",
        ".control", "set num_threads=1", f"tran {step} 12n 0 {step}", f"wrdata {table} v(rp) v(rn)", ".endc", ".end", ""]))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True, timeout=600)
    data = np.loadtxt(table)
    time, far = data[:, 0], data[:, 1] - data[:, 3]
    fitted = 0.5 * thru_fit.pulse(time - start - EDGE / 2, UI, EDGE)
    assert far.max() > 0.1
    assert np.max(np.abs(fitted - far)) < TOLERANCE * far.max()
    late = 0.5 * thru_fit.pulse(time - start - EDGE / 2 - 25e-12, UI, EDGE)
    assert np.max(np.abs(late - far)) > TOLERANCE * far.max()


@needs_ngspice
def test_delay_is_put_back(network, thru_fit):
    keep = network.f <= 2e9
    measured = channel.sdd21(network)[keep]
    assert np.max(np.abs(thru_fit.response(network.f[keep]) - measured)) < 0.01
    assert 2e-9 < thru_fit.delay < 3.5e-9


@needs_ngspice
def test_differential_drive_gives_the_mixed_mode_transfers(tmp_path, network):
    frequency, thru, crosstalk = channel.differential_sparameters(tmp_path, step=20e6)
    same = np.isin(np.round(network.f), np.round(frequency))
    assert np.array_equal(np.round(network.f[same]), np.round(frequency))
    assert np.max(np.abs(thru - channel.sdd21(network)[same])) < 1e-6
    assert np.max(np.abs(crosstalk - channel.fext(network)[same])) < 1e-6
    assert np.max(np.abs(crosstalk + channel.fext(network)[same])) > 0.01


def test_differential_drive_fails_on_a_short_table(tmp_path, monkeypatch):
    def short(deck, folder):
        (folder / "transfers.txt").write_text("2e7 0.1 0 0.1 0 0 0 0 0\n4e7 0.1 0 0.1 0 0 0 0 0\n")

    monkeypatch.setattr(channel, "_ngspice", short)
    with pytest.raises(channel.ChannelDataError):
        channel.differential_sparameters(tmp_path, step=20e6)

    def garbled(deck, folder):
        (folder / "transfers.txt").write_text("frequency v(victim_vrx_p)\n")

    monkeypatch.setattr(channel, "_ngspice", garbled)
    with pytest.raises(channel.ChannelDataError):
        channel.differential_sparameters(tmp_path, step=20e6)


def test_pulse_response_rejects_bad_arguments(thru_fit):
    with pytest.raises(ValueError):
        channel.pulse_response(thru_fit, step=0)
    with pytest.raises(ValueError):
        channel.pulse_response(thru_fit, span=UI / 2)


# S-PARAMETER FILES


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.load(tmp_path / "absent.s8p")


@needs_ngspice
def test_deck_and_log_stay_in_the_run_folder(tmp_path_factory, touchstone):
    folder = touchstone.parent
    assert (folder / "sparameters.sp").is_file()
    assert (folder / "sparameters.log").is_file()


def test_missing_header_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.sparameters(tmp_path / "out.s8p", header=tmp_path / "absent.spice")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.s8p"
    path.write_text("# Hz S RI R 50\nthis is not a table of numbers\n")
    with pytest.raises(channel.ChannelDataError):
        channel.load(path)


@needs_ngspice
def test_truncated_file_fails(tmp_path, touchstone):
    lines = touchstone.read_text().splitlines()
    path = tmp_path / "truncated.s8p"
    path.write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    with pytest.raises(channel.ChannelDataError):
        channel.load(path)


@needs_ngspice
def test_doubled_file_fails(tmp_path, network):
    doubled = network.copy()
    doubled.s = 2 * network.s
    doubled.write_touchstone(str(tmp_path / "doubled"), skrf_comment=False)
    with pytest.raises(channel.ChannelDataError):
        channel.load(tmp_path / "doubled.s8p")


def test_two_port_file_fails(tmp_path):
    frequency = np.linspace(10e6, 8e9, 200)
    skrf.Network(frequency=frequency, s=np.zeros((200, 2, 2)), z0=50, f_unit="Hz").write_touchstone(
        str(tmp_path / "pair"), skrf_comment=False)
    path = tmp_path / "pair.s2p"
    with pytest.raises(channel.ChannelDataError):
        channel.load(path)
