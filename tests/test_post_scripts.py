import pytest

from records import run_post

POSTS = ["noomix.conversion", "noomix.s11", "noomix.s11_sweep", "noomix.sweep", "noomix.noise_bench"]


@pytest.mark.parametrize("module", POSTS)
def test_empty_run_folder_exits_non_zero(tmp_path, module):
    result = run_post(module, tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("module", POSTS)
def test_unset_run_folder_exits_non_zero(module):
    result = run_post(module, None)
    assert result.returncode != 0
    assert " = " not in result.stdout
