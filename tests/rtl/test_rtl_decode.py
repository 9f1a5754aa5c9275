import math

import pytest

from laokeen import law_decode as decode
from laokeen import pkdet_table

# codes of the default tables: baselines near zero, a reference reading 20% high on the die
BASE = {(0, 0): 9, (0, 1): 7, (1, 0): 8, (1, 1): 9, (2, 0): 8, (2, 1): 8}


def reference_mv_of(code, pol):
    return 1e3 * (decode.code_centre(code) - decode.code_centre(BASE[(0, pol)]))


REFERENCE_CODES = {pol: min(range(BASE[(0, pol)] + 1, 63),
                            key=lambda code: abs(reference_mv_of(code, pol) - 1.2 * pkdet_table.REFERENCE[(0, pol)]))
                   for pol in (0, 1)}


def reference_mv(pol):
    return reference_mv_of(REFERENCE_CODES[pol], pol)


def run(icarus, vectors, reference=True):
    lines = [f"1 {REFERENCE_CODES[pol]} {BASE[(0, pol)]} 0 {pol}" for pol in (0, 1)] if reference else []
    lines += [f"0 {code} {base} {rng} {pol}" for code, base, rng, pol in vectors]
    text = icarus.run("tb_pk_decode.sv", "tb_pk_decode", files={"vectors.txt": "\n".join(lines) + "\n"})
    rows = [tuple(int(field) for field in row.split(","))
            for row in icarus.figures(text, ["result", "finished"])["result"]]
    if len(rows) != len(lines):
        raise RuntimeError(f"{len(rows)} results for {len(lines)} vectors")
    split = 2 if reference else 0
    return rows[:split], rows[split:]


CASES = [(code, BASE[(rng, pol)], rng, pol)
         for code, rng, pol in [(30, 0, 0), (40, 0, 1), (52, 0, 0), (24, 1, 0), (45, 1, 1), (34, 2, 0), (60, 2, 1),
                                (62, 2, 0), (12, 0, 0)]]


def test_decode_matches_the_reference_decode(icarus):
    scales, rows = run(icarus, CASES)
    assert all(row[6] == 0 for row in scales)
    for (code, base, rng, pol), row in zip(CASES, rows):
        expected = decode.decode(code, base, rng, pol, reference_mv(pol))
        got = row[5] / 16
        assert row[6] == 0
        assert got == pytest.approx(expected, rel=3e-3, abs=0.1), (code, base, rng, pol)


def test_decode_known_answer_before_any_reference(icarus):
    # 9 mV less 1 mV of tap is 8 mV, on the second segment of the range 0 law
    (p1, r1), (p2, r2) = pkdet_table.LAW[(0, 0)][1:3]
    assert r1 < 8.0 < r2
    _, rows = run(icarus, [(12, 8, 0, 0)], reference=False)
    assert rows[0][5] / 16 == pytest.approx(p1 + (8.0 - r1) * (p2 - p1) / (r2 - r1), abs=0.07)


def test_reference_scale_moves_the_result(icarus):
    # a die whose reference reads high must read its pilots lower than the tt law alone
    _, rows = run(icarus, [CASES[0]])
    plain = decode.decode(*CASES[0])
    assert rows[0][5] / 16 < 0.95 * plain


def test_special_codes(icarus):
    vectors = [(40, 0, 0, 0), (30, 63, 0, 0), (63, 8, 2, 0), (63, 9, 0, 0), (5, 9, 0, 0), (9, 9, 1, 1)]
    _, rows = run(icarus, vectors)
    # a baseline at code 0 or at the top is flagged
    assert rows[0][6] == 1 and rows[1][6] == 1
    with pytest.raises(ValueError):
        decode.decode(40, 0, 0, 0)
    # top code in range 2 is over range and reads as the largest value
    assert rows[2][6] == 0 and rows[2][5] == 0xFFFF
    # top code in a range with a lower-gain range left must not be decoded
    assert rows[3][6] == 1
    # readings at or below the baseline are no pilot
    assert rows[4][5] == 0 and rows[4][6] == 0
    assert rows[5][5] == 0 and rows[5][6] == 0


def run_ops(icarus, ops):
    """Scale ops and decodes in the order given, as (op, code, base, range, polarity)."""
    lines = [" ".join(str(field) for field in op) for op in ops]
    text = icarus.run("tb_pk_decode.sv", "tb_pk_decode", files={"vectors.txt": "\n".join(lines) + "\n"})
    rows = [tuple(int(field) for field in row.split(",")) for row in icarus.figures(text, ["result"])["result"]]
    if len(rows) != len(ops):
        raise RuntimeError(f"{len(rows)} results for {len(ops)} vectors")
    return rows


def scale_of(code, pol, base=None):
    """Reference scale by the tt law for a reference code over a baseline, the polarity's range 0 one by default."""
    base = BASE[(0, pol)] if base is None else base
    reading = 1e3 * (decode.code_centre(code) - decode.code_centre(base))
    law = pkdet_table.LAW[(0, pol)]
    return decode.invert(law, pkdet_table.REFERENCE[(0, pol)]) / decode.invert(law, reading)


PILOT = (30, BASE[(0, 0)], 0, 0)
# reference codes at the window's edges, found from the tables so that they follow a new table
ABOVE_BASE = range(BASE[(0, 0)] + 1, 63)
HIGH_IN = min(code for code in ABOVE_BASE if scale_of(code, 0) <= 2.0)
HIGH_OUT = HIGH_IN - 1
GOOD = min(ABOVE_BASE, key=lambda code: abs(scale_of(code, 0) - 0.9))
LOW_IN = max(code for code in ABOVE_BASE if scale_of(code, 0) >= 0.5)
# with the law's reference high in the string, no code under the top one may read below the window
LOW, LOW_BASE = next(((code, base) for base in range(1, BASE[(0, 0)] + 1) for code in range(62, base, -1)
                      if scale_of(code, 0, base) < 0.5), (None, None))
LOW_CASES = [] if LOW is None else [(LOW, LOW_BASE)]


def test_window_codes_lie_where_the_tests_need_them():
    assert scale_of(HIGH_IN, 0) <= 2.0 < scale_of(HIGH_OUT, 0)
    if LOW is None:
        assert scale_of(62, 0, 1) >= 0.5
    else:
        assert scale_of(LOW_IN, 0) >= 0.5 > scale_of(LOW, 0, LOW_BASE)
    assert 0.85 < scale_of(GOOD, 0) < 0.95


@pytest.mark.parametrize("reference", [HIGH_IN, LOW_IN])
def test_reference_inside_the_window_scales(icarus, reference):
    rows = run_ops(icarus, [(1, reference, BASE[(0, 0)], 0, 0), (0, *PILOT)])
    assert rows[0][6] == 0
    expected = decode.decode(*PILOT) * scale_of(reference, 0)
    assert rows[1][5] / 16 == pytest.approx(expected, rel=3e-3, abs=0.1)


# above 2.0, below 0.5, at the baseline, under it and at the top code
@pytest.mark.parametrize("reference, base", [(HIGH_OUT, BASE[(0, 0)]), *LOW_CASES,
                                             (BASE[(0, 0)], BASE[(0, 0)]), (5, BASE[(0, 0)]), (63, BASE[(0, 0)])])
def test_reference_outside_the_window_falls_back_to_scale_one(icarus, reference, base):
    # a good reference first, so the fallback must also undo a scale already held
    ops = [(1, GOOD, BASE[(0, 0)], 0, 0), (0, *PILOT), (1, reference, base, 0, 0), (0, *PILOT)]
    rows = run_ops(icarus, ops)
    assert rows[0][6] == 0 and rows[2][6] == 1
    assert rows[1][5] / 16 == pytest.approx(decode.decode(*PILOT) * scale_of(GOOD, 0), rel=3e-3, abs=0.1)
    assert rows[3][5] / 16 == pytest.approx(decode.decode(*PILOT), rel=3e-3, abs=0.1)


def test_window_is_held_per_polarity(icarus):
    negative = (40, BASE[(0, 1)], 0, 1)
    ops = [(1, GOOD, BASE[(0, 0)], 0, 0), (1, 63, BASE[(0, 1)], 0, 1), (0, *PILOT), (0, *negative)]
    rows = run_ops(icarus, ops)
    assert (rows[0][6], rows[1][6]) == (0, 1)
    assert rows[2][5] / 16 == pytest.approx(decode.decode(*PILOT) * scale_of(GOOD, 0), rel=3e-3, abs=0.1)
    assert rows[3][5] / 16 == pytest.approx(decode.decode(*negative), rel=3e-3, abs=0.1)


# the same references through decode.py: its window must refuse exactly those that the logic refuses
@pytest.mark.parametrize("reference, base", [(HIGH_OUT, BASE[(0, 0)]), (HIGH_IN, BASE[(0, 0)]), (GOOD, BASE[(0, 0)]),
                                             (LOW_IN, BASE[(0, 0)]), *LOW_CASES, (BASE[(0, 0)], BASE[(0, 0)]),
                                             (5, BASE[(0, 0)]), (63, BASE[(0, 0)])])
def test_reference_decode_agrees_with_the_logic(icarus, reference, base):
    rows = run_ops(icarus, [(1, reference, base, 0, 0), (0, *PILOT)])
    reading = math.inf if reference == 63 else 1e3 * (decode.code_centre(reference) - decode.code_centre(base))
    scale, accepted = decode.reference_scale(reading, 0)
    assert rows[0][6] == (0 if accepted else 1)
    assert rows[1][5] / 16 == pytest.approx(decode.decode(*PILOT, reading), rel=3e-3, abs=0.1)
    assert rows[1][5] / 16 == pytest.approx(decode.decode(*PILOT) * scale, rel=3e-3, abs=0.1)
