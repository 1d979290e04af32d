import json
import os
import sys
from pathlib import Path

import cocotb

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from closed_loop import Loop, main_code, start_clock  # noqa: E402
from model import blocks  # noqa: E402
from model.plant import Plant  # noqa: E402

TRACK = 0x5
FAILED = (0x9, 0xA, 0xC)
BRING_UP_WORDS = 24000  # reset, trim, acquire, adapt and centre, each within its own time-out
TRACK_WORDS = 2048
SEED = 11
OFFSETS = (0, 100, -100)  # ppm of the reference against the transmitter, unless TRAIN_OFFSETS lists others


@cocotb.test()
async def train(dut):
    """rx_logic brought up on the plant of one corner's block record, at 0 and +-100 ppm."""
    start_clock(dut)
    figures = blocks.load(os.environ["TRAIN_RECORD"])
    results = {}
    offsets = [int(ppm) for ppm in os.environ["TRAIN_OFFSETS"].split(",")] if "TRAIN_OFFSETS" in os.environ else OFFSETS
    for ppm in offsets:
        loop = Loop(dut)
        plant = Plant(figures, SEED, ppm)
        await loop.reset(plant, 0, None, (("MAIN", main_code(figures)),))
        words = await loop.run(BRING_UP_WORDS, lambda status, _: status & 0xF in (TRACK, *FAILED))
        entry = {"status": int(dut.rdata.value) & 0xF, "words": words}

        # TRACK
        if entry["status"] == TRACK:
            await loop.write("PRBS_ERRORS", 0)
            await loop.write("PRBS_WORDS", 0)
            phases = []
            for _ in range(TRACK_WORDS):
                await loop.step()
                phases.append(plant.locked_phase())
            entry["errors"] = (await loop.read("PRBS_ERRORS"))[0]
            entry["compared"] = (await loop.read("PRBS_WORDS"))[0]
            entry["phases"] = phases
            entry["peak"] = plant.peak
        entry["codes"] = loop.codes()
        results[str(ppm)] = entry
    Path(os.environ["TRAIN_RESULTS"]).write_text(json.dumps(results))
