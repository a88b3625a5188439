import numpy as np
import pytest

from conftest import CASES, write_ascii_raw
from iselna.rawfile import RawFileError, read_plot, read_raw


# BINARY AGAINST ASCII

def test_binary_and_ascii_agree(run_deck):
    folder = run_deck("pi_pad.cir")
    binary = read_plot(folder / "pad.raw")
    ascii_ = read_plot(folder / "pad_ascii.raw")

    assert binary.plotname == ascii_.plotname == "SP Analysis"
    assert binary.is_complex and ascii_.is_complex
    assert binary.names() == ascii_.names()
    assert binary.points == ascii_.points == 1000
    for name in binary.names():
        np.testing.assert_allclose(binary[name], ascii_[name], rtol=1e-13, atol=1e-300)


def test_lookup_keeps_case_and_ignores_it(run_deck):
    plot = read_plot(run_deck("pi_pad.cir") / "pad.raw")
    assert "s_2_1" in plot.vectors
    assert plot["S_2_1"] is plot["s_2_1"]
    assert np.real(plot["FREQUENCY"][0]) == pytest.approx(0.1e9)
    with pytest.raises(KeyError):
        plot["s_3_1"]


def test_several_plots_in_one_file(run_deck, tmp_path):
    plots = read_raw(run_deck("resistor_noise.cir") / "noise.raw")
    assert [plot.plotname for plot in plots] == ["Noise Spectral Density Curves",
                                                 "Integrated Noise"]
    assert [plot.points for plot in plots] == [3, 1]
    assert not plots[0].is_complex

    with pytest.raises(RawFileError, match="2 plots"):
        read_plot(tmp_path / "noise.raw")
    assert read_plot(tmp_path / "noise.raw", "integrated").plotname == "Integrated Noise"


def test_concatenated_ascii_plots(run_deck, tmp_path):
    text = (run_deck("pi_pad.cir") / "pad_ascii.raw").read_bytes()
    (tmp_path / "twice.raw").write_bytes(text + text)
    first, second = read_raw(tmp_path / "twice.raw")
    np.testing.assert_array_equal(first["s_1_1"], second["s_1_1"])


def test_names_with_spaces_and_repeats(tmp_path):
    path = write_ascii_raw(tmp_path / "names.raw", "Noise Spectral Density Curves",
                           {"frequency": [24e9], "onoise_n.x1_body 1/f noise": [2.0],
                            "onoise_n.m1_flicker": [3.0], "onoise_n.m1_flicker ": [5.0]})
    text = path.read_text().replace("onoise_n.m1_flicker \t", "onoise_n.m1_flicker\t")
    path.write_text(text)
    plot = read_plot(path)
    assert plot["onoise_n.x1_body 1/f noise"][0] == 2.0
    assert plot["onoise_n.m1_flicker"][0] == 3.0
    assert plot["onoise_n.m1_flicker#2"][0] == 5.0


# BROKEN INPUTS

def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "empty.raw")


def test_garbled_header_case_fails():
    with pytest.raises(RawFileError, match="variable count"):
        read_raw(CASES / "garbled_header.txt")


@pytest.mark.parametrize("old, new, message", [
    (b"Flags: complex", b"Flags: quaternion", "flag"),
    (b"No. Points: 1000", b"", "no. points"),
    (b"Variables:\n", b"Vars:\n", "unknown header"),
    (b"\t3\ts_2_1\ts-param", b"\t7\ts_2_1\ts-param", "variable line"),
    (b"Binary:", b"Octal:", "expected 'Binary:'"),
])
def test_garbled_binary_header_fails(run_deck, tmp_path, old, new, message):
    data = (run_deck("pi_pad.cir") / "pad.raw").read_bytes()
    assert old in data
    (tmp_path / "garbled.raw").write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError, match=message):
        read_raw(tmp_path / "garbled.raw")


def test_leading_junk_fails(run_deck, tmp_path):
    data = (run_deck("pi_pad.cir") / "pad.raw").read_bytes()
    (tmp_path / "junk.raw").write_bytes(b"\x00\x13junk" + data)
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "junk.raw")


@pytest.mark.parametrize("cut", [1, 8, 1000])
def test_truncated_binary_fails(run_deck, tmp_path, cut):
    data = (run_deck("pi_pad.cir") / "pad.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-cut])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(tmp_path / "short.raw")


def test_trailing_bytes_after_binary_fail(run_deck, tmp_path):
    data = (run_deck("pi_pad.cir") / "pad.raw").read_bytes()
    (tmp_path / "long.raw").write_bytes(data + b"\x01\x02\x03")
    with pytest.raises(RawFileError, match="Title"):
        read_raw(tmp_path / "long.raw")


def test_truncated_ascii_fails(run_deck, tmp_path):
    lines = (run_deck("pi_pad.cir") / "pad_ascii.raw").read_text().splitlines()
    (tmp_path / "short.raw").write_text("\n".join(lines[:-40]) + "\n")
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(tmp_path / "short.raw")


def test_ascii_cut_inside_a_number_fails(run_deck, tmp_path):
    text = (run_deck("pi_pad.cir") / "pad_ascii.raw").read_text().rstrip()
    (tmp_path / "short.raw").write_text(text[:-1])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(tmp_path / "short.raw")


def test_bad_ascii_value_fails(run_deck, tmp_path):
    text = (run_deck("pi_pad.cir") / "pad_ascii.raw").read_text()
    marker = "Values:\n"
    head, tail = text.split(marker)
    tail = tail.replace("e+09,", "e+09;", 1)
    (tmp_path / "bad.raw").write_text(head + marker + tail)
    with pytest.raises(RawFileError, match="bad value"):
        read_raw(tmp_path / "bad.raw")
