import cocotb
import numpy as np
from cocotb.triggers import Timer


def reference(word, err, previous_bit, thr_sign):
    """Votes written from the formulas in +-1 arithmetic."""
    bits = [previous_bit] + [(word >> i) & 1 for i in range(20)]
    symbol = [2 * b - 1 for b in bits]  # symbol[i + 1] is d of serial bit i
    wanted = -1 if thr_sign else 1
    phase = pre = post = level = hits = 0
    for j in range(5):
        k = 4 * j + 1
        if symbol[k] != wanted:
            continue
        e = 1 if (err >> j) & 1 else -1
        phase += e * (symbol[k - 1] - symbol[k + 1]) // 2
        pre += e * symbol[k + 1]
        post += e * symbol[k - 1]
        beyond = e * symbol[k] > 0
        level += 1 if beyond else -1
        hits += 0 if beyond else 1
    return phase, pre, post, level, hits


async def apply(dut, word, err, previous_bit, thr_sign):
    dut.word.value = word
    dut.err.value = err
    dut.previous_bit.value = previous_bit
    dut.thr_sign.value = thr_sign
    await Timer(1, unit="ns")
    return (dut.phase_vote.value.to_signed(), dut.pre_vote.value.to_signed(), dut.post_vote.value.to_signed(),
            dut.thr_vote.value.to_signed(), int(dut.hits.value))


@cocotb.test()
async def hand_cases(dut):
    # Sample 0 only: d_(k-1) = +1 (previous bit), d_k = +1, d_(k+1) = -1, error high.
    word = 0b00001
    assert await apply(dut, word, 0b00001, 1, 0) == (1, -1, 1, 1, 0)
    # Same bits, error low: the signs turn and the sample is a hit.
    assert await apply(dut, word, 0b00000, 1, 0) == (-1, 1, -1, -1, 1)
    # Negative threshold: every sample but the first has d_k = -1, with equal neighbours.
    assert await apply(dut, word, 0b11110, 1, 1) == (0, -4, -4, -4, 4)
    # Sample 1 (bit 4) alone, previous bit 3 low and next bit 5 high, error high.
    word = 0b0110000
    assert await apply(dut, word, 0b00010, 0, 0) == (-1, 1, -1, 1, 0)


@cocotb.test()
async def random_against_reference(dut):
    rng = np.random.default_rng(7)
    for _ in range(600):
        word = int(rng.integers(0, 1 << 20))
        err = int(rng.integers(0, 32))
        previous_bit = int(rng.integers(0, 2))
        thr_sign = int(rng.integers(0, 2))
        assert await apply(dut, word, err, previous_bit, thr_sign) == reference(word, err, previous_bit, thr_sign)
