import os
import subprocess

import pytest

from conftest import ROOT

SCRIPT = ROOT / "tests/tree/state.sh"


def git(folder, *words):
    subprocess.run(["git", "-C", str(folder), *words], check=True, capture_output=True)


def state(folder):
    return subprocess.run(["bash", str(SCRIPT), str(folder)], check=True, capture_output=True, text=True).stdout


@pytest.fixture
def repository(tmp_path):
    git(tmp_path, "init", "-q")
    git(tmp_path, "config", "user.email", "ci@example.invalid")
    git(tmp_path, "config", "user.name", "ci")
    (tmp_path / ".gitignore").write_text("*.log\nbuild/\n")
    (tmp_path / "kept.txt").write_text("one\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "start")
    return tmp_path


def test_clean_tree_lists_nothing(repository):
    assert state(repository) == ""


def test_build_is_left_out(repository):
    (repository / "build").mkdir()
    (repository / "build/out.txt").write_text("x\n")
    assert state(repository) == ""


def test_a_repository_inside_build_is_left_out(repository):
    (repository / "build").mkdir()
    git(repository / "build", "init", "-q")
    (repository / "build/kept.txt").write_text("x\n")
    assert state(repository) == ""


@pytest.mark.parametrize("name", ["new.txt", "run.log"])
def test_untracked_and_ignored_files_are_listed(repository, name):
    (repository / name).write_text("x\n")
    assert name in state(repository)


def test_a_second_change_to_a_changed_file_shows(repository):
    (repository / "kept.txt").write_text("two\n")
    before = state(repository)
    (repository / "kept.txt").write_text("three\n")
    after = state(repository)
    assert "kept.txt" in before and before != after


# The ceiling keeps git from finding the project's own repository above the scratch folder.
def test_outside_a_repository_fails(tmp_path):
    result = subprocess.run(["bash", str(SCRIPT), str(tmp_path)], capture_output=True,
                            env=dict(os.environ, GIT_CEILING_DIRECTORIES=str(tmp_path.parent)))
    assert result.returncode != 0
