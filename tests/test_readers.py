# ------------------------------------------------------------------------------
# test_readers.py
# wrdata and CSV readers on good, garbled and missing files
# ------------------------------------------------------------------------------

import importlib.util
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from hyatune import measure, readers

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------ good files
def test_paired_wrdata_reads_17_ghz():
    time, (outp, outn) = readers.read_wrdata(CASES / "sine_pair.txt", 2)
    assert time.size == outp.size == outn.size > 200
    assert outp + outn == pytest.approx(4.6, abs=1e-7)
    assert measure.frequency(time, outp - outn) == pytest.approx(17e9, rel=1e-3)


def test_single_scale_with_titles():
    time, (outp, outn) = readers.read_wrdata(CASES / "sine_single.txt", 2, single_scale=True)
    paired_time, (paired_outp, _) = readers.read_wrdata(CASES / "sine_pair.txt", 2)
    assert time.size == 20
    assert time == pytest.approx(paired_time[:20], abs=0)
    assert outp == pytest.approx(paired_outp[:20], abs=0)


def test_complex_vector():
    freq, (response,) = readers.read_wrdata(CASES / "pole_complex.txt", 1, complex_values=True)
    assert np.iscomplexobj(response)
    assert response == pytest.approx(1 / (1 + 1j * freq / 1e9), rel=1e-7)


def test_csv_with_titles():
    time, outp = readers.read_csv(CASES / "sine.csv")
    assert time.size == 20
    assert outp[1] == pytest.approx(2.338095)


# ------------------------------------------------------------------ wrong layout
def test_complex_file_read_as_real_is_refused():
    with pytest.raises(measure.BadInput, match="3 columns"):
        readers.read_wrdata(CASES / "pole_complex.txt", 1)


def test_wrong_vector_count_is_refused():
    with pytest.raises(measure.BadInput, match="4 columns where 3"):
        readers.read_wrdata(CASES / "sine_pair.txt", 3)
    with pytest.raises(measure.BadInput, match="columns"):
        readers.read_csv(CASES / "sine_three.csv")


def test_single_scale_file_read_as_paired_is_refused():
    with pytest.raises(measure.BadInput, match="scale columns differ"):
        readers.read_wrdata(CASES / "sine_scales.txt", 2)
    time, values = readers.read_wrdata(CASES / "sine_scales.txt", 3, single_scale=True)
    assert values.shape == (3, 20)


# ------------------------------------------------------------------ damaged files
@pytest.mark.parametrize("name, words", [
    ("sine_truncated.txt", "cut off"),
    ("sine_short_last.txt", "3 columns"),
    ("sine_ragged.txt", "columns"),
    ("sine_token.txt", "not a number"),
    ("empty.txt", "empty"),
])
def test_damaged_wrdata_fails_naming_the_file(name, words):
    with pytest.raises(measure.BadInput) as caught:
        readers.read_wrdata(CASES / name, 2)
    assert str(CASES / name) in str(caught.value)
    assert words in str(caught.value)


@pytest.mark.parametrize("name, words", [
    ("sine_truncated.csv", "cut off"),
    ("sine_token.csv", "not a number"),
    ("empty.txt", "empty"),
])
def test_damaged_csv_fails_naming_the_file(name, words):
    with pytest.raises(measure.BadInput) as caught:
        readers.read_csv(CASES / name)
    assert str(CASES / name) in str(caught.value)
    assert words in str(caught.value)


def test_missing_file_fails_naming_the_file(tmp_path):
    missing = tmp_path / "osc.txt"
    for read in (lambda: readers.read_wrdata(missing, 4), lambda: readers.read_csv(missing)):
        with pytest.raises(measure.BadInput) as caught:
            read()
        assert str(missing) in str(caught.value)
        assert "no such file" in str(caught.value)


def test_title_without_data_fails(tmp_path):
    path = tmp_path / "titles.txt"
    path.write_text(" time            v(outp)        \n")
    with pytest.raises(measure.BadInput, match="no data"):
        readers.read_wrdata(path, 1)


def test_non_finite_value_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" 0.0 1.0 \n 1.0 nan \n")
    with pytest.raises(measure.BadInput, match="finite"):
        readers.read_wrdata(path, 1)


# ------------------------------------------------------------------ the files themselves
def test_cases_match_their_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.main(tmp_path)
    for made in tmp_path.iterdir():
        assert made.read_bytes() == (CASES / made.name).read_bytes(), made.name


def test_layout_matches_ngspice(tmp_path):
    # ngspice must be on the path; the test fails rather than skips without it
    assert shutil.which("ngspice"), "ngspice is not on the path"
    deck = tmp_path / "layout.sp"
    deck.write_text("\n".join([
        "* wrdata layout",
        "v1 a 0 dc 0 sin(0 1 1g) ac 1",
        "r1 a b 1k",
        "c1 b 0 1p",
        ".control",
        "tran 10p 2n",
        "wrdata paired.txt v(a) v(b)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata single.txt v(a) v(b)",
        "unset wr_singlescale",
        "unset wr_vecnames",
        "ac dec 5 1e6 1e10",
        "wrdata complex.txt v(b)",
        ".endc",
        ".end",
    ]) + "\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)

    time, (source, _) = readers.read_wrdata(tmp_path / "paired.txt", 2)
    assert source == pytest.approx(np.sin(2 * np.pi * 1e9 * time), abs=1e-6)
    single_time, (single_source, _) = readers.read_wrdata(tmp_path / "single.txt", 2, single_scale=True)
    assert single_time == pytest.approx(time, abs=0)
    assert single_source == pytest.approx(source, abs=0)
    freq, (response,) = readers.read_wrdata(tmp_path / "complex.txt", 1, complex_values=True)
    assert response == pytest.approx(1 / (1 + 2j * np.pi * freq * 1e-9), rel=1e-6)
