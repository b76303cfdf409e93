import importlib.util
from math import comb
from pathlib import Path

import numpy as np
import pytest

from benches import decimator as bench
from model import decimator

FULL = 2**21
CASES = Path(__file__).parent / "cases" / "decimator"


def stretch(bits, low=5, idle_bit=0):
    return [0] * low + [1] * len(bits), [idle_bit] * low + list(bits)


def test_impulse_response():
    response = decimator.impulse_response()
    assert len(response) == 382
    assert response.sum() == 128**3
    assert response[0] == 1 and response[127] == comb(129, 2)
    assert response[200] == comb(202, 2) - 3 * comb(74, 2)
    assert (response == response[::-1]).all()


def test_all_ones():
    words = decimator.decimate(*stretch([1] * 1000))
    assert [w.clock for w in words] == [5 + 127, 5 + 255, 5 + 383, 5 + 511, 5 + 639, 5 + 767, 5 + 895]
    assert words[0].word == comb(128, 3)
    assert words[1].word == comb(256, 3) - 3 * comb(128, 3)
    assert [w.word for w in words[2:]] == [FULL] * 5
    assert [w.valid for w in words] == [False, False] + [True] * 5
    assert [w.first for w in words] == [False, False, True] + [False] * 4


def test_all_zeros():
    words = decimator.decimate(*stretch([0] * 1000, idle_bit=1))
    assert [w.word for w in words] == [0] * 7


@pytest.mark.parametrize("phase", [0, 1])
def test_alternating_bits_give_half_scale(phase):
    bits = [(n + phase) % 2 for n in range(1000)]
    words = decimator.decimate(*stretch(bits))
    assert [w.word for w in words[2:]] == [FULL // 2] * 5


def test_impulse_lands_on_the_taps():
    bits = [0] * 700
    bits[200] = 1
    words = decimator.decimate(*stretch(bits))
    # the word at the 128 j-th sample ends its window at sample 128 j - 3
    assert [w.word for w in words] == [0, comb(55, 2), comb(183, 2) - 3 * comb(55, 2), comb(74, 2), 0]


def test_newest_two_samples_wait_for_the_next_word():
    for sample, first_word, second_word in ((125, 1, comb(130, 2) - 3), (126, 0, comb(129, 2)), (127, 0, comb(128, 2))):
        bits = [0] * 300
        bits[sample] = 1
        words = decimator.decimate(*stretch(bits))
        assert (words[0].word, words[1].word) == (first_word, second_word)


def test_wake_restarts_count_and_flags():
    run = [0] * 3 + [1] * 300 + [0] * 10 + [1] * 384 + [0] * 4 + [1] * 600
    y = [1] * len(run)
    words = decimator.decimate(run, y)
    assert [w.clock for w in words] == [130, 258, 440, 568, 696, 828, 956, 1084, 1212]
    assert [w.first for w in words] == [False, False, False, False, True, False, False, True, False]
    assert [w.valid for w in words] == [False, False, False, False, True, False, False, True, True]
    # y was 1 while run was low, and the cleared filter ignores it
    assert words[2].word == words[5].word == comb(128, 3)


def test_short_stretch_gives_no_third_word():
    assert len(decimator.decimate(*stretch([1] * 383))) == 2
    assert len(decimator.decimate(*stretch([1] * 384))) == 3
    assert decimator.decimate([0] * 1000, [1] * 1000) == []


def test_bad_records_fail():
    with pytest.raises(decimator.BadCase):
        decimator.decimate([1, 1, 1], [0, 2, 1])
    with pytest.raises(decimator.BadCase):
        decimator.decimate([1, 1], [0, 1, 1])


def test_case_round_trip(tmp_path):
    run, y = stretch([1, 0, 1, 1])
    decimator.write_case(tmp_path / "a.txt", run, y, "four bits")
    read_run, read_y = decimator.read_case(tmp_path / "a.txt")
    assert list(read_run) == run and list(read_y) == y


@pytest.mark.parametrize("text", [
    "",
    "0 0\n1 1\n",
    "# made by someone else\n0 0\n",
    "# made by tests/cases/decimator/generate.py: x\n",
    "# made by tests/cases/decimator/generate.py: x\n0 0\n1 2\n",
    "# made by tests/cases/decimator/generate.py: x\n0 0\n1\n",
    "# made by tests/cases/decimator/generate.py: x\n0 0\n1 1 0\n",
    "# made by tests/cases/decimator/generate.py: x\n0 0\nrun y\n",
])
def test_garbled_case_fails(tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(decimator.BadCase):
        decimator.read_case(tmp_path / "bad.txt")


def test_missing_case_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        decimator.read_case(tmp_path / "none.txt")


def test_committed_cases_are_the_generators(tmp_path):
    spec = importlib.util.spec_from_file_location("generate", CASES / "generate.py")
    generate = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generate)
    generate.main(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.glob("*.txt"))
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text()


@pytest.mark.parametrize("name, dc", [("dc_minus_half", -0.5), ("dc_zero", 0.0), ("dc_plus_half", 0.5)])
def test_dc_cases_decode_to_their_level(name, dc):
    words = [w.word for w in decimator.decimate(*decimator.read_case(CASES / f"{name}.txt")) if w.valid]
    assert np.mean(words) == pytest.approx((1 + dc) / 2 * FULL, abs=0.002 * FULL)


def test_bench_reads_its_figures():
    assert bench.figures("words = 3\nfailures = 0\nfinished\n", ("failures", "words")) == {"failures": 0, "words": 3}


@pytest.mark.parametrize("text", [
    "failures = 0\nwords = 3\n",
    "failures = 0\nfinished\n",
    "failures = 0\nfailures = 1\nwords = 3\nfinished\n",
    "failures = -1\nwords = 3\nfinished\n",
])
def test_bench_output_without_its_lines_fails(text):
    with pytest.raises(bench.BenchError):
        bench.figures(text, ("failures", "words"))
