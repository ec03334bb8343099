import pytest

from putlock import trim_post


def write(tmp_path, frequencies, qualities=None, extra=""):
    qualities = qualities or [100.0] * 16
    lines = ["mode code f_mhz q gain_40mhz zpk_ohm"]
    for mode in (0, 1):
        for code, (frequency, quality) in enumerate(zip(frequencies, qualities)):
            lines.append(f"{mode} {code} {frequency * (1.05 if mode else 1)} {quality * (-0.1 if mode else 1)} 36 {abs(quality) * 3900}")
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


def test_bank_wired_backwards_fails(tmp_path):
    with pytest.raises(ValueError, match="do not fall"):
        trim_post.figures(trim_post.read_rows(write(tmp_path, binary_bank()[::-1])))


def test_one_reversed_pair_is_caught(tmp_path):
    frequencies = binary_bank()
    frequencies[7], frequencies[8] = frequencies[8], frequencies[7]
    with pytest.raises(ValueError, match="codes 7 and 8"):
        trim_post.figures(trim_post.read_rows(write(tmp_path, frequencies)))


def test_equal_neighbours_are_caught(tmp_path):
    frequencies = binary_bank()
    frequencies[4] = frequencies[3]
    with pytest.raises(ValueError, match="codes 3 and 4"):
        trim_post.figures(trim_post.read_rows(write(tmp_path, frequencies)))


def test_step_is_relative_to_the_lower_frequency(tmp_path):
    frequencies = binary_bank()
    frequencies[2] = frequencies[3] * 1.05   # 5% above code 3, 4.76% relative to code 2
    found = trim_post.figures(trim_post.read_rows(write(tmp_path, frequencies)))
    assert found["step_max_pct"] == pytest.approx(5.0)


def from_steps(steps, lowest=32.0):
    # code 15 at the lowest frequency, each step relative to the code below it
    frequencies = [lowest]
    for step in reversed(steps):
        frequencies.insert(0, frequencies[0] * (1 + step))
    return frequencies


@pytest.mark.parametrize("first, second", [(0.07, 0.05), (0.05, 0.07)])
def test_worst_step_is_found_in_either_order(tmp_path, first, second):
    steps = [0.03] * 15
    steps[3], steps[11] = first, second
    frequencies = from_steps(steps)
    found = trim_post.figures(trim_post.read_rows(write(tmp_path, frequencies)))
    assert found["step_max_pct"] == pytest.approx(7.0)
    assert found["step_min_pct"] > 0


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


def test_scale_is_the_peak_over_q(tmp_path):
    rows = trim_post.read_rows(write(tmp_path, binary_bank(), [80.0] * 16))
    assert trim_post.scale(rows[0][6]) == pytest.approx(3900)
    assert trim_post.scale(rows[1][6]) == pytest.approx(3900 * 10)


def test_normal_mode_alone(tmp_path):
    path = write(tmp_path, binary_bank())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("1 ")) + "\n")
    rows = trim_post.read_rows(path, modes=(0,))
    assert list(rows) == [0] and rows[0][6][0] == pytest.approx(binary_bank()[6])
    with pytest.raises(ValueError, match="mode 1 lacks codes"):
        trim_post.read_rows(path)
    with pytest.raises(ValueError, match="bad values"):
        trim_post.read_rows(write(tmp_path, binary_bank()), modes=(0,))
