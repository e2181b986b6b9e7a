# ----------------------------------------------------------------------------
# test_require.py            a missing tool fails the test
# ----------------------------------------------------------------------------

import pytest

from conftest import require


@pytest.mark.parametrize("tool", ["ngspice", "klayout", "xschem"])
def test_missing_tool_fails_and_names_it(tool, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match=f"^{tool} is not installed$"):
        require(tool)


def test_tool_on_path_is_found(tmp_path, monkeypatch):
    tool = tmp_path / "ngspice"
    tool.write_text("#!/bin/sh\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert require("ngspice") == str(tool)
