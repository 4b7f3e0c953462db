import numpy as np
import pytest

from model import records
from test_measure_common import assert_failed, figures, run_main
from test_model_common import results


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return results(str(tmp_path_factory.mktemp("records")))


def test_bursts_repeat_with_their_seed(folder):
    first = records.wake_spread(folder, 3, seed=7)
    again = records.wake_spread(folder, 3, seed=7)
    other = records.wake_spread(folder, 3, seed=8)
    assert list(first) == list(again)
    assert list(first) != list(other)
    assert max(first) - min(first) < 0.1 * max(first)


def test_im3_grows_as_the_square_of_the_amplitude(folder):
    (_, low), (_, high) = records.im3_against_amplitude(folder, [0.01, 0.02])
    assert high - low == pytest.approx(20 * np.log10(4), abs=0.3)


def test_command_prints_figures(folder, capsys):
    code, out, err = run_main(records.main, [folder, "--bursts", "2", "--im3-mv", "10"], capsys)
    assert code == 0, err
    values = figures(out)
    assert values["bursts"] == 2 and "im3_10mv_dbc" in values


def test_command_on_an_empty_folder_fails(tmp_path, capsys):
    assert_failed(*run_main(records.main, [str(tmp_path), "--bursts", "2"], capsys))
