import cocotb
from cocotb.triggers import FallingEdge

from unit_start import start_unit

CENTRE = 4
TRACK = 5
FAILED_CENTRE = 0xC


async def start(dut, half_range=20):
    await start_unit(dut, dict(run=1, idle_req=0, trim_done=0, trim_failed=0, phase_vote=0, hits=0, thr=32,
                               lock_limit=48, centre_fraction=5, centre_half_range=half_range, hit_limit=0,
                               resume_words=64))


async def centre(dut, early, late, words=9000):
    """Run to the end of centring on an eye that passes from early to late steps of the sweep's start.

    The code's position is followed from the sequencer's step commands, and every sample counts as a
    hit outside the eye. Returns the final status and the position in steps from where centring began.
    """
    dut.trim_done.value = 1
    position = None
    for _ in range(words):
        await FallingEdge(dut.wclk)
        status = int(dut.status.value)
        if status == CENTRE and position is None:
            position = 0.0
        if position is not None:
            position += int(dut.command.value.to_signed()) + 0.5 * int(dut.half_step.value)
            dut.hits.value = 0 if early <= position <= late else 3
        if status in (TRACK, FAILED_CENTRE):
            break
    return status, position


@cocotb.test()
async def sweep_finds_the_middle(dut):
    # Both sweeps must find the edges exactly on a noise-free eye, and the half step must put the code
    # on the middle of an odd span.
    await start(dut)
    status, position = await centre(dut, -13, 6)
    assert status == TRACK, status
    assert position == -3.5, position
    # the second sweep starts half a step inside the eye's middle, so its edges are whole steps
    first, last = int(dut.centre_first.value.to_signed()), int(dut.centre_last.value.to_signed())
    assert (first, last) == (-9, 9), (first, last)


@cocotb.test()
async def closed_eye_fails_in_centre(dut):
    await start(dut)
    status, _ = await centre(dut, 3, 9)
    assert status == FAILED_CENTRE, status
