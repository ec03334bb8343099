import pytest

from putlock import trim_post


def write(tmp_path, frequencies, qualities=None, extra=""):
    qualities = qualities or [100.0] * 16
    lines = ["mode code f_mhz q gain_40mhz"]
    for mode in (0, 1):
        for code, (frequency, quality) in enumerate(zip(frequencies, qualities)):
            lines.append(f"{mode} {code} {frequency * (1.05 if mode else 1)} {quality * (-0.1 if mode else 1)} 36")
    path = tmp_path / "trim_data.txt"
    path.write_text("\n".join(lines) + extra + "\n")
    return path


def binary_bank(c0=1.0, unit=0.034):
    # f is proportional to 1/C, 48 MHz at code 0
    return [48.0 / (1 + code * unit / c0) for code in range(16)]


def test_span_and_step_of_a_binary_bank(tmp_path):
    found = trim_post.figures(trim_post.read_rows(write(tmp_path, binary_bank())))
    assert found["f_high_mhz"] == pytest.approx(48.0)
    assert found["f_low_mhz"] == pytest.approx(48.0 / 1.51)
    assert found["step_max_pct"] == pytest.approx(3.4, abs=1e-6)   # first step, Cu/C0
    assert found["code_40mhz"] == 6


def test_step_is_the_same_with_the_codes_reversed(tmp_path):
    forward = trim_post.figures(trim_post.read_rows(write(tmp_path, binary_bank())))
    backward = trim_post.figures(trim_post.read_rows(write(tmp_path, binary_bank()[::-1])))
    assert backward["step_max_pct"] == pytest.approx(forward["step_max_pct"])
    assert backward["f_low_mhz"] == forward["f_low_mhz"]


def test_worst_step_is_found_anywhere(tmp_path):
    frequencies = binary_bank()
    frequencies[9] = frequencies[8] / 1.07   # a 7% step between codes 8 and 9
    assert trim_post.figures(trim_post.read_rows(write(tmp_path, frequencies)))["step_max_pct"] == pytest.approx(7.0)


def test_smallest_q_magnitude_counts_negative_q(tmp_path):
    qualities = [100.0] * 16
    qualities[3], qualities[12] = -42.0, 60.0
    found = trim_post.figures(trim_post.read_rows(write(tmp_path, binary_bank(), qualities)))
    assert found["q_min_abs"] == pytest.approx(42.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        trim_post.read_rows(tmp_path / "trim_data.txt")


@pytest.mark.parametrize("extra", ["\n0 3 40.0 100", "\n0 3 forty 100 36", "\n0 16 40.0 100 36", "\n0 2 40.0 100 36"])
def test_garbled_lines_fail(tmp_path, extra):
    with pytest.raises(ValueError):
        trim_post.read_rows(write(tmp_path, binary_bank(), extra=extra))


def test_missing_code_fails(tmp_path):
    path = write(tmp_path, binary_bank())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("0 7 ")) + "\n")
    with pytest.raises(ValueError, match="lacks codes"):
        trim_post.read_rows(path)
