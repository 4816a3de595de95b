# =============================================================================
# test_touchstone.py  Touchstone reader against scikit-rf and bad files
# =============================================================================

from pathlib import Path

import numpy as np
import pytest
import skrf

from yerdar.touchstone import TouchstoneError, read_s2p

SAMPLE = Path(__file__).parent / "cases" / "touchstone" / "ngspice_sample.s2p"


def write(folder, text, name="case.s2p"):
    path = Path(folder) / name
    path.write_text(text)
    return path


def sample_lines():
    return SAMPLE.read_text().splitlines(keepends=True)


# good files
def test_ngspice_sample_matches_scikit_rf():
    ours = read_s2p(SAMPLE)
    theirs = skrf.Network(str(SAMPLE))
    assert ours.z0 == 50.0
    assert ours.freq == pytest.approx([1e9, 38.25e9])
    assert ours.freq == pytest.approx(theirs.f, rel=1e-12)
    assert np.allclose(ours.s, theirs.s, rtol=0, atol=1e-12)
    assert ours.s[0, 1, 0] == pytest.approx(8.692826e-01 - 1.567317e-02j)
    assert ours.s[0, 1, 1] == pytest.approx(1.301757e-01 - 1.436708e-02j)


@pytest.mark.parametrize("form", ["ri", "ma", "db"])
def test_scikit_rf_written_file(tmp_path, form):
    rng = np.random.default_rng(7)
    s = rng.normal(size=(5, 2, 2)) + 1j * rng.normal(size=(5, 2, 2))
    ntwk = skrf.Network(frequency=skrf.Frequency(70, 80, 5, unit="GHz"), s=s, z0=50)
    ntwk.write_touchstone("case", dir=str(tmp_path), form=form)
    ours = read_s2p(tmp_path / "case.s2p")
    assert ours.freq == pytest.approx(ntwk.f, rel=1e-9)
    assert np.allclose(ours.s, skrf.Network(str(tmp_path / "case.s2p")).s, rtol=1e-9, atol=1e-12)
    assert np.allclose(ours.s, s, rtol=1e-6, atol=1e-9)


def test_port_order_and_units(tmp_path):
    text = "# ghz s ri r 75\n76.5 0.1 0 0.2 0 0.3 0 0.4 0\n"
    ours = read_s2p(write(tmp_path, text))
    assert ours.freq[0] == 76.5e9
    assert ours.z0 == 75.0
    assert ours.s[0, 0, 0] == 0.1 and ours.s[0, 1, 0] == 0.2
    assert ours.s[0, 0, 1] == 0.3 and ours.s[0, 1, 1] == 0.4


def test_span_tolerance():
    read_s2p(SAMPLE, fmin=1e9 * (1 + 1e-7), fmax=38.25e9 * (1 - 1e-7))
    with pytest.raises(TouchstoneError, match="starts"):
        read_s2p(SAMPLE, fmin=0.5e9)


# truncated files
def test_cut_mid_row(tmp_path):
    lines = sample_lines()
    cut = "".join(lines[:-1]) + lines[-1][:40]
    with pytest.raises(TouchstoneError, match="truncated"):
        read_s2p(write(tmp_path, cut))
    with pytest.raises(TouchstoneError, match="9"):
        read_s2p(write(tmp_path, cut + "\n"))


def test_cut_mid_token(tmp_path):
    lines = sample_lines()
    cut = "".join(lines[:-1]) + lines[-1].rstrip()[:-3]
    with pytest.raises(TouchstoneError, match="truncated"):
        read_s2p(write(tmp_path, cut))


def test_cut_at_row_boundary(tmp_path):
    path = write(tmp_path, "".join(sample_lines()[:-1]))
    assert len(read_s2p(path).freq) == 1
    with pytest.raises(TouchstoneError, match="ends at"):
        read_s2p(path, fmin=1e9, fmax=38.25e9)


# malformed files
def replace(tmp_path, old, new):
    text = SAMPLE.read_text()
    assert old in text
    return write(tmp_path, text.replace(old, new, 1))


@pytest.mark.parametrize("old, new, message", [
    ("1.301265e-01", "1.30x265e-01", "not a number"),
    ("1.301265e-01", "nan", "non-finite"),
    ("1.301265e-01", "inf", "non-finite"),
    ("# Hz S RI R 50\n", "", "option line"),
    ("# Hz S RI R 50\n", "# Hz S RI R 50\n# Hz S RI R 50\n", "second option"),
    ("# Hz S RI R 50", "# Hz Y RI R 50", "only S"),
    ("# Hz S RI R 50", "# Hz S RI Q 50", "unknown option"),
    ("3.825000e+10", "1.000000e+09", "does not increase"),
])
def test_malformed(tmp_path, old, new, message):
    with pytest.raises(TouchstoneError, match=message):
        read_s2p(replace(tmp_path, old, new))


def test_no_data_rows(tmp_path):
    with pytest.raises(TouchstoneError, match="no data"):
        read_s2p(write(tmp_path, "".join(sample_lines()[:5])))


def test_error_is_value_error():
    assert issubclass(TouchstoneError, ValueError)
