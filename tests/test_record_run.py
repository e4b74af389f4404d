import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import record_run  # noqa: E402


def test_passing_command_is_recorded(tmp_path):
    path = tmp_path / "record.md"
    status = record_run.main(["record_run.py", str(path), "Known run", "--", sys.executable, "-c", "print('gain = 3.2')"])
    text = path.read_text()
    assert status == 0
    assert text.startswith("# Known run\n")
    assert "exit status 0" in text and "gain = 3.2" in text


def test_failing_command_is_recorded_as_a_failure(tmp_path):
    path = tmp_path / "record.md"
    status = record_run.main(["record_run.py", str(path), "Failing run", "--", sys.executable, "-c", "import sys; print('row missed'); sys.exit(3)"])
    text = path.read_text()
    assert status == 3
    assert "FAILED with exit status 3" in text and "row missed" in text


def test_missing_command_fails(tmp_path):
    path = tmp_path / "record.md"
    assert record_run.main(["record_run.py", str(path), "Missing", "--", "no-such-command-here"]) == 127
    assert "could not start" in path.read_text()


def test_garbled_arguments_are_refused(tmp_path, capsys):
    assert record_run.main(["record_run.py", str(tmp_path / "record.md"), "Title"]) == 2
    assert record_run.main(["record_run.py", str(tmp_path / "record.md"), "Title", "--"]) == 2
    assert "usage" in capsys.readouterr().err
