import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402


@pytest.mark.parametrize("method", ["0", "1", "2"])
def test_stepping_methods_stand(method):
    assert crossings.method_failure({"gain": "3.2", "op_method": method}) == ""


def test_pseudo_transient_fails():
    assert "op_method 3" in crossings.method_failure({"gain": "3.2", "op_method": "3"})


@pytest.mark.parametrize("values", [{"gain": "3.2"}, {"op_method": "newton"}, {"op_method": "-1"}])
def test_missing_or_garbled_method_fails(values):
    assert crossings.method_failure(values) != ""
