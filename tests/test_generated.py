"""The generated-file writer and its --check"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import generated  # noqa: E402


def test_check_passes_only_on_the_same_text(tmp_path):
    target = tmp_path / "out.sp"
    target.write_text("a\nb\n")
    assert generated.write_or_check(str(target), "a\nb\n", "gen", ["x", "--check"]) == 0
    assert generated.write_or_check(str(target), "a\nc\n", "gen", ["x", "--check"]) == 1
    assert target.read_text() == "a\nb\n"


def test_check_fails_on_a_missing_file(tmp_path):
    assert generated.write_or_check(str(tmp_path / "absent.sp"), "a\n", "gen", ["x", "--check"]) == 1
    assert not (tmp_path / "absent.sp").exists()


def test_write_replaces_the_file(tmp_path):
    target = tmp_path / "out.sp"
    target.write_text("old\n")
    assert generated.write_or_check(str(target), "new\n", "gen", ["x"]) == 0
    assert target.read_text() == "new\n"
