# =============================================================================
# test_touchstone.py  Touchstone reader and writer against scikit-rf and bad files
# =============================================================================

from pathlib import Path

import numpy as np
import pytest
import skrf

from yerdar.touchstone import TouchstoneError, read_s2p, read_snp, write_snp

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


#------------------------------------------------------------------------------
# N-port files
#------------------------------------------------------------------------------

def known(ports, points=5, seed=3):
    """Unequal values that show any swap of row and column or of real and imaginary."""
    rng = np.random.default_rng(seed)
    freq = np.linspace(0.1e9, 150e9, points)
    s = rng.uniform(-1, 1, (points, ports, ports)) + 1j * rng.uniform(-1, 1, (points, ports, ports))
    return freq, s


@pytest.mark.parametrize("ports", [1, 2, 3, 4, 5, 9])
def test_written_and_read_back(tmp_path, ports):
    freq, s = known(ports)
    path = tmp_path / f"case.s{ports}p"
    write_snp(path, freq, s, 50.0, ["known network"])
    ours = read_snp(path)
    theirs = skrf.Network(str(path))
    assert ours.z0 == 50.0
    assert ours.freq == pytest.approx(freq, rel=1e-11)
    assert np.abs(ours.s - s).max() < 1e-9
    assert theirs.f == pytest.approx(freq, rel=1e-11)
    assert np.abs(theirs.s - ours.s).max() < 1e-12
    assert np.all(theirs.z0 == 50.0)


def test_nine_port_layout(tmp_path):
    freq, s = known(9, points=2)
    path = tmp_path / "case.s9p"
    write_snp(path, freq, s)
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith(("!", "#"))]

    # each row of the matrix starts a line and holds 4, 4 and 1 pairs
    assert [len(row) for row in rows[:3]] == [9, 8, 2]
    assert len(rows) == 2 * 9 * 3
    assert float(rows[0][0]) == pytest.approx(0.1)
    assert float(rows[0][3]) == pytest.approx(s[0, 0, 1].real)
    assert float(rows[2][1]) == pytest.approx(s[0, 0, 8].imag)
    assert float(rows[3][0]) == pytest.approx(s[0, 1, 0].real)


def test_scikit_rf_nine_port(tmp_path):
    freq, s = known(9, points=4, seed=5)
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=50)
    network.write_touchstone("case", dir=str(tmp_path), form="ri")
    ours = read_snp(tmp_path / "case.s9p")
    assert ours.freq == pytest.approx(freq, rel=1e-9)
    assert np.abs(ours.s - s).max() < 1e-9


def test_swapped_ports_in_file(tmp_path):
    freq, s = known(3)
    order = [2, 0, 1]
    write_snp(tmp_path / "straight.s3p", freq, s)
    write_snp(tmp_path / "swapped.s3p", freq, s[:, order][:, :, order])
    straight = read_snp(tmp_path / "straight.s3p")
    swapped = read_snp(tmp_path / "swapped.s3p")
    assert swapped.s[:, 0, 1] == pytest.approx(straight.s[:, 2, 0])
    assert swapped.s[:, 1, 2] == pytest.approx(straight.s[:, 0, 1])
    assert np.abs(swapped.s - straight.s).max() > 0.1


def test_two_port_agrees_with_s2p_reader():
    assert np.array_equal(read_snp(SAMPLE).s, read_s2p(SAMPLE).s)


# refused files
def nine_port_lines(tmp_path):
    freq, s = known(9, points=3)
    path = tmp_path / "good.s9p"
    write_snp(path, freq, s)
    return path.read_text().splitlines(keepends=True)


def cut_mid_line(lines):
    """The last line cut after its first value."""
    last = lines[-1]
    return "".join(lines[:-1]) + last[:last.index(last.split()[0]) + len(last.split()[0])]


@pytest.mark.parametrize("change, message", [
    (lambda lines: "".join(lines[:-1]), "stops after 26 of its 27 lines"),
    (lambda lines: "".join(lines[:-14]), "stops after 13 of its 27 lines"),
    (cut_mid_line, "truncated"),
    (lambda lines: cut_mid_line(lines) + "\n", "line 27 of a 9-port"),
    (lambda lines: "".join(lines[:10] + lines[11:]), "values"),
    (lambda lines: "".join(lines[:10] + [lines[10].rstrip() + " 0.5\n"] + lines[11:]), "values"),
    (lambda lines: "".join(lines).replace("e-01", "e-0l", 1), "not a number"),
    (lambda lines: "".join(lines[:5] + [lines[5].replace(lines[5].split()[1], "nan")] + lines[6:]),
     "non-finite"),
    (lambda lines: "".join(lines[:1]), "no data"),
    (lambda lines: "".join(lines[1:]), "option line"),
    (lambda lines: "".join(lines[:1] + lines), "second option"),
    (lambda lines: "".join(lines).replace("# GHz S RI", "# GHz Z RI"), "only S"),
])
def test_nine_port_refused(tmp_path, change, message):
    text = change(nine_port_lines(tmp_path))
    path = tmp_path / "bad.s9p"
    path.write_text(text)
    with pytest.raises(TouchstoneError, match=message):
        read_snp(path)


def test_frequency_order_refused(tmp_path):
    lines = nine_port_lines(tmp_path)
    first, second = lines[1:28], lines[28:55]
    path = tmp_path / "bad.s9p"
    path.write_text("".join(lines[:1] + second + first + lines[55:]))
    with pytest.raises(TouchstoneError, match="does not increase"):
        read_snp(path)


def test_port_count_must_agree(tmp_path):
    freq, s = known(3)
    write_snp(tmp_path / "case.s3p", freq, s)
    with pytest.raises(TouchstoneError, match="says 3 ports"):
        read_snp(tmp_path / "case.s3p", ports=4)
    renamed = tmp_path / "case.s4p"
    renamed.write_text((tmp_path / "case.s3p").read_text())
    with pytest.raises(TouchstoneError):
        read_snp(renamed)
    (tmp_path / "case.txt").write_text((tmp_path / "case.s3p").read_text())
    with pytest.raises(TouchstoneError, match="no port count"):
        read_snp(tmp_path / "case.txt")
    assert read_snp(tmp_path / "case.txt", ports=3).s.shape == (5, 3, 3)


@pytest.mark.parametrize("change, message", [
    ("name", "must be named .s3p"),
    ("shape", "points by ports by ports"),
    ("nan", "non-finite"),
    ("order", "increase"),
    ("z0", "positive"),
])
def test_writer_refuses(tmp_path, change, message):
    freq, s = known(3)
    path, z0 = tmp_path / "case.s3p", 50.0
    if change == "name":
        path = tmp_path / "case.s2p"
    elif change == "shape":
        s = s[:, :, :2]
    elif change == "nan":
        s[2, 1, 1] = np.nan
    elif change == "order":
        freq = freq[::-1]
    elif change == "z0":
        z0 = 0.0
    with pytest.raises(TouchstoneError, match=message):
        write_snp(path, freq, s, z0)
    assert not path.exists()
