import numpy as np
import pytest

from model import compare


def test_loop_figures_need_a_full_record(tmp_path):
    (tmp_path / "command.log").write_text("trim_code = 6\nf_trim_mhz = 39.98\ntone_mhz = 40.2\ntone_dbfs = -5.9\n")
    with pytest.raises(ValueError, match="sndr_db"):
        compare.loop_figures(tmp_path)
    (tmp_path / "command.log").write_text("trim_code = 6\nf_trim_mhz = 39.98\ntone_mhz = 40.2\n"
                                         "tone_dbfs = -5.9\nsndr_db = 53.29\n")
    assert compare.loop_figures(tmp_path)["sndr_db"] == 53.29


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        compare.loop_figures(tmp_path)


@pytest.mark.parametrize("transistor, expected", [(51.0, True), (49.0, False), (53.5, False)])
def test_agreement_is_the_spread_of_the_model_records(transistor, expected):
    assert compare.agreement(transistor, np.array([50.0, 52.5, 51.2])) is expected
