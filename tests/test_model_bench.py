# =============================================================================
# test_model_bench.py  Decks of the model bench
# =============================================================================

from pathlib import Path

import pytest

from yerdar import model_bench
from yerdar.model import ModelError

ROOT = Path(__file__).resolve().parents[1]


def test_step_count_of_the_stage_deck():
    assert model_bench.step_count(ROOT/"benches"/"model_compression.sp") == 10
    assert model_bench.FIRST_BATCH < 8


def test_step_count_needs_its_line(tmp_path):
    path = tmp_path/"deck.sp"
    path.write_text("Yerdar model stage compression\n.control\nlet powers = 1\n.endc\n.end\n")
    with pytest.raises(ModelError, match="compose powers values"):
        model_bench.step_count(path)


@pytest.mark.parametrize("bench", sorted(model_bench.TITLE))
def test_every_deck_opens_with_its_title(bench):
    first = (ROOT/"benches"/f"{bench}.sp").read_text().splitlines()[0]
    assert first == model_bench.TITLE[bench]


def test_deck_with_a_wrong_title_refused(tmp_path):
    (tmp_path/"benches").mkdir()
    (tmp_path/"benches"/"model_check.sp").write_text("Some other deck\n.end\n")
    with pytest.raises(ModelError, match="title"):
        model_bench.deck(tmp_path, tmp_path, "model_check", [])
